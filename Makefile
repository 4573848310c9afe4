CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF ?= signoff
PYTHON  ?= python3

.PHONY: all netlists check tests headroom-test spectrum-test run-times-test run-times signoff sim devices aux-sweep flow clean sampler-check

all: netlists trim-lint trim-synth build/trim/felbiquad_trim_cosim.vvp layout model

include rtl/trim.mk
include layout/layout.mk
include scripts/rules.mk
include scripts/crossings.mk
include scripts/input_cm.mk
include model/model.mk
include scripts/datasheet.mk

# generated netlists must equal their generators' output
netlists:
	@mkdir -p build
	$(PYTHON) scripts/gen_dac.py > build/felbiquad_dac.spice
	diff -u design/felbiquad_dac.spice build/felbiquad_dac.spice

run-times-test:
	$(PYTHON) -m pytest -q tests/run_times

# time of every run of the last signoff run, for doc/run_times.rst
run-times:
	$(PYTHON) scripts/run_times.py build/signoff

headroom-test:
	$(PYTHON) -m pytest -q tests/headroom

spectrum-test:
	$(PYTHON) -m pytest -q tests/spectrum

tests: spectrum-test trim-test trim-reset trim-cosim rules-test run-times-test input-cm-test headroom-test model-test datasheet-test

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; $(SIGNOFF) run $$config || status=1; done; exit $$status

check: all tests rules signoff

# the whole filter at typical: thd, passband and stopband from power-up
sim: all
	$(SIGNOFF) sim signoff/felbiquad.toml thd --corner tt --samples 0
	$(SIGNOFF) sim signoff/felbiquad.toml function --corner tt

devices:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/felbiquad.toml devices --corner $$corner; done

# thd against the auxiliary pair's weight, in copies of the committed tree under build/aux_sweep
aux-sweep:
	bash scripts/aux_sweep.sh

# the trim engine through the kit's stock OpenROAD flow, under build/flow
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build

# the cutoff rows' averaged sampler against the running sampler, tt, extracted core
sampler-check: all
	$(SIGNOFF) sim signoff/felbiquad.toml sampler_check --corner tt --at temp=27 --at vdd=3.3 --out build/sampler_check
