.subckt acas_amp AVDD VSS MASTER FCAS IBA ACAS ACASR

* replica unit, one quadrant sub-device of a thermometer unit (15.6 uA)
xmp1r d1r MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.46 as=14.46 pd=58.84 ps=58.84
xmp2r d2r FCAS d1r d1r sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
* MP3r at the units' MP3 density, W 12 um per LSB
xmp3r sr ACASR d2r d2r sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 ad=24 as=24 pd=97 ps=97

* on-switch replica, W 9 um for 17.6 uA at the units' current density
xswitchr VSS VSS sr sr sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=19.16 ps=19.16

* reference: 2 uA through the offset resistor sits MP3r's Vdsat + 0.1 V above the switch node
* l = 166 um centres the resistor's spread between MP3's margin (low corner) and MP2's (high corner)
* at ff, 125 C, 2.4 V, where the stack has the least to share
xmpoffset reference pbias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xroffset reference sr VSS sky130_fd_pr__res_high_po w=0.35 l=166

* bias from IBA (4 uA)
xmnbias IBA IBA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmntail tail IBA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmnpbias pbias IBA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmppbias pbias pbias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmnpcas pcas IBA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9

* narrow diode sets pcas so the fold sources keep about 0.1 V beyond Vdsat
xmppcas pcas pcas AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 ad=0.5 as=0.5 pd=3 ps=3

* input pair, reference on the mirror side, MP3r source on the output side
xmninp fold1 reference tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xmninn fold2 d2r tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* folded cascode
xmpfold1 fold1 pbias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmpfold2 fold2 pbias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmpcas1 mirror pcas fold1 fold1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
xmpcas2 ACAS pcas fold2 fold2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* output sink, not cascoded so ACAS reaches within 0.05 V of VSS
xmnmirror mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xmnout ACAS mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* dominant pole on ACAS
xccomp ACAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire estimate, 800 um met2 to the 20 MP3 gates
cwire ACAS VSS 80f
.ends
