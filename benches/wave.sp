MITCAS wave: the whole circuit with its logic as a gate model, codes 0 and 255 then 64 samples of a sine at 20 MS/s
.include ../cells/mitcas.spice
.include ../build/logic/mitcas_logic_event.spice
.include ../build/stimulus/wave.inc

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

* the record ends at the clock edge after its last sample window
.tran 1n {record_stop + 1e-9} 0 5n

.control
set wr_singlescale
* ngspice cuts trtol to 1 for the whole circuit once a gate model is in it; keep its default
set xtrtol=7
save v(ioutp)
run
rusage all
wrdata wave.txt v(ioutp)
.endc

.end
