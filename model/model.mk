MODEL_BUILD  := build/model
MODEL_PARAMS ?= tests/cases/model_tt.txt tests/cases/model_ss_cold.txt tests/cases/model_ff_hot.txt
MODEL_TOP    := $(MODEL_BUILD)/model_top
MODEL_SOURCES := model/felbiquad_model.sv model/model_measure.sv model/model_bench.sv \
	rtl/felbiquad_trim.sv
MODEL_SEEDS  := 1 2 3 4 5
LOGIC_PARAMS ?= $(MODEL_PARAMS) tests/cases/model_marginal.txt

VERILATOR ?= verilator

# the engine has no timescale of its own
MODEL_VERILATOR := $(VERILATOR) --binary --timing --timescale 1ns/1ps -j 2 \
	-Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM -Wno-ZERODLY

comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: model model-test model-thd-sweep model-codes model-trim logic-bench model-params model-record

$(MODEL_BUILD):
	mkdir -p $@

$(MODEL_TOP): $(MODEL_SOURCES) model/model_top.sv | $(MODEL_BUILD)
	$(MODEL_VERILATOR) --top-module model_top --Mdir $(MODEL_BUILD)/obj_model_top \
		-o ../model_top $^ > $(MODEL_BUILD)/model_top.build.log

$(MODEL_BUILD)/tb_model: $(MODEL_SOURCES) tests/model/tb_model.sv | $(MODEL_BUILD)
	$(MODEL_VERILATOR) --top-module tb_model --Mdir $(MODEL_BUILD)/obj_tb_model \
		-o ../tb_model $^ > $(MODEL_BUILD)/tb_model.build.log

$(MODEL_BUILD)/tb_logic: $(MODEL_SOURCES) tests/logic/tb_logic.sv | $(MODEL_BUILD)
	$(MODEL_VERILATOR) --top-module tb_logic --Mdir $(MODEL_BUILD)/obj_tb_logic \
		-o ../tb_logic $^ > $(MODEL_BUILD)/tb_logic.build.log

model: $(MODEL_TOP)

# known answers, then the top must stop on a missing and on a garbled file, and on a missing and
# a garbled code
model-test: $(MODEL_BUILD)/tb_model $(MODEL_TOP)
	@mkdir -p $(MODEL_BUILD)/tests
	$(MODEL_BUILD)/tb_model +scratch=$(MODEL_BUILD)/tests +linear=tests/cases/model_linear.txt \
		+typical=tests/cases/model_typical.txt
	@for mode in cutoff shape; do \
		for file in $(MODEL_BUILD)/tests/absent.txt $(MODEL_BUILD)/tests/unparsed_value.txt; do \
			if $(MODEL_TOP) +params=$$file +mode=$$mode +code=36 > $(MODEL_BUILD)/tests/top.log 2>&1; then \
				echo "FAIL model_top ran on $$file"; exit 1; \
			fi; \
			grep -q 'model_top: ' $(MODEL_BUILD)/tests/top.log || { cat $(MODEL_BUILD)/tests/top.log; exit 1; }; \
			echo "PASS model_top +mode=$$mode stops on $$file"; \
		done; \
		for code in "" +code=3x; do \
			if $(MODEL_TOP) +params=tests/cases/model_linear.txt +mode=$$mode $$code > $(MODEL_BUILD)/tests/top.log 2>&1; then \
				echo "FAIL model_top ran with $${code:-no +code}"; exit 1; \
			fi; \
			grep -q 'model_top: ' $(MODEL_BUILD)/tests/top.log || { cat $(MODEL_BUILD)/tests/top.log; exit 1; }; \
			echo "PASS model_top +mode=$$mode stops with $${code:-no +code}"; \
		done; \
	done

model-thd-sweep: $(MODEL_TOP)
	@for params in $(MODEL_PARAMS); do \
		out=$(MODEL_BUILD)/$$(basename $$params .txt)_sweep.txt; \
		$(MODEL_TOP) +params=$$params +mode=sweep > $$out || { cat $$out; exit 1; }; \
		echo "== $$out"; grep ' = ' $$out; \
	done

model-codes: $(MODEL_TOP)
	@for params in $(MODEL_PARAMS); do \
		out=$(MODEL_BUILD)/$$(basename $$params .txt)_codes.txt; \
		$(MODEL_TOP) +params=$$params +mode=codes > $$out || { cat $$out; exit 1; }; \
		echo "== $$out"; grep '_cutoff_hz = ' $$out; \
	done

model-trim: $(MODEL_TOP)
	@for params in $(MODEL_PARAMS); do \
		out=$(MODEL_BUILD)/$$(basename $$params .txt)_trim.txt; : > $$out; \
		for seed in $(MODEL_SEEDS); do \
			$(MODEL_TOP) +params=$$params +mode=trim +seed=$$seed >> $$out || { cat $$out; exit 1; }; \
		done; \
		echo "== $$out"; grep ' = ' $$out | paste - - - - - ; \
	done

# prints failures = N last; exits non-zero only when it cannot run
logic-bench: $(MODEL_BUILD)/tb_logic
	@$(MODEL_BUILD)/tb_logic +known=tests/logic/known_misses.txt \
		+params=$(subst $(space),$(comma),$(strip $(LOGIC_PARAMS))) > $(MODEL_BUILD)/tb_logic.log 2>&1; \
	status=$$?; sed '/^- /d' $(MODEL_BUILD)/tb_logic.log; exit $$status

# the logic testbench's parameter files, copied from the model testbench's runs at each corner
# signoff sim exits non-zero where a row misses; the copy fails instead on a params.txt that is missing
model-params:
	-$(SIGNOFF) sim signoff/felbiquad.toml model --corner tt,ss_cold,ff_hot --out $(MODEL_BUILD)/params
	for corner in tt ss_cold ff_hot; do \
		cp $(MODEL_BUILD)/params/spec/model/$$corner/params.txt tests/cases/model_$$corner.txt; \
	done

# the three sweeps above, recorded as tables for doc/model.rst
MODEL_LABEL ?= parameter files of tests/cases, extracted core
model-record:
	$(PYTHON) scripts/model_record.py $(MODEL_BUILD) "$(MODEL_LABEL)" doc/model_results.rst
