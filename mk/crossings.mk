# ============================================================================
# crossings.mk   corner crossings of the DAC, outside CI
# ============================================================================
#
#   make crossings                               every row at every crossing
#   make crossings BENCHES="level_shifter range" those benches alone
#
# The configuration lives outside signoff/, so CI does not run it. The
# figures, the table and the log go to build/results/crossings/<run>, where
# <run> is all or the benches joined by +, failures included. CORES limits
# the simultaneous ngspice runs. A line is printed as each run starts and as
# it ends with its figures, and signoff's own output follows at the end.

CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_BENCHES := level_shifter clock_path linearity range glitch function
CROSSINGS_SPACE   := $(subst ,, )
CROSSINGS_RUN      = $(if $(strip $(BENCHES)),$(subst $(CROSSINGS_SPACE),+,$(strip $(BENCHES))),all)
CROSSINGS_OUT      = build/signoff/crossings.$(CROSSINGS_RUN)
CROSSINGS_RESULTS  = build/results/crossings/$(CROSSINGS_RUN)
BENCHES           ?=
CORES             ?= $(shell nproc)

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: crossings
crossings: check-pdk all
	@for bench in $(BENCHES); do \
	  case " $(CROSSINGS_BENCHES) " in *" $$bench "*) ;; \
	    *) echo "error: BENCHES holds $$bench; use some of: $(CROSSINGS_BENCHES)" >&2; exit 2 ;; esac; \
	done
	@[[ "$(CORES)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: CORES=$(CORES) is not a whole number from 1 up" >&2; exit 2; }
	@rm -rf $(CROSSINGS_RESULTS) && mkdir -p $(CROSSINGS_RESULTS)
	@set -o pipefail; status=0; TIMEFORMAT="wall %0R s, CPU %0U s user and %0S s system"; \
	{ time { \
	  if [ -z "$(strip $(BENCHES))" ]; then \
	    signoff run $(CROSSINGS_CONFIG) -j $(CORES) --out $(CROSSINGS_OUT); \
	  else \
	    signoff sim $(CROSSINGS_CONFIG) $(BENCHES) -j $(CORES) --out $(CROSSINGS_OUT); \
	  fi > $(CROSSINGS_RESULTS)/log.txt 2>&1 & run=$$!; \
	  python3 benches/progress.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) --while $$run; \
	  wait $$run || status=1; \
	  cat $(CROSSINGS_RESULTS)/log.txt; } ; } 2> $(CROSSINGS_RESULTS)/time.txt; \
	cat $(CROSSINGS_RESULTS)/time.txt; \
	for file in table.md values.csv; do \
	  cp $(CROSSINGS_OUT)/spec/$$file $(CROSSINGS_RESULTS)/ 2> /dev/null \
	    || { echo "error: the run left no $$file, see $(CROSSINGS_OUT)" >&2; status=1; }; \
	done; \
	exit $$status
