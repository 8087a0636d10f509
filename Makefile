# kultank: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup bank layout plot plots rules extract whole test pytest signoff clean records lateread sizing fullsweep coverage-mismatch budget crossings detector model-tuning model-lockrange

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

bank: cells/vco_bank.spice

cells/vco_bank.spice: cells/gen_bank.py
	$(PYTHON) cells/gen_bank.py > $@

# drawn core, its own kit-rule measures and its own extraction
LAYOUT := build/layout/vco_core.gds
OWN_NETLIST := build/extracted/vco_core_own.spice

layout: $(LAYOUT)

$(LAYOUT): layout/vco_core.py layout/pair.py layout/band.py layout/bank.py layout/header.py layout/kit.py
	$(PYTHON) layout/vco_core.py $@

# the layout's picture in doc/, generated, and committed with its generator
plot: $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) doc/vco_core.png

# the datasheet's curves, generated from a signoff run of kultank (RUN) and the model's records
RUN ?= build/signoff/kultank/spec

plots:
	$(PYTHON) records/plot_datasheet.py tuning doc/tuning.png $(addprefix $(RUN)/coverage/,slow slow_hot tt fast)
	$(PYTHON) records/plot_datasheet.py startup doc/startup.png $(RUN)/startup/slow
	$(PYTHON) records/plot_datasheet.py pulling doc/pulling.png $(RUN)/pulling/tt
	$(PYTHON) records/plot_datasheet.py lockrange doc/lockrange.png $(RECORDS)/model_lockrange/spec/modellevel/tt \
	  $(RUN)/lockrange/tt

rules: $(LAYOUT)
	$(PYTHON) layout/rules.py $(LAYOUT)

extract: $(OWN_NETLIST)

# Magic can't extract the varicap: its netlist comes from a copy of the core
# whose varicap keeps only its metal, against the schematic less the varicap.
$(OWN_NETLIST): $(LAYOUT) layout/extract.py layout/extract.toml $(wildcard cells/*.spice)
	grep -v '^XVAR ' cells/vco_core.spice > build/layout/vco_core_novar.spice
	$(SIGNOFF) extract layout/extract.toml vco_core
	$(PYTHON) layout/extract.py build/extracted/vco_core.spice cells vco_core $@

# main job: the whole circuit at typical
whole: setup extract
	$(SIGNOFF) sim signoff/kultank.toml whole --corner tt

test: setup pytest rules extract signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the core's is short; each log
# is printed when both are done.
signoff:
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Records outside CI; each leaves its log in build/records
RECORDS := build/records
JOBS ?= 4
SWEEP_CORNERS := tt slow_hot fast

records: sizing lateread coverage-mismatch fullsweep budget crossings model-tuning model-lockrange

sizing:
	@mkdir -p $(RECORDS)
	for corner in slow slow_hot tt fast; do \
	  $(SIGNOFF) sim records/records.toml sizing --corner $$corner --out $(RECORDS)/sizing_$$corner; \
	done 2>&1 | tee $(RECORDS)/sizing.log

lateread:
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim records/records.toml lateread --corner slow_hot --out $(RECORDS)/lateread 2>&1 | tee $(RECORDS)/lateread.log

coverage-mismatch:
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim signoff/kultank.toml coverage --corner slow_hot --samples 8 -j $(JOBS) \
	  --out $(RECORDS)/coverage_mismatch 2>&1 | tee $(RECORDS)/coverage_mismatch.log

budget: $(OWN_NETLIST)
	@mkdir -p $(RECORDS)
	( $(PYTHON) layout/budget.py $(LAYOUT) $(OWN_NETLIST); \
	  $(SIGNOFF) sim records/records.toml tankcap --corner tt --schematic --out $(RECORDS)/tankcap_schematic; \
	  $(SIGNOFF) sim records/records.toml tankcap --corner tt --out $(RECORDS)/tankcap_extracted; \
	  $(PYTHON) layout/budget.py --band $(RECORDS)/tankcap_schematic $(RECORDS)/tankcap_extracted ) 2>&1 | tee $(RECORDS)/budget.log

detector:
	@mkdir -p $(RECORDS)
	for corner in slow_hot fast tt slow; do \
	  $(SIGNOFF) sim records/records.toml detector --corner $$corner --out $(RECORDS)/detector_$$corner; \
	done 2>&1 | tee $(RECORDS)/detector.log

# each block's shortest bench at the crossings, and the divider path at slow
CROSSINGS := fast_low slow_fast_rc fast_slow_rc

crossings: $(OWN_NETLIST)
	@mkdir -p $(RECORDS)
	( for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim records/records.toml startup coverage buffer detector --corner $$corner --samples 0 -j $(JOBS) \
	      --out $(RECORDS)/crossing_$$corner; \
	  done; \
	  $(SIGNOFF) sim records/records.toml detector --corner slow --out $(RECORDS)/crossing_slow ) 2>&1 | tee $(RECORDS)/crossings.log

fullsweep:
	@mkdir -p $(RECORDS)
	for corner in $(SWEEP_CORNERS); do \
	  $(SIGNOFF) sim records/records.toml fullsweep --corner $$corner --at first=0,16,32,48 -j $(JOBS) \
	    --out $(RECORDS)/fullsweep_$$corner; \
	  $(SIGNOFF) sim signoff/kultank.toml coverage --corner $$corner --samples 0 --out $(RECORDS)/coverage_$$corner; \
	  $(PYTHON) records/compare_sweep.py $(RECORDS)/coverage_$$corner $(RECORDS)/fullsweep_$$corner; \
	done 2>&1 | tee $(RECORDS)/fullsweep.log

clean:
	rm -rf build

# the counter's stock OpenROAD flow, timed at the slow and fast Liberty, in build/flow
.PHONY: flow

flow:
	$(PYTHON) flow/run.py build/flow

# From the phase-domain model, with its parameters from block runs at each corner
model-tuning:
	@mkdir -p $(RECORDS)
	for corner in tt slow slow_hot fast; do \
	  $(SIGNOFF) sim records/records.toml modeltuning --corner $$corner --out $(RECORDS)/model_tuning_$$corner; \
	done 2>&1 | tee $(RECORDS)/model_tuning.log

model-lockrange:
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim records/records.toml modellevel --corner tt --out $(RECORDS)/model_lockrange 2>&1 \
	  | tee $(RECORDS)/model_lockrange.log
