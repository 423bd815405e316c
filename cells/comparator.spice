.subckt comparator DVDD VSS CLK VINP VINN CMP

* preamplifier bias, about (DVDD - 0.8 V) / 400 kohm: 2 uA at ss_cold, 3.6 uA at ff_hot
xpbias pbias pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbias pbias VSS VSS sky130_fd_pr__res_high_po w=0.35 l=440

* two preamplifier stages: the latch must see tens of millivolts for a quarter count at the input (1.7 mV),
* since its decision on a smaller imbalance follows its own regeneration and the last decision. One stage
* gave a gain of 3.5 to 4, and counts at ff_hot moved by a clock either way
* tails of twice the bias current; long for matching with the diode
xppt ptail pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpst stail pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, lvt for the 0.4 V common mode; w = 16 um keeps both pairs in weak inversion for gain
xppinp an VINP ptail DVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xppinn ap VINN ptail DVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads, half the bias resistor: outputs sit at half of DVDD less the diode's Vsg (0.23 to 0.41 V)
xrlp an VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220
xrln ap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220

* second stage on the first's outputs, alike; bp rises with VINP
xpsinp bn ap stail DVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpsinn bp an stail DVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsp bn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220
xrsn bp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220

* clocked tail, evaluates while CLK is low
* long tail slows the first phase, so the input pair integrates before the latch regenerates
xpt tail CLK DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair on the preamplifier's outputs
* half the width of a pair driven straight from VINT, since the gain ahead divides its offset
xpinp p1 bp tail DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpinn p2 bn tail DVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, the side of the lower input rises first
xpx1 x1 x2 p1 DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx2 x2 x1 p2 DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnx1 x1 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx2 x2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS while CLK is high
xnr1 x1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr2 x2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 p1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr4 p2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal inverters on both sides, so the latch state does not load one side more
xi1n x1b x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p x1b x1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p x2b x2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch of two nand gates, set low by x2b
xsr1a q x2b DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1b q qb DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1c q x2b n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr1d n1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2a qb x1b DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2b qb q DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2c qb x1b n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr2d n2 q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, q high means VINP above VINN
xbuf1 cmpb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2 cmpb q DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf3 CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf4 CMP cmpb DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
