# ============================================================================
# datasheet.mk   datasheet and its plots from a sign-off run
# ============================================================================
#
#   make datasheet   ->  doc/datasheet.rst and doc/datasheet_*.png
#
# The datasheet is written from the whole run in build/signoff/ratiosteer.
# That run is used when it is whole and its inputs are unchanged, and made
# first otherwise, which takes about 25 minutes on 8 cores. CORES limits
# the simultaneous ngspice runs.

DATASHEET_RUN      := build/signoff/ratiosteer
DATASHEET_SPECTRUM  = build/model/spectrum_$(1)_tt.png
DATASHEET_CORES    ?= $(shell nproc)

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
.PHONY: datasheet datasheet-spectra datasheet-run
datasheet: datasheet-spectra datasheet-run layout-plot
	python3 doc/datasheet.py write $(DATASHEET_RUN) \
	  --spectrum-hi $(call DATASHEET_SPECTRUM,hi) --spectrum-lo $(call DATASHEET_SPECTRUM,lo)
	@echo "datasheet.mk: wrote doc/datasheet.rst from $(DATASHEET_RUN)"

# ----------------------------------------------------------------------------
# Spectra of the model
# ----------------------------------------------------------------------------
datasheet-spectra: check-pdk all
	@for range in hi lo; do \
	  file=$(call DATASHEET_SPECTRUM,$${range}); \
	  test -s $$file && continue; \
	  $(MAKE) --no-print-directory model-sfdr RANGE=$$range CORNER=tt; \
	  test -s $$file || { echo "datasheet.mk: no model spectrum $$file; make model-sfdr RANGE=$$range CORNER=tt must write it" >&2; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Whole sign-off run
# ----------------------------------------------------------------------------
# signoff exits 1 on a failing row, and the run is still whole, so the
# check that follows decides.
datasheet-run: check-pdk all datasheet-spectra
	@if python3 doc/datasheet.py check $(DATASHEET_RUN); then \
	  echo "datasheet.mk: using the run in $(DATASHEET_RUN)"; \
	else \
	  echo "datasheet.mk: running signoff run $(CONFIG) -j $(DATASHEET_CORES) first"; \
	  signoff run $(CONFIG) -j $(DATASHEET_CORES) --out $(DATASHEET_RUN) || true; \
	  python3 doc/datasheet.py check $(DATASHEET_RUN); \
	fi
