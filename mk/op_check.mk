# ============================================================================
# op_check.mk   operating point of every whole-DAC deck, outside CI
# ============================================================================
#
#   make op-check CORES=2
#   make op-check OP_PARTS=corners           one part alone
#   make op-check SCHEMATIC=1                the slice's schematic, not its layout
#
# The op_check bench runs in three parts, one after the other: every
# whole-DAC deck at the four CI corners (at tt also in three other line
# orders and over the glitch row's four mismatch seeds), every deck at the
# nine crossings, and the glitch deck at every combination of the
# specification's words (slow, typical, fast, -40, 27 and 105 C, both ranges,
# delay on and off), mapped to corners as benches/design_run.sh maps them.
# OP_WORD_DECKS names the decks of that last part. CORES sets the ngspice
# runs at once. The case lines are printed as they come, then the table and
# the total counts, which go to build/results/op_check with each part's
# signoff log.

OP_CHECK_OUT     := build/signoff/op_check
OP_CHECK_RESULTS := build/results/op_check
OP_CHECK_CORNERS := tt,ss_hot,ss_cold,ff_cold
OP_PARTS         ?= corners crossings words
OP_WORD_DECKS    ?= glitch
OP_WORDS         := slow typical fast
OP_TEMPS         := -40 27 105
SCHEMATIC        ?= 0
OP_SCHEMATIC      = $(if $(filter 1,$(SCHEMATIC)),--schematic)

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: op-check
op-check: check-pdk all
	@[[ "$(CORES)" =~ ^[1-9][0-9]*$$ ]] || { echo "error: CORES=$(CORES) is not a whole number from 1 up" >&2; exit 2; }
	@case "$(SCHEMATIC)" in 0|1) ;; *) echo "error: SCHEMATIC=$(SCHEMATIC); use 0 or 1" >&2; exit 2 ;; esac
	@for part in $(OP_PARTS); do \
	  case $$part in corners|crossings|words) ;; \
	    *) echo "error: OP_PARTS holds $$part; use some of: corners crossings words" >&2; exit 2 ;; esac; \
	done
	@rm -rf $(OP_CHECK_RESULTS) $(OP_CHECK_OUT).* && mkdir -p $(OP_CHECK_RESULTS)
	@status=0; outs=(); \
	watch() { \
	  local out=$$1 log=$$2; shift 2; \
	  "$$@" > $$log 2>&1 & local run=$$!; \
	  python3 benches/op_check.py watch $$out --while $$run; \
	  wait $$run || { echo "signoff sim ended with a failure, see $$log"; status=1; }; \
	}; \
	for part in $(OP_PARTS); do \
	  case $$part in \
	  corners) \
	    echo "$$(date +%T) corners: signoff sim $(CONFIG) op_check --corner $(OP_CHECK_CORNERS)"; \
	    outs+=($(OP_CHECK_OUT).corners); \
	    CORES=$(CORES) watch $(OP_CHECK_OUT).corners $(OP_CHECK_RESULTS)/corners.log \
	      signoff sim $(CONFIG) op_check --corner $(OP_CHECK_CORNERS) $(OP_SCHEMATIC) -j 1 --out $(OP_CHECK_OUT).corners ;; \
	  crossings) \
	    echo "$$(date +%T) crossings: signoff sim $(CROSSINGS_CONFIG) op_check"; \
	    outs+=($(OP_CHECK_OUT).crossings); \
	    CORES=$(CORES) watch $(OP_CHECK_OUT).crossings $(OP_CHECK_RESULTS)/crossings.log \
	      signoff sim $(CROSSINGS_CONFIG) op_check $(OP_SCHEMATIC) -j 1 --out $(OP_CHECK_OUT).crossings ;; \
	  words) \
	    for word in $(OP_WORDS); do \
	      for temp in $(OP_TEMPS); do \
	        case $$word in typical) corner=tt ;; fast) corner=ff_cold ;; \
	          slow) if [ $$temp -lt 27 ]; then corner=ss_cold; else corner=ss_hot; fi ;; esac; \
	        out=$(OP_CHECK_OUT).words.$$word.$$temp; outs+=($$out); \
	        echo "$$(date +%T) $$word $$temp C: signoff sim $(CONFIG) op_check --corner $$corner --at temp=$$temp"; \
	        CORES=1 ORDERS=0 SAMPLES=0 DECKS="$(OP_WORD_DECKS)" watch $$out $(OP_CHECK_RESULTS)/words.$$word.$$temp.log \
	          signoff sim $(CONFIG) op_check --corner $$corner --at temp=$$temp \
	          --at range_hi=0,1 --at delay_on=0,1 $(OP_SCHEMATIC) -j $(CORES) --out $$out; \
	      done; \
	    done ;; \
	  esac; \
	done; \
	python3 benches/op_check.py table "$${outs[@]}" --results $(OP_CHECK_RESULTS) || status=1; \
	exit $$status
