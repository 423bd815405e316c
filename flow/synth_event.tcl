yosys -import

set output $::env(LOGIC_BUILD)/mitcas_logic_generic.json

# the kit's clock gates stay cells of their own, which the event model writes as a latch and a gate
read_liberty -lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_slang rtl/mitcas_logic.sv

# generic gates only: ngspice's XSPICE primitives model each one
synth -top mitcas_logic -flatten -nofsm
dfflegalize -cell {$_DFF_P_} 0 -cell {$_DFF_N_} 0
abc -g AND,NAND,OR,NOR,XOR,XNOR
opt_clean
splitnets -ports
write_json $output
