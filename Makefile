CORNER ?= tt
PYTHON ?= python3

# The venv of .ci/run holds scipy, which the model fit, the held-code run and the benches' scripts
# need, so its Python comes first on the path wherever it has been made.
ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif

PYEDA ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIG := signoff/dibtank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

corner_tt := typical
corner_typical := typical
corner_ss := slow
corner_slow := slow
corner_ff := fast
corner_fast := fast
SIGNOFF_CORNER := $(corner_$(CORNER))

# TEMP, CODE and VTUNE may be given. A temperature not given is the corner's own.
corner_temp_typical := 27
corner_temp_slow := -40
corner_temp_fast := 85
SIM_TEMP = $(or $(TEMP),$(corner_temp_$(SIGNOFF_CORNER)))
temp_words = $(if $(TEMP),given,the $(SIGNOFF_CORNER) corner's own)

.PHONY: sim wake test cells extract check-args crossings crossing-runs model cal logic flow layout layout-png current-paths model-fit held-code stress bank-settling tuning-gain vtune-load datasheet

cells/%.spice: cells/%.py
	$(PYTHON) $<

cells: cells/vco_core.spice

check-args:
	@test -n "$(SIGNOFF_CORNER)" || { echo "CORNER must be tt, ss or ff (or typical, slow, fast), not '$(CORNER)'"; exit 2; }
	@test -z "$(TEMP)" || $(PYTHON) -c "import sys; t = float('$(TEMP)'); sys.exit(0 if -40 <= t <= 85 else 1)" 2>/dev/null \
	  || { echo "TEMP must be a number from -40 to 85 C, not '$(TEMP)'"; exit 2; }
	@test -z "$(CODE)" || $(PYTHON) -c "import sys; c = '$(CODE)'; sys.exit(0 if c.isdigit() and 0 <= int(c) <= 15 else 1)" \
	  || { echo "CODE must be an integer from 0 to 15, not '$(CODE)'"; exit 2; }
	@test -z "$(VTUNE)" || $(PYTHON) -c "import sys; v = float('$(VTUNE)'); sys.exit(0 if 0 <= v <= 1.8 else 1)" 2>/dev/null \
	  || { echo "VTUNE must be a voltage from 0 to 1.8 V, not '$(VTUNE)'"; exit 2; }

# Both run the extracted core, with the tank, buffers and prescaler as schematics. sim runs code 8 at
# 0.9 V unless told otherwise, and wake the wake testbench's own code 15 at 1.3 V.
sim: check-args cells layout extract
	@echo "dibtank $(SIGNOFF_CORNER) corner, $(SIM_TEMP) C ($(temp_words)), code $(or $(CODE),8), vtune $(or $(VTUNE),0.9) V, extracted core"
	@signoff sim $(CONFIG) chain --corner $(SIGNOFF_CORNER) --at temp=$(SIM_TEMP) --at code=$(or $(CODE),8) \
	  --at vtune_v=$(or $(VTUNE),0.9) | $(PYTHON) benches/summary.py

wake: check-args cells layout extract
	@echo "dibtank wake, $(SIGNOFF_CORNER) corner, $(SIM_TEMP) C ($(temp_words)), code $(or $(CODE),15), vtune $(or $(VTUNE),1.3) V, extracted core"
	@signoff sim $(CONFIG) wake --corner $(SIGNOFF_CORNER) --at temp=$(SIM_TEMP) --at code=$(or $(CODE),15) \
	  --at vtune_v=$(or $(VTUNE),1.3)

test: cells layout extract
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "--- signoff/pending"; cat signoff/pending; exit $$status

# CROSSINGS
# One signoff sim a bench and crossing, three at once. Each log ends with the exit status, so a run
# that fails still reaches the table as a failure.
CROSSING_CONFIG := crossings/dibtank.toml
CROSSINGS := slow slow_hot fast_cold_low fast_hot_low slow_low_rc fast_high_rc vdd_low_vaon_high vdd_high_vaon_low
CROSSING_BENCHES := span_low span_high startup swing sleep buffer_loop wake wake_short chain presc_low presc_high
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)/$(corner).log))

