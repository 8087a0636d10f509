# kultank: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup bank layout plot plots rules extract whole test pytest signoff clean records lateread sizing fullsweep coverage-mismatch budget crossings detector bandflip whole-top model-tuning model-lockrange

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
	$(PYTHON) records/plot_datasheet.py tuning doc/tuning.png $(addprefix $(RUN)/coverage/,slow slow_hot tt fast) \
	  $(addprefix $(RUN)/coverage/,$(addsuffix _band_1,slow slow_hot tt fast))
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

# Records outside CI; each leaves its log in build/records. BAND is the pin's
# level: 0 for band 1, 1 for band 2. Each target starts its runs in few
# signoff calls, so that JOBS runs go side by side.
RECORDS := build/records
JOBS ?= 4
comma := ,
empty :=
space := $(empty) $(empty)
SWEEP_CORNERS := tt slow_hot fast
CROSSINGS := fast_low slow_fast_rc fast_slow_rc

records: sizing lateread coverage-mismatch fullsweep budget detector bandflip crossings whole-top model-tuning model-lockrange

sizing:
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim records/records.toml sizing --corner slow,slow_hot,tt,fast --at band=0,1 -j $(JOBS) \
	  --out $(RECORDS)/sizing 2>&1 | tee $(RECORDS)/sizing.log

lateread:
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim records/records.toml lateread --corner slow_hot --at band=0,1 -j $(JOBS) \
	  --out $(RECORDS)/lateread 2>&1 | tee $(RECORDS)/lateread.log

# band 1 at slow_hot, band 2 at fast, where its top sits lowest
coverage-mismatch:
	@mkdir -p $(RECORDS)
	( $(SIGNOFF) sim signoff/kultank.toml coverage --corner slow_hot --samples 8 -j $(JOBS) \
	    --out $(RECORDS)/coverage_mismatch_band1; \
	  $(SIGNOFF) sim records/records.toml coverage --corner fast --at band=1 --samples 8 -j $(JOBS) \
	    --out $(RECORDS)/coverage_mismatch_band2 ) 2>&1 | tee $(RECORDS)/coverage_mismatch.log

budget: $(OWN_NETLIST)
	@mkdir -p $(RECORDS)
	( $(PYTHON) layout/budget.py $(LAYOUT) $(OWN_NETLIST); \
	  $(SIGNOFF) sim records/records.toml tankcap --corner tt --schematic --out $(RECORDS)/tankcap_schematic; \
	  $(SIGNOFF) sim records/records.toml tankcap --corner tt --out $(RECORDS)/tankcap_extracted; \
	  $(PYTHON) layout/budget.py --band $(RECORDS)/tankcap_schematic $(RECORDS)/tankcap_extracted ) 2>&1 | tee $(RECORDS)/budget.log

# at band 1's centre at every corner, and at band 2's top where the first stage is slowest and fastest
detector:
	@mkdir -p $(RECORDS)
	( $(SIGNOFF) sim records/records.toml detector --corner slow_hot,fast,tt,slow -j $(JOBS) \
	    --out $(RECORDS)/detector; \
	  $(SIGNOFF) sim records/records.toml detector --corner slow_hot,fast --at carrier=5.95e9 -j $(JOBS) \
	    --out $(RECORDS)/detector_band2 ) 2>&1 | tee $(RECORDS)/detector.log

# BAND low to high and back while the core runs
bandflip:
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim records/records.toml bandflip --corner slow_hot --out $(RECORDS)/bandflip 2>&1 | tee $(RECORDS)/bandflip.log

# each block's shortest bench at the crossings in both bands, the divider path at slow, and the
# whole circuit at band 1's highest carrier
crossings: $(OWN_NETLIST)
	@mkdir -p $(RECORDS)
	( $(SIGNOFF) sim records/records.toml startup coverage buffer --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --at band=0,1 --samples 0 -j $(JOBS) --out $(RECORDS)/crossings; \
	  $(SIGNOFF) sim records/records.toml detector --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --at carrier=5.25e9,5.95e9 -j $(JOBS) --out $(RECORDS)/crossings_detector; \
	  $(SIGNOFF) sim records/records.toml detector --corner slow --out $(RECORDS)/crossing_slow; \
	  $(SIGNOFF) sim records/records.toml whole --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    -j $(JOBS) --out $(RECORDS)/crossings_whole ) 2>&1 | tee $(RECORDS)/crossings.log

# the whole circuit at band 1's highest carrier at the corners that CI leaves out
whole-top: $(OWN_NETLIST)
	@mkdir -p $(RECORDS)
	$(SIGNOFF) sim records/records.toml whole --corner tt,slow,fast -j $(JOBS) \
	  --out $(RECORDS)/whole_top 2>&1 | tee $(RECORDS)/whole_top.log

# all 64 codes in both bands, compared code by code with the coverage bench
fullsweep:
	@mkdir -p $(RECORDS)
	( $(SIGNOFF) sim records/records.toml fullsweep --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    --at first=0,16,32,48 --at band=0,1 -j $(JOBS) --out $(RECORDS)/fullsweep; \
	  $(SIGNOFF) sim records/records.toml coverage --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
	    --at band=0,1 --samples 0 -j $(JOBS) --out $(RECORDS)/fullsweep_coverage; \
	  for band in 0 1; do for corner in $(SWEEP_CORNERS); do \
	    $(PYTHON) records/compare_sweep.py $$((band + 1)) \
	      "$(RECORDS)/fullsweep_coverage/spec/coverage/$${corner}_band_$$band.0" \
	      "$(RECORDS)/fullsweep/spec/fullsweep/$${corner}_band_$$band.0_first_*"; \
	  done; done ) 2>&1 | tee $(RECORDS)/fullsweep.log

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
