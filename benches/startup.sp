MITCAS startup: supplies ramp in 10 us; full scale must reach a reference copy solved at full supply
.include ../cells/mitcas.spice

* ramped supplies for the circuit under test
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})

* steady supplies for the reference copy
vavddsteady avddsteady 0 {vdd}
vdvddsteady dvddsteady 0 {dvdd}

* references, 31.25 uA Norton sources
iref 0 iref 31.25u
rref iref 0 10meg
cref iref 0 50p
irefsteady 0 irefsteady 31.25u
rrefsteady irefsteady 0 10meg
crefsteady irefsteady 0 50p

* code 255 with the latches transparent, driven from the ramping logic supply
xbufferhigh dvdd 0 0 dvdd dvdd high sky130_fd_sc_hd__buf_4
xbufferlow 0 0 0 dvdd dvdd low sky130_fd_sc_hd__buf_4
xdut avdd dvdd 0 iref high low high high high high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low low low high ioutp ioutn cmp mitcas_core

* reference copy at full supply, clock held high, code 255
xbufferhighsteady dvddsteady 0 0 dvddsteady dvddsteady highsteady sky130_fd_sc_hd__buf_4
xbufferlowsteady 0 0 0 dvddsteady dvddsteady lowsteady sky130_fd_sc_hd__buf_4
xreference avddsteady dvddsteady 0 irefsteady highsteady lowsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady highsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady lowsteady highsteady refp refn refcmp mitcas_core

* outputs, 500 ohm || 4 pF each
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p
rrefp refp 0 500
crefp refp 0 4p
rrefn refn 0 500
crefn refn 0 4p

* gear integration: the trapezoidal rule rings at the long steps of a settled supply
.options method=gear
.tran 20n 30u

.control
save v(ioutp) v(refp)
run
* half an LSB into 500 ohm is 0.977 mV
let band = 0.5 * 3.90625e-6 * 500
let error = abs(v(ioutp) - v(refp))
meas tran entered when error=0.000977 fall=last
meas tran final_error find error at=30u
if final_error > band
  echo "error: the output ends outside half an LSB of full scale"
end
let settle_us = entered * 1e6
print settle_us
let reference_ma = v(refp)[length(v(refp)) - 1] / 500 * 1000
print reference_ma
.endc

.end
