# ============================================================================
# netlist.mk   SPICE netlists of the leaf-cell schematics
# ============================================================================
#
#   make netlist  ->  build/netlist/<cell>.spice, one .subckt per cell
#
# Each cell is netlisted as the only child of a one-line wrapper schematic
# written beside the target. xschem writes the template parameters of a
# cell's symbol block on a child's .subckt line but never on the top cell's,
# and driver and switch_pair need theirs. The wrapper instance is
# spice_ignore'd, so its netlist holds the cell's .subckt and no devices of
# its own. That .subckt alone becomes the target. Needs PDK_ROOT (the kit)
# and xschem. Paths are relative to the repository root. Defines rules only.

NETLIST_CELLS  := level_shifter clock_buffer retime_ff vdb_unit vdb driver \
                  switch_pair bias_gen cs_array
NETLIST_DIR    := build/netlist
NETLIST_RC     := xschem/xschemrc
NETLIST_KIT_RC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: netlist
netlist: $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
# xschem quits with status 1 and no word when HOME has no .xschem folder, so
# the folder is made first. Undo stays in memory so that parallel runs share
# no undo files. A missing symbol leaves xschem's status at 0 and an
# "IS MISSING" comment in place of the device, so the cut is checked for it.
# The temporary files go on any exit, so a failed run leaves neither a target
# nor scraps.
$(NETLIST_DIR)/%.spice: xschem/%.sch $(NETLIST_RC)
	@rm -f $@
	@test -n "$(PDK_ROOT)" || { echo "netlist.mk: PDK_ROOT is not set (it must name the folder holding ihp-sg13g2)" >&2; exit 1; }
	@test -f "$(NETLIST_KIT_RC)" || { echo "netlist.mk: kit missing: $(NETLIST_KIT_RC)" >&2; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	@echo "xschem $< -> $@"
	@tmp=$(@D)/.$*; trap 'rm -f $$tmp.wrap.sch $$tmp.wrap.spice $$tmp.log $$tmp.cut' EXIT; \
	printf '%s\n' 'v {xschem version=3.4.7 file_version=1.2}' \
	  'C {$(abspath $<)} 0 0 0 0 {name=x1 spice_ignore=true}' > $$tmp.wrap.sch; \
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(NETLIST_RC) --tcl 'set undo_type memory' \
	  -o $(@D) -N .$*.wrap.spice $$tmp.wrap.sch < /dev/null > $$tmp.log 2>&1 \
	  || { cat $$tmp.log >&2; echo "netlist.mk: xschem failed on $<" >&2; exit 1; }; \
	awk -v cell=$* '$$1 == ".subckt" && $$2 == cell { on = 1 } on { print } on && $$1 == ".ends" { exit }' \
	  $$tmp.wrap.spice > $$tmp.cut 2> /dev/null; \
	{ grep -q '^X' $$tmp.cut && tail -n 1 $$tmp.cut | grep -qx '\.ends' && ! grep -q 'IS MISSING' $$tmp.cut; } \
	  || { cat $$tmp.log >&2; echo "netlist.mk: xschem wrote no complete .subckt $* for $<" >&2; exit 1; }; \
	mv $$tmp.cut $@
