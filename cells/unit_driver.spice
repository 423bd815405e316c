.subckt unit_driver DVDD VSB VSS CLK D TSEL GP GN GT

* local clock inverse
xmcp clkb clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmcn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold delay: the logic launches the next word on the falling edge that closes the latch, so the word
* is held back here by several clock-inverter delays; long channels make it track that inverter over corners
xmhp1 dlate d dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmhn1 dlate d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp2 dheld dlate dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmhn2 dheld dlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* retiming latch, transparent while clk is high; minimum devices, it drives three nor inputs
xmtn1 dheld clk store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp1 dheld clkb store dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1p bitb store dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n bitb store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p bit bitb dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n bit bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtn2 bit clkb store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2 bit clk store dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* select inverse
xmsp tselb tsel dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsn tselb tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering gates, one nor each so all three paths match in delay; p w = 4 x n for two in series
xmxnpa xnm bit dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxnpb xn vss xnm dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxnna xn bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxnnb xn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxppa xpm bitb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxppb xp tsel xpm dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxpna xp bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxpnb xp tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxtpa xtm bitb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxtpb xt tselb xtm dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxtna xt bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmxtnb xt tselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverters on vsb, swing 0 to vsb
* n w = 4 um pulls a 150 fF switch gate down in 0.3 ns; the p is kept narrow (w = 1.65 um) so that the
* falling gate turns its switch on before the rising gate turns the other off. With p w = 4 um the gates
* crossed at half of VSB at ss_cold, when the latch's bit falls and the p and t paths start one inverter
* ahead of the n path; both switches were off for a moment and S rose 99 mV. p low-vt at its shortest
* length, l = 0.35 um, since it sees only |Vgs| = VSB (about 1.27 V at ss_cold)
xmgnp gn xn vsb vsb sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35 ad=0.48 as=0.48 pd=3.88 ps=3.88
xmgnn gn xn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgpp gp xp vsb vsb sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35 ad=0.48 as=0.48 pd=3.88 ps=3.88
xmgpn gp xp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgtp gt xt vsb vsb sky130_fd_pr__pfet_01v8_lvt w=1.65 l=0.35 ad=0.48 as=0.48 pd=3.88 ps=3.88
xmgtn gt xt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends unit_driver
