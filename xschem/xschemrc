# ============================================================================
# xschemrc   xschem setup for the ratiosteer leaf-cell schematics
# ============================================================================
# Set PDK here so that the kit file finds its own folder whatever the shell
# exports, then put this folder on the symbol path.

set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
