# ============================================================================
# synth.tcl   ratiosteer_ctrl to SG13G2 standard cells
# ============================================================================
yosys -import

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# environment or default
proc envor {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth.tcl: PDK_ROOT is not set"
    exit 1
}
# typical corner, 1.20 V, 25 C
set lib "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
if {![file exists $lib]} {
    puts stderr "synth.tcl: Liberty file missing: $lib"
    exit 1
}
set rtl [envor CTRL_RTL     rtl/ratiosteer_ctrl.sv]
set out [envor CTRL_NETLIST build/ctrl/ratiosteer_ctrl.v]
file mkdir [file dirname $out]

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
read_liberty -lib $lib
read_slang $rtl --top ratiosteer_ctrl
hierarchy -check -top ratiosteer_ctrl
synth -top ratiosteer_ctrl -flatten
dfflibmap -liberty $lib
# Run yosys with TMPDIR set, as abc needs it.
abc -liberty $lib
opt_clean -purge

# ----------------------------------------------------------------------------
# Ties and output
# ----------------------------------------------------------------------------
# tie cells, none expected
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
