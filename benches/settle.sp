MITCAS settle: the whole circuit with its logic, full-scale steps 0 to 255 and back
.include ../cells/mitcas.spice
.include ../build/logic/mitcas_logic_event.spice
.include ../build/stimulus/settle.inc

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference, 31.25 uA Norton source
iref 0 iref 31.25u
rref iref 0 10meg
cref iref 0 50p

* the tester's drivers, 50 ohm with 1 ns edges, on clock, code and test pin
rclock clocksource clk 50
rd0 pattern0 d0 50
rd1 pattern1 d1 50
rd2 pattern2 d2 50
rd3 pattern3 d3 50
rd4 pattern4 d4 50
rd5 pattern5 d5 50
rd6 pattern6 d6 50
rd7 pattern7 d7 50
rtest 0 test 50

xdut avdd dvdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 clk test ioutp ioutn sdo mitcas_event

* outputs, 500 ohm || 4 pF each
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p
csdo sdo 0 5p

* steps of at most 1 ns: longer trapezoidal steps read the settling tail early
.tran 1n {stop_time}

.control
set wr_singlescale
* ngspice cuts trtol to 1 for the whole circuit once a gate model is in it; keep its default
set xtrtol=7
save v(ioutp) v(clk) v(ioutn) v(dvdd) v(xdut.xcore.vsb) v(xdut.xcore.xanalog.tsum)
run
rusage all
wrdata settle.txt v(ioutp) v(clk) v(ioutn)

* the test path at rest through the warm-up, since TSUM reaches the outputs through the off test switches
meas tran tsum_high max v(xdut.xcore.xanalog.tsum) from=0 to=295n
meas tran tsum_low min v(xdut.xcore.xanalog.tsum) from=0 to=295n
let tsum_warmup_mv = (tsum_high - tsum_low) * 1000
print tsum_warmup_mv

* VSB's droop at the full-scale rise, against its level before it
meas tran logic_v avg v(dvdd) from=20n to=45n
let half = logic_v / 2
meas tran rise_edge when v(clk)=$&half rise=1 td=290n
meas tran vsb_before avg v(xdut.xcore.vsb) from=250n to=295n
meas tran vsb_least min v(xdut.xcore.vsb) from=295n to=400n
let vsb_droop_mv = (vsb_before - vsb_least) * 1000
print vsb_droop_mv

* tail of the full-scale rise, against the output at the end of its hold, 350 to 370 ns after the edge
let lsb_volts = 3.90625e-6 * 500
let early = rise_edge + 60n
let late = rise_edge + 200n
let held = rise_edge + 370n
let held_start = rise_edge + 350n
meas tran ioutp_early find v(ioutp) at=$&early
meas tran ioutp_late find v(ioutp) at=$&late
meas tran ioutp_held avg v(ioutp) from=$&held_start to=$&held
let tail_60ns_lsb = (ioutp_early - ioutp_held) / lsb_volts
let tail_200ns_lsb = (ioutp_late - ioutp_held) / lsb_volts
print tail_60ns_lsb tail_200ns_lsb
.endc

.end
