MITCAS full-scale current against AVDD, code 255

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference current, Norton source
iref 0 iref dc 31.25u
rref iref 0 10meg
cref iref 0 50p

xbias avdd dvdd 0 iref master fcas iba ibv ibt vcm bias_gen
xarray avdd 0 master fcas c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 unit_array
xacas avdd 0 master fcas iba acas acas acas_amp

* receiving diodes of the VSB bias and the integrator
xmibv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibt ibt ibt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate drive for code 255
vhigh high 0 {dvdd}
rhigh high highin 1k
xbufon 0 0 0 dvdd dvdd gon sky130_fd_sc_hd__buf_2
xbufoff highin 0 0 dvdd dvdd goff sky130_fd_sc_hd__buf_2

* unit 1's current sensed at its cascode output, since extraction renumbers the array's devices
vsense0 c0 c0switch 0
xsw0 c0switch acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw1 c1 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw2 c2 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw3 c3 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw4 c4 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw5 c5 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw6 c6 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw7 c7 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw8 c8 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw9 c9 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw10 c10 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw11 c11 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw12 c12 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw13 c13 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw14 c14 acas gon goff goff ioutp ioutn ioutn unit_switch weight=16
xsw15 c15 acas gon goff goff ioutp ioutn ioutn unit_switch weight=8
xsw16 c16 acas gon goff goff ioutp ioutn ioutn unit_switch weight=4
xsw17 c17 acas gon goff goff ioutp ioutn ioutn unit_switch weight=2
xsw18 c18 acas gon goff goff ioutp ioutn ioutn unit_switch weight=1

* master into a resistor standing for the test mirror input
xsw19 c19 acas gon goff goff tmir 0 0 unit_switch weight=16
rtmir tmir 0 8k

* outputs
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p

.control
let lsb = 1e-3 / 256
save v(ioutp) v(iref) v(avdd) @m.xbias.xmncm.msky130_fd_pr__nfet_g5v0d10v5[id] i(vsense0)

* ratio at the corner's own supply
op
let full_scale = v(ioutp) / 500
let reference = 31.25e-6 - v(iref) / 10e6
let fs_ratio_err_pct = (full_scale / reference / (255 / 8) - 1) * 100
let full_scale_ua = full_scale * 1e6
let reference_ua = reference * 1e6
echo "fs_ratio_err_pct = $&fs_ratio_err_pct"
echo "full_scale_ua = $&full_scale_ua"
echo "reference_ua = $&reference_ua"

* sweep, the supply range of the specification
dc vavdd 2.4 3.6 0.05
let full_scale = v(ioutp) / 500
let shift_lsb = (vecmax(full_scale) - vecmin(full_scale)) / lsb
echo "shift_lsb = $&shift_lsb"

* bias chain: master sink current, scaled to full scale
let bias = @m.xbias.xmncm.msky130_fd_pr__nfet_g5v0d10v5[id]
let bias_shift_lsb = (vecmax(bias) - vecmin(bias)) / mean(bias) * 255
echo "bias_shift_lsb = $&bias_shift_lsb"

* one thermometer unit against the bias chain, scaled to full scale
let unit = abs(i(vsense0))
let unit_ratio = unit / bias
let unit_shift_lsb = (vecmax(unit_ratio) - vecmin(unit_ratio)) / mean(unit_ratio) * 255
echo "unit_shift_lsb = $&unit_shift_lsb"
let fs_low_ua = full_scale[0] * 1e6
let fs_high_ua = full_scale[length(full_scale) - 1] * 1e6
echo "fs_avdd2v4_ua = $&fs_low_ua"
echo "fs_avdd3v6_ua = $&fs_high_ua"
.endc
.end
