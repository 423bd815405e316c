PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build run test clean stimulus layout crossed

all: build run

include logic.mk

build: logic stimulus layout

stimulus: build/stimulus/linearity.inc

build/stimulus/linearity.inc: scripts/stimulus.py model/stimulus.py
	$(PYTHON) scripts/stimulus.py build/stimulus

# the drawn unit array and its source-path report; klayout.db is in PYTHON_EXE
layout: build/layout/unit_array.gds

build/layout/unit_array.gds: layout/unit_array.py
	$(PYTHON_EXE) layout/unit_array.py

# the main job: the whole DAC, logic included, through a 20 MS/s ramp at typical
run: build
	$(SIGNOFF) sim signoff/mitcas.toml ramp --corner tt

test: build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

# the crossings of process, supply, temperature and passives that the locked corners leave out; not in CI
CROSSED_CORNERS := ss_cold_3v6,ff_hot_2v4,ss_cold_low_rc,ff_hot_high_rc
CROSSED_BENCHES := headroom fs_supply stability startup integ_range settle driver power_up
crossed: build
	$(SIGNOFF) sim signoff/crossed/mitcas.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --out build/crossed

clean:
	rm -rf build
