.subckt vsb_bias DVDD VSS IBV VSB VSBS

* bias input, 10 uA
xmnref ibv ibv vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l = 1 um keeps the mirrors within 2 % over the VSB range

* pmos reference branch
xmnp pref ibv vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpref pref pref dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica switch, 10 uA
xmprep srep pref dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsw vss vss srep srep sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w = 2 um against the unit switch's 32 um x 10/62.5 puts srep 20 to 80 mV above the on-switch source
* (ss_cold to ff_hot); a full-scale edge's droop, 19 mV at ss_cold, can bring an off switch's Vgs to about
* zero there, still far from conduction

* error amplifier, diode loads for a fast second pole
* tail 40 uA, four times the input: the loop's gm sets how fast VSB recovers from the drivers' edge charge
xmtail tail ibv vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin1 amp1 vsbs tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin2 gate srep tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-vt pair: srep falls to 0.6 V at ff_hot, which starves a standard pair's tail
xmld1 amp1 amp1 dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmld2 gate gate dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* low-vt loads keep the pair's drains above 0.6 V at DVDD 1.6 V, ss, -40 C;
* the low gain is enough, since vsb need only hold within about 30 mV of srep

* pass device and bleed
* four copies of the load diode: 80 uA at balance, equal to the bleed
xmpass1 vsb gate dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpass2 vsb gate dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpass3 vsb gate dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpass4 vsb gate dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbleed vsb ibv vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* decoupling, 20 pf, sets the dominant pole
xcd1 vsb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcd2 vsb vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* about 40 pF more in an inverted nmos under the mim plates, so a full-scale edge's 1.1 pC of gate
* charge moves VSB by some 20 mV rather than 50
xcmos vss vsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 m=85 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends vsb_bias
