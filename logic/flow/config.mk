# ============================================================================
# config.mk   stock OpenROAD flow settings of the delay-control logic
# ============================================================================
# logic/run_flow.py sets RATIOSTEER_ROOT, the project's root, and runs the
# flow from a folder under build/.

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME         = ratiosteer_ctrl
export DESIGN_NICKNAME     = ratiosteer_ctrl
export PLATFORM            = ihp-sg13g2

# The flow places the gate netlist that the whole-DAC benches simulate, so
# its synthesis step only copies that netlist in.
export VERILOG_FILES       = $(RATIOSTEER_ROOT)/rtl/ratiosteer_ctrl.sv
export SYNTH_NETLIST_FILES = $(RATIOSTEER_ROOT)/build/ctrl/ratiosteer_ctrl.v
export SDC_FILE            = $(RATIOSTEER_ROOT)/logic/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
KIT_LIB                    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN   = 0.1
export SETUP_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The core is 60 um square, though 11 flip-flops of 49 um2 and six gates
# fill a sixth of it, since the stock grid's TopMetal straps need 54 um.
# The margin is 21 um, since with the platform's 17.5 um the router left a
# Metal3 spacing error between VDD and the clk pin on the die's edge after
# 60 iterations.
export DIE_AREA            = 0 0 103.68 102.90
export CORE_AREA           = 21.60 21.42 82.08 81.90
export PLACE_DENSITY       = 0.60
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export MAKE_TRACKS         = $(RATIOSTEER_ROOT)/logic/flow/tracks.tcl
export FASTROUTE_TCL       = $(RATIOSTEER_ROOT)/logic/flow/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the clock tree, so leaves take at most
# eight sinks.
export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100
