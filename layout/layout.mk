LAYOUT_DIR := build/layout
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plots

layout: $(LAYOUT_DIR)/felbiquad_gm.gds $(LAYOUT_DIR)/felbiquad_cmfb.gds

# magic exits 0 after a script error, so the gds must exist before anything else runs
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_DIR)/$*.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/$*.log; echo "$<: no gds written"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout-plots: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/felbiquad_gm.gds doc/layout_gm.png
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/felbiquad_cmfb.gds doc/layout_cmfb.png
