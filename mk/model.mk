# ============================================================================
# model.mk   model spectrum at one corner and range
# ============================================================================
#
#   make model-sfdr RANGE=hi CORNER=tt
#
# Runs the model bench through signoff at CORNER, prints the range's
# figures and writes build/model/spectrum_<range>_<corner>.png.

MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_RANGES  := hi lo
MODEL_OUT      = build/signoff/model.$(CORNER)
MODEL_JSON     = $(MODEL_OUT)/spec/model/$(CORNER)/model.json

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: model-sfdr
model-sfdr: check-pdk all
	@case " $(MODEL_CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER=$(CORNER); use one of: $(MODEL_CORNERS)" >&2; exit 2 ;; esac
	@case " $(MODEL_RANGES) " in *" $(RANGE) "*) ;; \
	  *) echo "error: RANGE=$(RANGE); use one of: $(MODEL_RANGES)" >&2; exit 2 ;; esac
	rm -f $(MODEL_JSON)
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out $(MODEL_OUT)
	python3 -m model.plot $(MODEL_JSON) $(RANGE) build/model/spectrum_$(RANGE)_$(CORNER).png
