MITCAS wave supply: the whole circuit with its logic as kit-cell transistors, one cycle of an 8-sample sine at 20 MS/s
.include ../cells/mitcas.spice
.include ../build/logic/mitcas_logic.spice
.include ../build/stimulus/supply.inc

* supplies; the tester's drivers have their own
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrive drive 0 {dvdd}

* reference, 31.25 uA Norton source
iref 0 iref 31.25u
rref iref 0 10meg
cref iref 0 50p

* clock and code through kit buffers
xbufferclock clocksource 0 0 drive drive clk sky130_fd_sc_hd__buf_4
xbufferd0 pattern0 0 0 drive drive d0 sky130_fd_sc_hd__buf_2
xbufferd1 pattern1 0 0 drive drive d1 sky130_fd_sc_hd__buf_2
xbufferd2 pattern2 0 0 drive drive d2 sky130_fd_sc_hd__buf_2
xbufferd3 pattern3 0 0 drive drive d3 sky130_fd_sc_hd__buf_2
xbufferd4 pattern4 0 0 drive drive d4 sky130_fd_sc_hd__buf_2
xbufferd5 pattern5 0 0 drive drive d5 sky130_fd_sc_hd__buf_2
xbufferd6 pattern6 0 0 drive drive d6 sky130_fd_sc_hd__buf_2
xbufferd7 pattern7 0 0 drive drive d7 sky130_fd_sc_hd__buf_2
xbuffertest 0 0 0 drive drive test sky130_fd_sc_hd__buf_2

xdut avdd dvdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 clk test ioutp ioutn sdo mitcas

* outputs, 500 ohm || 4 pF each
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p
csdo sdo 0 5p

* trtol 20: the mean supply current over the cycle moved 0.1 % from trtol 7, in a fifth fewer
* iterations; 50 moved it 0.6 %
.options trtol=20
.tran 1n {stop_time} 0 5n

.control
set wr_singlescale
save i(vavdd) i(vdvdd)
run
rusage all
wrdata supply.txt i(vavdd) i(vdvdd)
.endc

.end
