MITCAS test reading: DC unit currents, then conversions of the largest- and smallest-error units
.include ../cells/mitcas.spice
.include ../build/logic/mitcas_logic_event.spice
.include ../build/stimulus/readout.inc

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
rtest testsource test 50

xdut avdd dvdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 clk test ioutp ioutn sdo mitcas_event

* every unit latch starts at bit 0, as code 0 holds it: CLK is low at the operating point, so the
* latches hold, and gmin stepping left half of them at 1 at ss_cold, which the staircase then read as drift
.ic v(xdut.xcore.xanalog.xdriver0.store)=0 v(xdut.xcore.xanalog.xdriver1.store)=0 v(xdut.xcore.xanalog.xdriver2.store)=0 v(xdut.xcore.xanalog.xdriver3.store)=0 v(xdut.xcore.xanalog.xdriver4.store)=0 v(xdut.xcore.xanalog.xdriver5.store)=0 v(xdut.xcore.xanalog.xdriver6.store)=0 v(xdut.xcore.xanalog.xdriver7.store)=0 v(xdut.xcore.xanalog.xdriver8.store)=0 v(xdut.xcore.xanalog.xdriver9.store)=0 v(xdut.xcore.xanalog.xdriver10.store)=0 v(xdut.xcore.xanalog.xdriver11.store)=0 v(xdut.xcore.xanalog.xdriver12.store)=0 v(xdut.xcore.xanalog.xdriver13.store)=0 v(xdut.xcore.xanalog.xdriver14.store)=0 v(xdut.xcore.xanalog.xdriver15.store)=0 v(xdut.xcore.xanalog.xdriver16.store)=0 v(xdut.xcore.xanalog.xdriver17.store)=0 v(xdut.xcore.xanalog.xdriver18.store)=0 v(xdut.xcore.xanalog.xdriver19.store)=0

* outputs, 500 ohm || 4 pF each; the serial output into the tester's input
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p
csdo sdo 0 5p

.control
set wr_singlescale
save v(ioutp)

* restore trtol 7, which ngspice lowers to 1 for the event-driven logic
set xtrtol=7

* unit currents at codes 0, 16, ..., 240, each held 2 clocks
tran 1n 1900n 0 25n
rusage all
wrdata levels.txt v(ioutp)
let levels = vector(16)
let index = 0
while index < 16
  let stop = 3.98e-07 + 1e-07 * index
  let start = stop - 5.8e-08
  meas tran level avg v(ioutp) from=$&start to=$&stop
  let levels[index] = level
  let index = index + 1
end

* largest and smallest unit, by a running comparison
let step = levels[1,15] - levels[0,14]
let large = 0
let small = 0
let most = step[0]
let least = step[0]
let index = 1
while index < 15
  if step[index] > most
    let most = step[index]
    let large = index
  end
  if step[index] < least
    let least = step[index]
    let small = index
  end
  let index = index + 1
end
echo "unit_large = $&large"
echo "unit_small = $&small"

* expected counts, with the master taken as the mean unit
* the margin of 32 counts holds the master's mismatch and the mirror's 3-sigma ratio error
* of 22 counts; a count past it loses the second frame, so the reading fails
let lsb = (levels[15] - levels[0]) / 240
let count_large = 64 * (17 - most / lsb) + 2
let count_small = 64 * (17 - least / lsb) + 2
let read_stop = 5e-08 * (185 + count_large + count_small + 2 * 32) + 1e-08
let read_watch = 5e-08 * (112 + count_large + 32)
echo "count_large_expected = $&count_large"
echo "count_small_expected = $&count_small"
set read_stop = "$&read_stop"
set read_watch = "$&read_watch"
set first_unit = "$&large"

* conversions: D[3:0] names the unit, 1 to 15
let first = large + 1
let second = small + 1
let bit0 = first % 2
let bit1 = floor(first / 2) % 2
let bit2 = floor(first / 4) % 2
let bit3 = floor(first / 8) % 2
alterparam first_bit0 = $&bit0
alterparam first_bit1 = $&bit1
alterparam first_bit2 = $&bit2
alterparam first_bit3 = $&bit3
let bit0 = second % 2
let bit1 = floor(second / 2) % 2
let bit2 = floor(second / 4) % 2
let bit3 = floor(second / 8) % 2
alterparam second_bit0 = $&bit0
alterparam second_bit1 = $&bit1
alterparam second_bit2 = $&bit2
alterparam second_bit3 = $&bit3
alterparam readout_mode = 1
reset

