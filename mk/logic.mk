# mk/logic.mk: delay-control logic of the ratiosteer DAC (included by the top Makefile).
#
#   make logic-netlist   ->  build/ctrl/ratiosteer_ctrl.spice
#
# RTL -> Yosys (rtl/synth.tcl, typical 1.20 V / 25 C Liberty) -> gate netlist
# build/ctrl/ratiosteer_ctrl.v -> rtl/v2spice.py -> SPICE subcircuit of the
# kit's standard cells, checked by rtl/check_ports.py against the kit's .subckt
# lines before it replaces the target.  Needs PDK_ROOT (the kit), yosys, python3.
# Paths are relative to the repository root.  Defines rules only.

.PHONY: logic-netlist
logic-netlist: build/ctrl/ratiosteer_ctrl.spice

build/ctrl/ratiosteer_ctrl.v: rtl/ratiosteer_ctrl.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set (it must name the folder holding ihp-sg13g2)" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" || { echo "logic.mk: kit missing: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	TMPDIR=/tmp PDK_ROOT="$(PDK_ROOT)" CTRL_RTL=rtl/ratiosteer_ctrl.sv CTRL_NETLIST=$@ \
	  yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl
	@test -s $@ || { echo "logic.mk: yosys wrote no $@ (see build/ctrl/synth.log)" >&2; exit 1; }

build/ctrl/ratiosteer_ctrl.spice: build/ctrl/ratiosteer_ctrl.v rtl/v2spice.py rtl/check_ports.py
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set (it must name the folder holding ihp-sg13g2)" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" || { echo "logic.mk: kit missing: $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" >&2; exit 1; }
	@rm -f $@ $@.tmp
	python3 rtl/v2spice.py $< "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" $@.tmp
	python3 rtl/check_ports.py --kit "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" --verilog $< $@.tmp || { rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
