RULES_GDS := build/layout/felbiquad_gm.gds build/layout/felbiquad_cmfb.gds

.PHONY: rules rules-test

rules-test:
	$(PYTHON) -m pytest -q tests/rules

# every cell is measured before the target fails, so one report shows them all
rules: $(RULES_GDS)
	@status=0; for gds in $^; do \
		echo "== rules $$gds"; $(PYTHON) scripts/rules.py $$gds || status=1; done; exit $$status
