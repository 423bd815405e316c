MITCAS SDO driver: the logic's output buffer into the driver, the rated 5 pF load on the pin
.include ../cells/sdo_driver.spice

vdvdd dvdd 0 {dvdd}

* serial data as the logic sends it, one bit a clock, through the buffer that ends the logic's netlist
vsource source 0 pulse(0 {dvdd} 20n 0.2n 0.2n 50n 100n)
xbuffer source 0 0 dvdd dvdd a sky130_fd_sc_hd__buf_2
xdut dvdd 0 a sdo sdo_driver
csdo sdo 0 5p

.tran 10p 200n

.control
save v(a) v(sdo) v(dvdd) i(vdvdd)
run
rusage all

* delay from the driver's input to the pin's 10 % and 90 % points, for both edges
meas tran logic_v avg v(dvdd) from=0 to=15n
let half = logic_v / 2
let low = 0.1 * logic_v
let high = 0.9 * logic_v
meas tran input_rise when v(a)=$&half rise=1
meas tran output_rise when v(sdo)=$&high rise=1
meas tran input_fall when v(a)=$&half fall=1
meas tran output_fall when v(sdo)=$&low fall=1
let rise_delay_ns = (output_rise - input_rise) * 1e9
let fall_delay_ns = (output_fall - input_fall) * 1e9
let delay_ns = max(rise_delay_ns, fall_delay_ns)
print rise_delay_ns fall_delay_ns delay_ns

* edges, 10 % to 90 %
meas tran rise_start when v(sdo)=$&low rise=1
meas tran fall_start when v(sdo)=$&high fall=1
let rise_ns = (output_rise - rise_start) * 1e9
let fall_ns = (output_fall - fall_start) * 1e9
print rise_ns fall_ns

* peak DVDD current of an edge, for the supply's decoupling
let supply_ma = -i(vdvdd) * 1000
meas tran peak_ma max supply_ma
.endc

.end
