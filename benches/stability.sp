MITCAS stability: loop gain of the active cascode, integrator and VSB loops by Tian's method
.include ../cells/mitcas.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrive drive 0 {dvdd}

* reference, 31.25 uA Norton source
iref 0 iref 31.25u
rref iref 0 10meg
cref iref 0 50p

* code 255 with the clock held high, the integrator in reset
xbufferhigh drive 0 0 drive drive high sky130_fd_sc_hd__buf_4
xbufferlow 0 0 0 drive drive low sky130_fd_sc_hd__buf_4

xdut avdd dvdd 0 iref high low high high high high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low low low high ioutp ioutn cmp acas acasr amp vint vsb vsbs mitcas_analog

* outputs, 500 ohm || 4 pF each
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p

* probes: a voltage in series from the driving side, a current into the sensing side
.param acas_probe=0 integrator_probe=0 vsb_probe=0 current=0
vprobeacas acas acasr dc 0 ac {acas_probe * (1 - current)}
iprobeacas 0 acasr dc 0 ac {acas_probe * current}
vprobeintegrator amp vint dc 0 ac {integrator_probe * (1 - current)}
iprobeintegrator 0 vint dc 0 ac {integrator_probe * current}
vprobevsb vsb vsbs dc 0 ac {vsb_probe * (1 - current)}
iprobevsb 0 vsbs dc 0 ac {vsb_probe * current}

.control

* acas loop
alterparam acas_probe=1
alterparam integrator_probe=0
alterparam vsb_probe=0
alterparam current=0
reset
ac dec 20 1 10g
let voltage_ratio = v(acas) / v(acasr)
alterparam current=1
reset
ac dec 20 1 10g
let returned = i(vprobeacas)
let tv = -ac1.voltage_ratio
let ti = -returned / (returned + 1)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac acas_dc_db find magnitude at=1
meas ac acas_ugf_hz when magnitude=0
meas ac acas_phase find phase when magnitude=0
let acas_pm_deg = 180 + acas_phase
print acas_pm_deg

* integrator loop
alterparam acas_probe=0
alterparam integrator_probe=1
alterparam vsb_probe=0
alterparam current=0
reset
ac dec 20 1 10g
let voltage_ratio = v(amp) / v(vint)
alterparam current=1
reset
ac dec 20 1 10g
let returned = i(vprobeintegrator)
let tv = -ac3.voltage_ratio
let ti = -returned / (returned + 1)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac integ_dc_db find magnitude at=1
meas ac integ_ugf_hz when magnitude=0
meas ac integ_phase find phase when magnitude=0
let integ_pm_deg = 180 + integ_phase
print integ_pm_deg

* vsb loop
alterparam acas_probe=0
alterparam integrator_probe=0
alterparam vsb_probe=1
alterparam current=0
reset
ac dec 20 1 10g
let voltage_ratio = v(vsb) / v(vsbs)
alterparam current=1
reset
ac dec 20 1 10g
let returned = i(vprobevsb)
let tv = -ac5.voltage_ratio
let ti = -returned / (returned + 1)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let magnitude = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac vsb_dc_db find magnitude at=1
meas ac vsb_ugf_hz when magnitude=0
meas ac vsb_phase find phase when magnitude=0
let vsb_pm_deg = 180 + vsb_phase
print vsb_pm_deg
.endc

.end
