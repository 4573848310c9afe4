TRIM_BUILD     := build/trim
TRIM_RTL       := rtl/felbiquad_trim.sv
TRIM_COSIM_RTL := rtl/felbiquad_trim_cosim.sv
TRIM_TESTS     := tests/trim

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys
NGSPICE   ?= ngspice

.PHONY: trim-lint trim-test trim-reset trim-synth trim-cosim trim-pilot

$(TRIM_BUILD):
	mkdir -p $@

trim-lint:
	$(VERILATOR) --lint-only -Wall $(TRIM_RTL)

# testbench first, so that its timescale also covers the engine
$(TRIM_BUILD)/tb_trim.vvp: $(TRIM_TESTS)/tb_trim.sv $(TRIM_RTL) | $(TRIM_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(TRIM_BUILD)/tb_reset.vvp: $(TRIM_TESTS)/tb_reset.sv $(TRIM_RTL) | $(TRIM_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(TRIM_BUILD)/felbiquad_trim_cosim.vvp: $(TRIM_COSIM_RTL) $(TRIM_RTL) | $(TRIM_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

# the testbench exits non-zero on any failure not in known_misses.txt
trim-test: $(TRIM_BUILD)/tb_trim.vvp
	@$(VVP) -n $< +known=$(TRIM_TESTS)/known_misses.txt > $(TRIM_BUILD)/tb_trim.log 2>&1; \
	status=$$?; cat $(TRIM_BUILD)/tb_trim.log; exit $$status

trim-reset: $(TRIM_BUILD)/tb_reset.vvp
	@$(VVP) -n $< > $(TRIM_BUILD)/tb_reset.log 2>&1; \
	status=$$?; cat $(TRIM_BUILD)/tb_reset.log; exit $$status

# read_slang turns an incomplete always_comb into a mux loop rather than a
# latch, so a logic loop fails the rule as well
trim-synth: | $(TRIM_BUILD)
	$(YOSYS) -p 'read_slang $(TRIM_RTL); synth -top felbiquad_trim; stat' \
		> $(TRIM_BUILD)/synth.log 2>&1 || { tail -n 40 $(TRIM_BUILD)/synth.log; exit 1; }
	sed -n '/^3\. Printing statistics/,$$p' $(TRIM_BUILD)/synth.log
	@if grep -qiE '\$$_?dlatch|latch inferred|logic loop' $(TRIM_BUILD)/synth.log; then \
		echo "trim-synth: latch or loop in felbiquad_trim"; exit 1; fi
	@echo "trim-synth: no latches"

# done must come back within one code of the stand-in's answer, 37
trim-cosim: $(TRIM_BUILD)/felbiquad_trim_cosim.vvp
	$(NGSPICE) -b $(TRIM_TESTS)/cosim_smoke.cir > $(TRIM_BUILD)/cosim_smoke.log 2>&1
	@grep -E 'Total (analysis|elapsed) time|timepoints|final_' $(TRIM_BUILD)/cosim_smoke.log
	@sed -n '/^Time or Step/,/^\*\*\*\* Messages/p' $(TRIM_BUILD)/cosim_smoke.log
	@awk '/^final_code/ {code = $$3} /^final_done/ {done = $$3} /^final_fail/ {fail = $$3} \
		END {ok = (done + 0 == 1 && fail + 0 == 0 && code + 0 >= 36 && code + 0 <= 38); \
		print (ok ? "trim-cosim: pass" : "trim-cosim: FAIL"); exit !ok}' $(TRIM_BUILD)/cosim_smoke.log

trim-pilot: $(TRIM_BUILD)/felbiquad_trim_cosim.vvp
	$(NGSPICE) -b -D pilot $(TRIM_TESTS)/cosim_smoke.cir > $(TRIM_BUILD)/cosim_pilot.log 2>&1
	@grep -E 'Total (analysis|elapsed) time|timepoints' $(TRIM_BUILD)/cosim_pilot.log
	@sed -n '/^Time or Step/,/^\*\*\*\* Messages/p' $(TRIM_BUILD)/cosim_pilot.log
