PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# one ngspice run for every two cores: each run holds about 1 GB of model data, and eight at once on eight cores
# ran each about twice as long as alone; a machine of two cores runs two
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); if [ $$cores -gt 3 ]; then echo $$((cores / 2)); else echo $$cores; fi)

.PHONY: all build run test clean stimulus layout crossed read-all read-samples fresh-samples flow

all: build run

include logic.mk

build: logic stimulus layout

STIMULUS := $(addprefix build/stimulus/,linearity.inc readout.inc ramp.inc settle.inc wave.inc supply.inc)

stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/stimulus.py model/stimulus.py
	$(PYTHON) scripts/stimulus.py build/stimulus

# the drawn unit array with its area and source-path report, then its extraction and each C and d1 net's
# capacitance in it; klayout.db is in PYTHON_EXE
layout: build/extracted/unit_array.spice

build/layout/unit_array.gds: layout/unit_array.py
	$(PYTHON_EXE) layout/unit_array.py

build/extracted/unit_array.spice: build/layout/unit_array.gds cells/unit_array.spice
	$(SIGNOFF) extract signoff/unit_array.toml unit_array
	$(PYTHON_EXE) layout/unit_array.py --capacitance $@

# the main job: a 20 MS/s sine through the whole DAC, logic included, at typical, and a plot of it; the supply
# deck, which only the supply_current row needs, is left out, so signoff sim exits 1 on that row: the sine
# row's verdict decides, and only the rows this run measures are printed
run: build
	@rm -rf build/run
	@echo "wave bench at tt, sine record alone; log in build/run.log"
	@MITCAS_WAVE_SUPPLY=0 $(SIGNOFF) sim signoff/mitcas.toml wave --corner tt --out build/run -j 1 > build/run.log 2>&1 || true
	@grep "^row " build/run.log | grep -v "^row supply_current," || true
	@grep -q "^row function_wave, met" build/run.log || { tail -n 20 build/run.log; exit 1; }
	@$(PYTHON) scripts/plot_datasheet.py wave build/run/spec/wave/tt/wave.txt build/wave_tt.png --label "IOUTP, tt, 20 MS/s" > /dev/null
	@echo "plot of the sine record: build/wave_tt.png"

test: build
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) || exit $$?; \
	done

# the crossings of process, supply, temperature and passives that the locked corners leave out; not in CI
CROSSED_CORNERS := ss_cold_3v6,ff_hot_2v4,ss_cold_low_rc,ff_hot_high_rc
CROSSED_BENCHES := headroom fs_supply stability startup integ_range settle driver power_up
crossed: build
	$(SIGNOFF) sim signoff/crossed/mitcas.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --out build/crossed

# every thermometer unit of mismatch sample 1 at tt read in test mode, READ_ALL_JOBS ngspice runs at once; not in CI
# signoff sim takes two samples or more, so sample 2 is started too and refused by the command
READ_ALL_OUT ?= build/read_all
READ_ALL_JOBS ?= 8
read-all: build
	rm -rf $(READ_ALL_OUT)
	-MITCAS_READ_SAMPLES=1 MITCAS_READ_JOBS=$(READ_ALL_JOBS) $(SIGNOFF) sim signoff/read_all/mitcas.toml read_all \
		--corner tt --samples 2 --out $(READ_ALL_OUT) -j 1
	cat $(READ_ALL_OUT)/spec/read_all/tt_sample_1/command.log
	grep -q "^units_read = 15$$" $(READ_ALL_OUT)/spec/read_all/tt_sample_1/command.log
	! grep -q "^error" $(READ_ALL_OUT)/spec/read_all/tt_sample_1/command.log

# eight mismatch samples of the project's own seed read in test mode at ff_hot and ss_cold, READ_SAMPLES_JOBS
# ngspice runs at once; not in CI. signoff sim's verdict is left to the table, which lists every reading and
# fails on a miss or a run that left no reading
READ_SAMPLES_OUT ?= build/read_samples
READ_SAMPLES_SEED ?= 7
READ_SAMPLES_JOBS ?= 4
read-samples: build
	rm -rf $(READ_SAMPLES_OUT)
	-$(SIGNOFF) sim signoff/mitcas.toml test_read --corner ff_hot,ss_cold --samples 8 --seed $(READ_SAMPLES_SEED) \
		--out $(READ_SAMPLES_OUT) -j $(READ_SAMPLES_JOBS) > $(READ_SAMPLES_OUT).log 2>&1
	$(PYTHON) scripts/read_samples.py $(READ_SAMPLES_OUT) --runs 16

# the rows that the sign-off judges on fixed mismatch samples, run on FRESH_SAMPLES_SEED's samples in place of
# them, FRESH_SAMPLES_JOBS ngspice runs at once; not in CI. Each command's verdict is left to the row lines, since
# a bench run on samples alone leaves its nominal rows unmeasured; the target fails unless every sampled row is met
comma := ,
FRESH_SAMPLES_OUT ?= build/fresh_samples
FRESH_SAMPLES_SEED ?= 13
FRESH_SAMPLES_JOBS ?= 4
FRESH_SAMPLES_ROWS := inl_mismatch dnl_mismatch headroom_fast sndr model_agreement unit_match
fresh_run = -$(SIGNOFF) sim signoff/$(1).toml $(2) --corner $(3) --samples $(4) --seed $(FRESH_SAMPLES_SEED) \
	--out $(FRESH_SAMPLES_OUT)/$(2) -j $(FRESH_SAMPLES_JOBS) > $(FRESH_SAMPLES_OUT)/$(2).log 2>&1
fresh-samples: build
	rm -rf $(FRESH_SAMPLES_OUT)
	mkdir -p $(FRESH_SAMPLES_OUT)
	$(call fresh_run,mitcas,dc_linearity,tt,10)
	$(call fresh_run,mitcas,headroom,ff_hot,10)
	$(call fresh_run,mitcas,model,tt$(comma)ss_cold$(comma)ff_hot,3)
	$(call fresh_run,mitcas,model_agree,tt$(comma)ss_cold$(comma)ff_hot,2)
	$(call fresh_run,unit_array,unit_match,tt,10)
	grep -h "^row " $(FRESH_SAMPLES_OUT)/*.log
	@for row in $(FRESH_SAMPLES_ROWS); do \
		grep -q "^row $$row, met" $(FRESH_SAMPLES_OUT)/*.log || { echo "row $$row not met on seed $(FRESH_SAMPLES_SEED)"; exit 1; }; \
	done

# the logic through the stock OpenROAD flow on sky130hd to a routed design; prints its slack and violations
flow:
	rm -rf build/flow
	$(PYTHON) scripts/flow.py --out build/flow

clean:
	rm -rf build
