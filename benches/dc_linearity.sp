MITCAS DC linearity: every code in turn, each held until settled, latches transparent
.include ../cells/mitcas.spice
.include ../build/stimulus/linearity.inc

* supplies; the tester's drivers have their own
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrive drive 0 {dvdd}

* reference, 31.25 uA Norton source
iref 0 iref 31.25u
rref iref 0 10meg
cref iref 0 50p

* unit bits through kit buffers
xbuffer0 pattern0 0 0 drive drive data0 sky130_fd_sc_hd__buf_2
xbuffer1 pattern1 0 0 drive drive data1 sky130_fd_sc_hd__buf_2
xbuffer2 pattern2 0 0 drive drive data2 sky130_fd_sc_hd__buf_2
xbuffer3 pattern3 0 0 drive drive data3 sky130_fd_sc_hd__buf_2
xbuffer4 pattern4 0 0 drive drive data4 sky130_fd_sc_hd__buf_2
xbuffer5 pattern5 0 0 drive drive data5 sky130_fd_sc_hd__buf_2
xbuffer6 pattern6 0 0 drive drive data6 sky130_fd_sc_hd__buf_2
xbuffer7 pattern7 0 0 drive drive data7 sky130_fd_sc_hd__buf_2
xbuffer8 pattern8 0 0 drive drive data8 sky130_fd_sc_hd__buf_2
xbuffer9 pattern9 0 0 drive drive data9 sky130_fd_sc_hd__buf_2
xbuffer10 pattern10 0 0 drive drive data10 sky130_fd_sc_hd__buf_2
xbuffer11 pattern11 0 0 drive drive data11 sky130_fd_sc_hd__buf_2
xbuffer12 pattern12 0 0 drive drive data12 sky130_fd_sc_hd__buf_2
xbuffer13 pattern13 0 0 drive drive data13 sky130_fd_sc_hd__buf_2
xbuffer14 pattern14 0 0 drive drive data14 sky130_fd_sc_hd__buf_2
xbuffer15 pattern15 0 0 drive drive data15 sky130_fd_sc_hd__buf_2
xbuffer16 pattern16 0 0 drive drive data16 sky130_fd_sc_hd__buf_2
xbuffer17 pattern17 0 0 drive drive data17 sky130_fd_sc_hd__buf_2
xbuffer18 pattern18 0 0 drive drive data18 sky130_fd_sc_hd__buf_2

* clock held high, integrator in reset, test selects low
xbufferhigh drive 0 0 drive drive high sky130_fd_sc_hd__buf_4
xbufferlow 0 0 0 drive drive low sky130_fd_sc_hd__buf_4

xdut avdd dvdd 0 iref high low data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 data16 data17 data18 low low low low low low low low low low low low low low low low low high ioutp ioutn cmp mitcas_core

* outputs, 500 ohm || 4 pF each
vsensep ioutp loadp 0
rloadp loadp 0 500
cloadp loadp 0 4p
vsensen ioutn loadn 0
rloadn loadn 0 500
cloadn loadn 0 4p

* ngspice's DC sweep needed gmin stepping at every point of this circuit, so each code
* is held 60 ns in a transient instead, which settles it to well under 0.01 LSB; gear
* integration, since the trapezoidal rule rings at the 20 ns steps that a held code allows;
* trtol=100 lets the step grow through each code's edges, since only the settled end of a
* hold is read and Newton's tolerance alone sets it
.options method=gear trtol=100
.tran 20n {stop_time}

.control
set wr_singlescale
save i(vsensep) i(vsensen)
run
rusage all
wrdata linearity.txt i(vsensep) i(vsensen)
.endc

.end
