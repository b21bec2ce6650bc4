# ============================================================================
# logic.mk   netlist, benches and flow of the delay-control logic
# ============================================================================
LOGIC_DIR     := build/ctrl
LOGIC_RTL     := rtl/ratiosteer_ctrl.sv
LOGIC_LIBERTY  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_KIT      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# The sign-off benches logic, logic_reset and logic_flow run these commands.
LOGIC_BENCH    := python3 -m logic.bench
LOGIC_RESET    := python3 -m logic.reset
LOGIC_FLOW     := python3 -m logic.run_flow

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: logic-netlist logic-bench logic-reset logic-flow
logic-netlist: $(LOGIC_DIR)/ratiosteer_ctrl.spice

logic-bench: $(LOGIC_DIR)/ratiosteer_ctrl.v
	$(LOGIC_BENCH)

logic-reset: $(LOGIC_DIR)/ratiosteer_ctrl.v
	$(LOGIC_RESET)

# The flow runs in build/ctrl_flow on two cores, in about 75 s.
logic-flow: $(LOGIC_DIR)/ratiosteer_ctrl.v
	$(LOGIC_FLOW)

# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------
# TMPDIR is set because abc inside yosys needs it.
$(LOGIC_DIR)/ratiosteer_ctrl.v: $(LOGIC_RTL) rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set (it must name the folder holding ihp-sg13g2)" >&2; exit 1; }
	@test -f "$(LOGIC_LIBERTY)" || { echo "logic.mk: kit missing: $(LOGIC_LIBERTY)" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	TMPDIR=/tmp PDK_ROOT="$(PDK_ROOT)" CTRL_RTL=$(LOGIC_RTL) CTRL_NETLIST=$@ \
	  yosys -q -l $(LOGIC_DIR)/synth.log -c rtl/synth.tcl
	@test -s $@ || { echo "logic.mk: yosys wrote no $@ (see $(LOGIC_DIR)/synth.log)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------
# The converted netlist is checked against the kit's pin order before it
# replaces the target, so a failed check leaves no target behind.
$(LOGIC_DIR)/ratiosteer_ctrl.spice: $(LOGIC_DIR)/ratiosteer_ctrl.v rtl/v2spice.py rtl/check_ports.py \
                                  rtl/gate_netlist.py
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set (it must name the folder holding ihp-sg13g2)" >&2; exit 1; }
	@test -f "$(LOGIC_KIT)" || { echo "logic.mk: kit missing: $(LOGIC_KIT)" >&2; exit 1; }
	@rm -f $@ $@.tmp
	python3 rtl/v2spice.py $< "$(LOGIC_KIT)" $@.tmp
	python3 rtl/check_ports.py --kit "$(LOGIC_KIT)" --verilog $< $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
