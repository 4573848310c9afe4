SIGNOFF ?= signoff
PYTHON ?= python3
INPUT_CM_CONFIG ?= signoff/felbiquad.toml
INPUT_CM_OFFSETS ?= -50m,-45m,-40m,-35m,-30m,-25m,-20m,-15m,-10m,-5m,0,5m,10m,15m,20m,25m,30m,35m,40m,45m,50m
INPUT_CM_DIR ?= build/input_cm
INPUT_CM_TABLE = $(PYTHON) scripts/input_cm.py --offsets=$(INPUT_CM_OFFSETS) \
	$(INPUT_CM_DIR)/function.log $(INPUT_CM_DIR)/thd.log > $(INPUT_CM_DIR)/table.txt && cat $(INPUT_CM_DIR)/table.txt

.PHONY: input-cm input-cm-table input-cm-test input-cm-function input-cm-thd

input-cm-test:
	$(PYTHON) -m pytest -q tests/input_cm

# passband gain and thd at tt against the input common-mode offset, schematic
# signoff sim exits non-zero wherever an offset misses a row, so its status is ignored and
# input_cm.py fails instead on any offset that printed no figure
input-cm-function input-cm-thd: input-cm-%:
	@mkdir -p $(INPUT_CM_DIR)
	-$(SIGNOFF) sim $(INPUT_CM_CONFIG) $* --corner tt --samples 0 --schematic -j 1 --at cmofs=$(INPUT_CM_OFFSETS) \
		--out $(INPUT_CM_DIR)/$* > $(INPUT_CM_DIR)/$*.log 2>&1

input-cm: input-cm-function input-cm-thd
	$(INPUT_CM_TABLE)

# the table again from the last sweep's logs
input-cm-table:
	$(INPUT_CM_TABLE)