# The swing rows sweep both temperature ends and the start-up and wake rows add the slow process at
# 85 C, so these benches are pinned to the crossing's own temperature, and the wake to the coil's own
# resistance, not the margin rows' quarter more.
temp_slow := -40
temp_slow_hot := 85
temp_fast_cold_low := -40
temp_fast_hot_low := 85
temp_slow_low_rc := -40
temp_fast_high_rc := 85
temp_vdd_low_vaon_high := 27
temp_vdd_high_vaon_low := 27
crossing_at = $(if $(filter swing startup wake,$(*D)), --at temp=$(temp_$(*F)))$(if $(filter wake,$(*D)), --at coil_scale=1)

crossings: cells layout extract
	rm -rf build/crossings
	@$(MAKE) --no-print-directory -j 3 crossing-runs
	$(PYTHON) crossings/table.py --benches "$(CROSSING_BENCHES)" --crossings "$(CROSSINGS)" build/crossings doc/crossings.md

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p $(@D)
	@command="signoff sim $(CROSSING_CONFIG) $(*D) --corner $(*F)$(crossing_at) --samples 0 -j 1 --out build/crossings/$*"; \
	  echo "$$command"; echo "$$command" > $@; $$command >> $@ 2>&1; echo "exit $$?" >> $@

# MODEL
MODEL_PARAMS = model/fit/$(SIGNOFF_CORNER).json

model: build/model/dibtank.osdi

build/model/dibtank.osdi: model/dibtank.va
	@mkdir -p $(@D)
	openvaf model/dibtank.va -o $@

cal:
	@test -n "$(SIGNOFF_CORNER)" || { echo "CORNER must be tt, ss or ff (or typical, slow, fast), not '$(CORNER)'"; exit 2; }
	@test -n "$(FTARGET)" || { echo "FTARGET must give the target in Hz, for example make cal FTARGET=3.9e9"; exit 2; }
	@test -f $(MODEL_PARAMS) || { echo "$(MODEL_PARAMS) is missing, so the $(SIGNOFF_CORNER) corner has no fitted model yet (make model-fit)"; exit 2; }
	@mkdir -p build/cal
	@folder=$$(mktemp -d build/cal/$(SIGNOFF_CORNER).XXXXXX) && echo "run folder $$folder" && \
	  $(PYTHON) -m dibtank.cosim cal --params $(MODEL_PARAMS) --target '$(FTARGET)' --folder $$folder

logic:
	$(PYTHON) tb/run.py

# The calibration logic through the stock OpenROAD flow, in build/flow.
flow:
	$(PYTHON) flow/run.py

layout: build/layout/vco_core.gds

# The macro's testbenches take the core's resistive extraction with the tank's nets and the core's
# supply path lumped (dibtank.netlist's TANK_NETS).
extract: build/extracted/vco_core_tank.spice

build/extracted/vco_core_tank.spice: build/layout/vco_core.gds dibtank/netlist.py signoff/core.toml
	signoff extract signoff/core.toml vco_core
	$(PYTHON) -m dibtank.netlist lump build/extracted/vco_core.spice $@ --tank

# The old checkpoint record is removed first, so that a stale one never outlives its GDS.
build/layout/vco_core.gds: layout/vco_core.py layout/current_paths.py cells/vco_core.py
	rm -f build/layout/vco_core.paths.json
	$(PYEDA) layout/vco_core.py

layout-png: layout
	$(PYEDA) layout/png.py

current-paths: layout
	$(PYEDA) layout/current_paths.py build/layout/vco_core.gds --markdown build/layout/current_paths.md

