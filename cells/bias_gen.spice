.subckt bias_gen AVDD DVDD VSS IREF MASTER FCAS IBA IBV IBT VCM

* reference input, low-voltage cascode with the gate on the top drain
xmncin IREF vcn nin VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=16 as=16 pd=65 ps=65
xmnin nin IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65

* path for the reference while vcn is still low (AVDD not up): without it IREF floats to the source's
* compliance and every sink it feeds turns on hard once vcn rises; off in operation (Vgs = IREF - nin)
xmnbypass IREF IREF nin VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* cascode gate, fed without a cascode so it cannot hold itself off
xmnstart startup IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmpstart startup startup AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmpvcn vcn startup AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
* L 8 um lifts vcn so the IREF and master sinks sit 0.28 V beyond Vdsat, for ro
xmnvcn vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3

* master sink, 31.25 uA
xmncm MASTER vcn nm VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=16 as=16 pd=65 ps=65
xmnm nm IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=16 as=16 pd=65 ps=65

* master replica, two sub-devices, diode through the first cascode
xmp1ma d1ma MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.46 as=14.46 pd=58.84 ps=58.84
xmp2ma MASTER FCAS d1ma d1ma sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xmp1mb d1mb MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.46 as=14.46 pd=58.84 ps=58.84
xmp2mb MASTER FCAS d1mb d1mb sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xcmaster MASTER AVDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* FCAS sink, 15.6 uA, single device: master and units share any error in FCAS
xmnf FCAS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=8 as=8 pd=33 ps=33

* first-cascode bias: MP1f in triode sets the units' MP1 Vds near 0.5 V at ss_cold, MP2f copies MP2
* wells of MP2f and the MP2 replicas on their own sources, as in the array
xmp1f first FCAS AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=6.4 ad=5.25 as=5.25 pd=22 ps=22
xmp2f FCAS FCAS first first sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xcfcas FCAS AVDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* IBA source, 4 uA from AVDD
xmnca abias vcn na VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xmna na IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xmpa abias abias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
xmpiba IBA abias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* DVDD sources, 10 uA each
xmncd dbias vcn nd VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
xmnd nd IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5 as=5 pd=21 ps=21
xmpd dbias dbias DVDD DVDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpibv IBV dbias DVDD DVDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpibt IBT dbias DVDD DVDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpvcm VCM dbias DVDD DVDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VCM, 10 uA into 40 kohm
xrvcm VCM VSS VSS sky130_fd_pr__res_high_po w=1 l=123
xcvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
