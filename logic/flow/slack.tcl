# ============================================================================
# slack.tcl   worst setup and hold slack of the routed logic
# ============================================================================
# Run by logic/run_flow.py in openroad. RESULTS names the flow's results
# folder. Both corners are loaded together with the final parasitics.

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set results $::env(RESULTS)
set corners [dict create \
    slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

foreach file [list {*}[dict values $corners] \
                   $results/6_final.odb $results/6_final.sdc $results/6_final.spef] {
    if {![file exists $file]} {
        puts stderr "slack.tcl: missing file $file"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
    read_liberty -corner $corner $lib
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
foreach corner [dict keys $corners] {
    set setup [worst_slack -corner $corner -max]
    set hold  [worst_slack -corner $corner -min]
    puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
# fillers left out
set logic [get_cells -filter "ref_name !~ sg13g2_fill*"]
puts [format "cells %d" [llength $logic]]
