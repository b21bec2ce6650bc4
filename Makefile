# ============================================================================
# Makefile   builds, tests and runs the ratiosteer DAC
# ============================================================================
SHELL      := /bin/bash
CONFIG     := signoff/ratiosteer.toml
export PDK := ihp-sg13g2

include mk/logic.mk
include mk/netlist.mk
include mk/crossings.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/model.mk
include mk/op_check.mk

.PHONY: all test stimulus signoff typical glitch linearity check-pdk
all: logic-netlist netlist build/netlist/timing_slice.spice layout stimulus

# ----------------------------------------------------------------------------
# Timing slice, hand-written level
# ----------------------------------------------------------------------------
build/netlist/timing_slice.spice: spice/timing_slice.spice
	@mkdir -p $(@D)
	cp $< $@

# ----------------------------------------------------------------------------
# Bench stimulus, generated and committed
# ----------------------------------------------------------------------------
stimulus:
	python3 benches/stimulus.py benches/stimulus

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Design runs outside CI
# ----------------------------------------------------------------------------
# CORNER is typical, slow or fast and TEMP lies from -40 to 105. A run
# writes its figures to build/results only when it succeeds.
CORNER ?= typical
TEMP   ?=
RANGE  ?= hi
DELAY  ?= on
SEEDS  ?= 16
RESULTS := build/results

glitch: check-pdk all
	@bash benches/design_run.sh glitch "$(CORNER)" "$(TEMP)" "$(RANGE)" "$(DELAY)" 0

linearity: check-pdk all
	@bash benches/design_run.sh linearity typical "" "$(RANGE)" "" "$(SEEDS)"

typical: check-pdk all
	@bash benches/design_run.sh typical typical "" "" "" 0