* serial output, integrator and the units' test switches
save v(clk) v(sdo) v(xdut.irst) v(xdut.cmp) v(xdut.xcore.vint) v(xdut.xcore.xanalog.vcm)
save @m.xdut.xcore.xanalog.xswitch0.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch0.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch1.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch1.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch2.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch2.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch3.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch3.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch4.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch4.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch5.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch5.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch6.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch6.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch7.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch7.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch8.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch8.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch9.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch9.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch10.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch10.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch11.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch11.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch12.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch12.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch13.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch13.xswitcht.msky130_fd_pr__pfet_01v8[ibd]
save @m.xdut.xcore.xanalog.xswitch14.xswitcht.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xanalog.xswitch14.xswitcht.msky130_fd_pr__pfet_01v8[ibd]

* end at the rise of IRST after the second conversion, one clock after its frame
stop when time > $read_watch when v(xdut.irst) > 0.7
tran 1n $read_stop 0 25n
rusage all
wrdata readout.txt v(clk) v(sdo)
wrdata integrator.txt v(xdut.xcore.vint) v(xdut.xcore.xanalog.vcm) v(xdut.cmp)
meas tran vint_peak_v max v(xdut.xcore.vint) from=1.2u

* leakage of the 14 off test switches into TSUM, during the first integration
* ngspice gives a p-channel's drain current positive out of the drain and its drain junction's positive into it
meas tran ot0 avg @m.xdut.xcore.xanalog.xswitch0.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot1 avg @m.xdut.xcore.xanalog.xswitch1.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot2 avg @m.xdut.xcore.xanalog.xswitch2.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot3 avg @m.xdut.xcore.xanalog.xswitch3.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot4 avg @m.xdut.xcore.xanalog.xswitch4.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot5 avg @m.xdut.xcore.xanalog.xswitch5.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot6 avg @m.xdut.xcore.xanalog.xswitch6.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot7 avg @m.xdut.xcore.xanalog.xswitch7.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot8 avg @m.xdut.xcore.xanalog.xswitch8.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot9 avg @m.xdut.xcore.xanalog.xswitch9.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot10 avg @m.xdut.xcore.xanalog.xswitch10.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot11 avg @m.xdut.xcore.xanalog.xswitch11.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot12 avg @m.xdut.xcore.xanalog.xswitch12.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot13 avg @m.xdut.xcore.xanalog.xswitch13.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran ot14 avg @m.xdut.xcore.xanalog.xswitch14.xswitcht.msky130_fd_pr__pfet_01v8[id] from=1.5u to=4u
meas tran junction0 avg @m.xdut.xcore.xanalog.xswitch0.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction1 avg @m.xdut.xcore.xanalog.xswitch1.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction2 avg @m.xdut.xcore.xanalog.xswitch2.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction3 avg @m.xdut.xcore.xanalog.xswitch3.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction4 avg @m.xdut.xcore.xanalog.xswitch4.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction5 avg @m.xdut.xcore.xanalog.xswitch5.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction6 avg @m.xdut.xcore.xanalog.xswitch6.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction7 avg @m.xdut.xcore.xanalog.xswitch7.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction8 avg @m.xdut.xcore.xanalog.xswitch8.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction9 avg @m.xdut.xcore.xanalog.xswitch9.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction10 avg @m.xdut.xcore.xanalog.xswitch10.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction11 avg @m.xdut.xcore.xanalog.xswitch11.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction12 avg @m.xdut.xcore.xanalog.xswitch12.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction13 avg @m.xdut.xcore.xanalog.xswitch13.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
meas tran junction14 avg @m.xdut.xcore.xanalog.xswitch14.xswitcht.msky130_fd_pr__pfet_01v8[ibd] from=1.5u to=4u
let drain = vector(15)
let drain[0] = ot0 - junction0
let drain[1] = ot1 - junction1
let drain[2] = ot2 - junction2
let drain[3] = ot3 - junction3
let drain[4] = ot4 - junction4
let drain[5] = ot5 - junction5
let drain[6] = ot6 - junction6
let drain[7] = ot7 - junction7
let drain[8] = ot8 - junction8
let drain[9] = ot9 - junction9
let drain[10] = ot10 - junction10
let drain[11] = ot11 - junction11
let drain[12] = ot12 - junction12
let drain[13] = ot13 - junction13
let drain[14] = ot14 - junction14
let tsum_leak_pa = 1e12 * (15 * mean(drain) - drain[$first_unit])
echo "tsum_leak_pa = $&tsum_leak_pa"
.endc

.end
