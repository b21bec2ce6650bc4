# ============================================================================
# layout.mk   drawn timing slice, its check and extracted glitch
# ============================================================================
LAYOUT_DIR     := build/layout
LAYOUT_SCRIPT  := layout/timing_slice.tcl
LAYOUT_RC       = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_LEAVES   := vdb_unit retime_ff vdb driver switch_pair
SLICE_CONFIG   := signoff/timing_slice.toml

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: layout layout-plot extract
layout: $(LAYOUT_DIR)/timing_slice.gds build/netlist/timing_slice_leaves.spice

# The plot is committed, so it is remade by hand after a change of layout.
layout-plot: $(LAYOUT_DIR)/timing_slice.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=doc/timing_slice_layout.png

# ----------------------------------------------------------------------------
# Slice with every leaf, the schematic that LVS compares
# ----------------------------------------------------------------------------
build/netlist/timing_slice_leaves.spice: spice/timing_slice.spice $(SLICE_LEAVES:%=$(NETLIST_DIR)/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@.tmp && mv $@.tmp $@

# ----------------------------------------------------------------------------
# Magic drawing
# ----------------------------------------------------------------------------
# Magic stays at its prompt after a Tcl error and leaves on end of input, so
# its status says nothing. The script prints its size last, and the run
# counts only with that line and a new GDS.
$(LAYOUT_DIR)/timing_slice.gds: $(LAYOUT_SCRIPT)
	@test -n "$(PDK_ROOT)" || { echo "layout.mk: PDK_ROOT is not set (it must name the folder holding ihp-sg13g2)" >&2; exit 1; }
	@test -f "$(LAYOUT_RC)" || { echo "layout.mk: kit missing: $(LAYOUT_RC)" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/timing_slice.mag
	@echo "magic $(LAYOUT_SCRIPT) -> $@"
	@LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(LAYOUT_RC) $(LAYOUT_SCRIPT) \
	  < /dev/null > $(@D)/magic.log 2>&1 || true
	@{ grep -q '^SIZE ' $(@D)/magic.log && test -s $@; } \
	  || { cat $(@D)/magic.log >&2; rm -f $@; echo "layout.mk: magic wrote no $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# DRC, LVS and the glitch at tt on the extracted slice
# ----------------------------------------------------------------------------
# The mismatch samples of the glitch bench are left out. The glitch run keeps
# its folder, so that its figures are printed from the files it wrote.
# signoff marks the run as schematic, since the leaves of bits 6 to 9 have no
# layout, so the run's cells are checked for the extracted slice instead.
EXTRACT_DIR := build/extract
EXTRACT_RUN  = $(EXTRACT_DIR)/spec/glitch/tt_delay_on_1_range_hi_1

extract: check-pdk all
	signoff run $(SLICE_CONFIG) --only drc,lvs,pex
	@rm -rf $(EXTRACT_DIR)
	@status=0; signoff sim $(CONFIG) glitch --corner tt --samples 0 --out $(EXTRACT_DIR) || status=$$?; \
	grep -q '^\* timing_slice, extracted by Magic' $(EXTRACT_RUN)/cells.spice 2> /dev/null \
	  || { echo "layout.mk: the glitch run did not simulate the extracted slice" >&2; exit 1; }; \
	awk -F, '$$1 == "glitch" { found = 1; \
	  print "glitch at tt, high range, delay on, extracted slice: " $$3 " " $$4 } \
	  END { exit !found }' $(EXTRACT_DIR)/spec/values.csv 2> /dev/null \
	  || { echo "layout.mk: the glitch run gave no figure" >&2; exit 1; }; \
	sed 's/^/    /' $(EXTRACT_RUN)/post.log; \
	exit $$status
