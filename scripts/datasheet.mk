SIGNOFF ?= signoff
PYTHON ?= python3
CURVES_DIR ?= build/curves
CURVES_LABEL ?= make curves run on the design of 9fb6e4e
DATASHEET_RUN ?= build/datasheet/ci_9fb6e4e
DATASHEET_LABEL ?= clean-clone CI run of 9fb6e4e
DATASHEET_THD ?= $(foreach corner,tt ss_cold ff_hot,--thd $(corner)=build/model/model_$(corner)_sweep.txt)

.PHONY: curves datasheet datasheet-test

datasheet-test:
	$(PYTHON) -m pytest -q tests/datasheet

# response and noise curves of the extracted core for the datasheet, outside ci
# signoff sim exits non-zero when a run fails, and a pipe into tee would hide that
curves: layout
	@mkdir -p $(dir $(CURVES_DIR))
	$(SIGNOFF) sim scripts/curves.toml curves_response curves_noise --corner tt,ss_cold,ff_hot -j 2 \
		--out $(CURVES_DIR) > $(CURVES_DIR).log 2>&1; status=$$?; cat $(CURVES_DIR).log; exit $$status

datasheet:
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUN) "$(DATASHEET_LABEL)" --curves $(CURVES_DIR) \
		--curves-label "$(CURVES_LABEL)" $(DATASHEET_THD)
