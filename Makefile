CORNER ?= tt
TEMP ?= 27
CODE ?= 8
VTUNE ?= 0.9
PYTHON ?= python3
CONFIG := signoff/dibtank.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

corner_tt := typical
corner_typical := typical
corner_ss := slow
corner_slow := slow
corner_ff := fast
corner_fast := fast
SIGNOFF_CORNER := $(corner_$(CORNER))

.PHONY: sim wake test cells check-args cal layout model-fit datasheet

cells/%.spice: cells/%.py
	$(PYTHON) $<

cells: cells/vco_core.spice

check-args:
	@test -n "$(SIGNOFF_CORNER)" || { echo "CORNER must be tt, ss or ff (or typical, slow, fast), not '$(CORNER)'"; exit 2; }
	@$(PYTHON) -c "import sys; t = float('$(TEMP)'); sys.exit(0 if -40 <= t <= 85 else 1)" 2>/dev/null \
	  || { echo "TEMP must be a number from -40 to 85 C, not '$(TEMP)'"; exit 2; }
	@$(PYTHON) -c "import sys; c = '$(CODE)'; sys.exit(0 if c.isdigit() and 0 <= int(c) <= 15 else 1)" \
	  || { echo "CODE must be an integer from 0 to 15, not '$(CODE)'"; exit 2; }
	@$(PYTHON) -c "import sys; v = float('$(VTUNE)'); sys.exit(0 if 0 <= v <= 1.8 else 1)" 2>/dev/null \
	  || { echo "VTUNE must be a voltage from 0 to 1.8 V, not '$(VTUNE)'"; exit 2; }

# The core is not drawn yet, so these runs are of the schematic.
sim: check-args cells
	@echo "dibtank $(SIGNOFF_CORNER) corner, $(TEMP) C, code $(CODE), vtune $(VTUNE) V, schematic (the core is not drawn yet)"
	@signoff sim $(CONFIG) chain --corner $(SIGNOFF_CORNER) --at temp=$(TEMP) --at code=$(CODE) --at vtune_v=$(VTUNE) \
	  | $(PYTHON) benches/summary.py

wake: check-args cells
	@echo "dibtank wake, $(SIGNOFF_CORNER) corner, schematic (the core is not drawn yet)"
	@signoff sim $(CONFIG) wake --corner $(SIGNOFF_CORNER)

test: cells
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "--- signoff/pending"; cat signoff/pending; exit $$status

cal:
	@echo "make cal: the calibration logic and the model are not built yet"; exit 1

layout:
	@echo "make layout: the drawn core is not built yet"; exit 1

model-fit:
	@echo "make model-fit: the Verilog-A model and its fit are not built yet"; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet"; exit 1
