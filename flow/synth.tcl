yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(LOGIC_BUILD)/mitcas_logic.v

read_liberty -lib $liberty
read_slang rtl/mitcas_logic.sv

# keep the binary phase code, since one-hot recoding leaves codes outside the reset path
synth -top mitcas_logic -flatten -nofsm

# merge the per-flop clock inverters of the falling-edge flops before mapping
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
splitnets -ports
stat -liberty $liberty
write_verilog -noattr $output
