# each block's shortest testbench at the crossing corners, outside ci; results go in doc/crossings.rst
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_fast_passives,ff_hot_slow_passives
CROSSING_BENCHES := gm_block cmfb_block bias_dc slicer trim_ac

.PHONY: crossings
crossings: all
	$(SIGNOFF) sim scripts/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
		| tee build/crossings.log
