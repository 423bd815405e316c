PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

LOGIC_BUILD := build/logic
LOGIC_RTL := $(wildcard rtl/*.sv)
LOGIC_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/mitcas_logic.v $(LOGIC_BUILD)/mitcas_logic.spice $(LOGIC_BUILD)/mitcas_logic_event.spice

# abc hangs with a long TMPDIR
$(LOGIC_BUILD)/mitcas_logic.v: $(LOGIC_RTL) flow/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) LOGIC_BUILD=$(LOGIC_BUILD) $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/mitcas_logic.spice: $(LOGIC_BUILD)/mitcas_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(LOGIC_CELLS_SPICE) $@

$(LOGIC_BUILD)/mitcas_logic_generic.json: $(LOGIC_RTL) flow/synth_event.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp LOGIC_BUILD=$(LOGIC_BUILD) $(YOSYS) -q -l $(LOGIC_BUILD)/synth_event.log -c flow/synth_event.tcl

$(LOGIC_BUILD)/mitcas_logic_event.spice: $(LOGIC_BUILD)/mitcas_logic_generic.json scripts/logic_to_xspice.py
	$(PYTHON) scripts/logic_to_xspice.py $< $@

# the logic's Icarus benches on the RTL and the netlist, as signoff runs them
.PHONY: logic-bench logic-reset
logic-bench: logic
	$(PYTHON) scripts/logic_bench.py bench --out $(LOGIC_BUILD)/bench

logic-reset: logic
	$(PYTHON) scripts/logic_bench.py reset --out $(LOGIC_BUILD)/reset
