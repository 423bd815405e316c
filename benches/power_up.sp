MITCAS power-up: logic supply and reference first, then AVDD at the fastest ramp the datasheet allows
.include ../cells/mitcas.spice

.param ramp_time=1u

* logic supply and reference present from the start, AVDD ramps after them
* to the top of its range at every corner, where MASTER lags furthest
vavdd avdd 0 pwl(0 0 1u 0 {1u + ramp_time} 3.6)
vdvdd dvdd 0 {dvdd}

* reference, 31.25 uA Norton source
iref 0 iref 31.25u
rref iref 0 10meg
cref iref 0 50p

* code 255 with the latches transparent, so every unit steers to IOUTP
xbufferhigh dvdd 0 0 dvdd dvdd high sky130_fd_sc_hd__buf_4
xbufferlow 0 0 0 dvdd dvdd low sky130_fd_sc_hd__buf_4
xdut avdd dvdd 0 iref high low high high high high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low low low high ioutp ioutn cmp mitcas_core

* outputs, 500 ohm || 4 pF each
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p

.options method=gear
.tran 10n {ramp_time + 9u}

.control
save v(ioutp) v(ioutn) i(vavdd) v(xdut.xanalog.xswitch0.s) v(xdut.xanalog.xswitch1.s) v(xdut.xanalog.xswitch2.s) v(xdut.xanalog.xswitch3.s) v(xdut.xanalog.xswitch4.s) v(xdut.xanalog.xswitch5.s) v(xdut.xanalog.xswitch6.s) v(xdut.xanalog.xswitch7.s) v(xdut.xanalog.xswitch8.s) v(xdut.xanalog.xswitch9.s) v(xdut.xanalog.xswitch10.s) v(xdut.xanalog.xswitch11.s) v(xdut.xanalog.xswitch12.s) v(xdut.xanalog.xswitch13.s) v(xdut.xanalog.xswitch14.s) v(xdut.xanalog.xswitch15.s) v(xdut.xanalog.xswitch16.s) v(xdut.xanalog.xswitch17.s) v(xdut.xanalog.xswitch18.s) v(xdut.xanalog.xswitch19.s)
run
rusage all

* peak of every switch source
let switch_peaks = vector(20)
let switch_peaks[0] = vecmax(v(xdut.xanalog.xswitch0.s))
let switch_peaks[1] = vecmax(v(xdut.xanalog.xswitch1.s))
let switch_peaks[2] = vecmax(v(xdut.xanalog.xswitch2.s))
let switch_peaks[3] = vecmax(v(xdut.xanalog.xswitch3.s))
let switch_peaks[4] = vecmax(v(xdut.xanalog.xswitch4.s))
let switch_peaks[5] = vecmax(v(xdut.xanalog.xswitch5.s))
let switch_peaks[6] = vecmax(v(xdut.xanalog.xswitch6.s))
let switch_peaks[7] = vecmax(v(xdut.xanalog.xswitch7.s))
let switch_peaks[8] = vecmax(v(xdut.xanalog.xswitch8.s))
let switch_peaks[9] = vecmax(v(xdut.xanalog.xswitch9.s))
let switch_peaks[10] = vecmax(v(xdut.xanalog.xswitch10.s))
let switch_peaks[11] = vecmax(v(xdut.xanalog.xswitch11.s))
let switch_peaks[12] = vecmax(v(xdut.xanalog.xswitch12.s))
let switch_peaks[13] = vecmax(v(xdut.xanalog.xswitch13.s))
let switch_peaks[14] = vecmax(v(xdut.xanalog.xswitch14.s))
let switch_peaks[15] = vecmax(v(xdut.xanalog.xswitch15.s))
let switch_peaks[16] = vecmax(v(xdut.xanalog.xswitch16.s))
let switch_peaks[17] = vecmax(v(xdut.xanalog.xswitch17.s))
let switch_peaks[18] = vecmax(v(xdut.xanalog.xswitch18.s))
let switch_peaks[19] = vecmax(v(xdut.xanalog.xswitch19.s))
let switch_peak_v = vecmax(switch_peaks)
print switch_peak_v

meas tran ioutp_peak_v max v(ioutp)
meas tran ioutn_peak_v max v(ioutn)
let avdd_current = -i(vavdd) * 1000
meas tran avdd_peak_ma max avdd_current
let avdd_final_ma = avdd_current[length(avdd_current) - 1]
print avdd_final_ma
.endc

.end