# MODEL
# Each fit is eleven extracted-core runs a corner, so the three corners run side by side.
model-fit: cells layout extract
	rm -rf build/model-fit
	@$(MAKE) --no-print-directory -j 3 $(foreach corner,typical slow fast,build/model-fit/$(corner).log)
	$(PYTHON) model/collect.py build/model-fit model/fit

build/model-fit/%.log:
	@mkdir -p $(@D)
	MODEL_JOBS=2 signoff sim $(CONFIG) model_fit --corner $* --samples 0 -j 1 --out build/model-fit/$* > $@ 2>&1; \
	  status=$$?; cat $@; exit $$status

# Transistor runs at the four ends of the supply and temperature range of each corner, then the
# search repeated from them for every target word. A few hundred runs, eight at a time.
held-code: cells layout extract
	rm -rf build/held-code
	$(PYTHON) model/held_code.py runs --jobs 8
	$(PYTHON) model/held_code.py report

# Every code at 0.5, 0.9 and 1.3 V at each corner's own supply and temperature, 144 runs of the
# whole macro, four at a time.
tuning-gain: cells layout extract
	rm -rf build/tuning-gain
	$(PYTHON) model/tuning_gain.py runs --jobs 4
	$(PYTHON) model/tuning_gain.py report

stress: cells layout extract
	@mkdir -p doc/runs
	@command="signoff sim $(CONFIG) stress --corner fast --samples 0 -j 1 --out build/stress"; \
	  echo "# run on $$(date -u +%F) at commit $$(git rev-parse --short HEAD), core's lumped resistive extraction" > doc/runs/stress.txt; \
	  echo "$$command" >> doc/runs/stress.txt; $$command >> doc/runs/stress.txt 2>&1; status=$$?; \
	  cat doc/runs/stress.txt; exit $$status

# Each bit turning off on a trial's code change, at the fast and slow corners and at the slow process's
# hot end, one after another. The bench prints more figures than signoff sim's summary holds, so
# each run's post log follows its command.
bank-settling: cells layout extract
	@mkdir -p doc/runs
	@echo "# run on $$(date -u +%F) at commit $$(git rev-parse --short HEAD), core's lumped resistive extraction" > doc/runs/bank_settling.txt; \
	  status=0; \
	  for run in "fast fast" "slow slow" "slow_hot slow --at temp=85"; do \
	    set -- $$run; folder=$$1; shift; \
	    command="signoff sim $(CONFIG) bank_settling --corner $$* --samples 0 -j 1 --out build/bank-settling/$$folder"; \
	    echo "$$command" >> doc/runs/bank_settling.txt; $$command >> doc/runs/bank_settling.txt 2>&1 || status=1; \
	    cat build/bank-settling/$$folder/spec/bank_settling/*/post.log >> doc/runs/bank_settling.txt || status=1; \
	  done; \
	  cat doc/runs/bank_settling.txt; exit $$status

# The tuning pin's large-signal capacitance and DC current at code 8, running and asleep, one run a
# corner, three at once.
vtune-load: cells layout extract
	rm -rf build/vtune-load
	@mkdir -p doc/runs build/vtune-load
	@echo "# run on $$(date -u +%F) at commit $$(git rev-parse --short HEAD), core's lumped resistive extraction" > build/vtune-load/head.txt
	@for corner in typical slow fast; do \
	  command="signoff sim $(CONFIG) vtune_load --corner $$corner --samples 0 -j 1 --out build/vtune-load/$$corner"; \
	  { echo "$$command"; $$command 2>&1; echo "exit $$?"; } > build/vtune-load/$$corner.log & \
	done; wait
	@cat build/vtune-load/head.txt build/vtune-load/typical.log build/vtune-load/slow.log build/vtune-load/fast.log \
	  > doc/runs/vtune_load.txt
	@cat doc/runs/vtune_load.txt; ! grep -q "^exit [^0]" doc/runs/vtune_load.txt

datasheet:
	@test -f build/signoff/dibtank/report.json || $(MAKE) --no-print-directory test
	$(PYTHON) doc/datasheet.py
