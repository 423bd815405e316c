PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build run test clean stimulus

all: build run

include logic.mk

build: logic stimulus

STIMULUS := $(addprefix build/stimulus/,linearity.inc readout.inc ramp.inc settle.inc wave.inc supply.inc)

stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/stimulus.py model/stimulus.py
	$(PYTHON) scripts/stimulus.py build/stimulus

# the main job: a 20 MS/s sine through the whole DAC, logic included, at typical, and a plot of it
# (scripts/plot_record.py needs no plotting library); the supply deck, which only the supply_current
# row needs, is left out, so signoff sim exits 1 on that row and the sine row's verdict decides
run: build
	rm -rf build/run
	MITCAS_WAVE_SUPPLY=0 $(SIGNOFF) sim signoff/mitcas.toml wave --corner tt --out build/run -j 1 | tee build/run.log
	grep -q "^row function_wave, met" build/run.log
	$(PYTHON) scripts/plot_record.py build/run/spec/wave/tt/wave.txt build/wave_tt.png

test: build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

clean:
	rm -rf build
