.subckt integrator DVDD VSS IBT VCM TSUM IRST AMP VINT

* bias from IBT, 10 uA in, 5 uA a unit
xnb IBT IBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp pbias IBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pbias pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail 20 uA, four units
xpt0 tail pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt1 tail pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt2 tail pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt3 tail pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, lvt for the 0.4 V common mode at ss_cold, L = 1 um for gain
xpin d1 TSUM tail DVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpip d2 VCM tail DVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* W = 16 um holds d1 near 0.58 V, so the input pair keeps 0.3 V across it at ff_hot
xnl1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnl2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage 20 uA, n device twice the load for zero systematic offset
xno AMP d2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpo0 AMP pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1 AMP pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo2 AMP pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo3 AMP pbias DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation, 1.8 pF with 6 kohm for the right-half-plane zero
xrz d2 cz VSS sky130_fd_pr__res_high_po w=1 l=20
xcc cz AMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* integrating capacitor, 16 plates of 31 x 31 um
xci0 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci1 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci2 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci3 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci4 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci5 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci6 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci7 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci8 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci9 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci10 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci11 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci12 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci13 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci14 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xci15 VINT TSUM sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* reset switch, TSUM side stays at 0.4 V so one n device conducts over the whole swing
* w = 4 um: the unit and the master already flow in setup, so C_int holds the net current times the switch's
* resistance when IRST opens, an integration that starts early by R C_int, 0.65 count at ff_hot with w = 2 um;
* w = 8 um injected enough charge on opening to move TSUM 5.4 mV there
xsw VINT IRST TSUM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate, 300 um met1
cwint VINT VSS 45f

.ends integrator
