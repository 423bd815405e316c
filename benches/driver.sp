MITCAS switch driver: the VSB inverters as the level shift from DVDD to the switch gates

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdrive drive 0 {dvdd}

* reference current, Norton source
iref 0 iref dc 31.25u
rref iref 0 10meg
cref iref 0 50p

xbias avdd dvdd 0 iref master fcas iba ibv ibt vcm bias_gen
xarray avdd 0 master fcas c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 unit_array
xacas avdd 0 master fcas iba acas acas acas_amp
xvsb dvdd 0 ibv vsb vsb vsb_bias

* receiving diode of the integrator bias
xmibt ibt ibt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit 1 toggles every clock through its own driver; its VSB current is sensed
vclock clocksource 0 pulse(0 {dvdd} 50n 1n 1n 24n 50n)
vdata datasource 0 pulse(0 {dvdd} 50n 1n 1n 49n 100n)
xbufferclock clocksource 0 0 drive drive clk sky130_fd_sc_hd__buf_4
xbufferdata datasource 0 0 drive drive next sky130_fd_sc_hd__buf_2
vsense vsb vsbdriver 0
xdriver dvdd vsbdriver 0 dclk data 0 gp gn gt unit_driver
xsw0 c0 acas gp gn gt ioutp ioutn ioutn unit_switch weight=16

* DCLK through the logic's clock gate, enabled, into the route's 120 fF and the other 19 drivers' clocks
xgate clk drive 0 0 drive drive dclk sky130_fd_sc_hd__dlclkp_4
cwdclk dclk 0 120f
xload1 dvdd vsb 0 dclk 0 0 gpload1 gnload1 gtload1 unit_driver
xload2 dvdd vsb 0 dclk 0 0 gpload2 gnload2 gtload2 unit_driver
xload3 dvdd vsb 0 dclk 0 0 gpload3 gnload3 gtload3 unit_driver
xload4 dvdd vsb 0 dclk 0 0 gpload4 gnload4 gtload4 unit_driver
xload5 dvdd vsb 0 dclk 0 0 gpload5 gnload5 gtload5 unit_driver
xload6 dvdd vsb 0 dclk 0 0 gpload6 gnload6 gtload6 unit_driver
xload7 dvdd vsb 0 dclk 0 0 gpload7 gnload7 gtload7 unit_driver
xload8 dvdd vsb 0 dclk 0 0 gpload8 gnload8 gtload8 unit_driver
xload9 dvdd vsb 0 dclk 0 0 gpload9 gnload9 gtload9 unit_driver
xload10 dvdd vsb 0 dclk 0 0 gpload10 gnload10 gtload10 unit_driver
xload11 dvdd vsb 0 dclk 0 0 gpload11 gnload11 gtload11 unit_driver
xload12 dvdd vsb 0 dclk 0 0 gpload12 gnload12 gtload12 unit_driver
xload13 dvdd vsb 0 dclk 0 0 gpload13 gnload13 gtload13 unit_driver
xload14 dvdd vsb 0 dclk 0 0 gpload14 gnload14 gtload14 unit_driver
xload15 dvdd vsb 0 dclk 0 0 gpload15 gnload15 gtload15 unit_driver
xload16 dvdd vsb 0 dclk 0 0 gpload16 gnload16 gtload16 unit_driver
xload17 dvdd vsb 0 dclk 0 0 gpload17 gnload17 gtload17 unit_driver
xload18 dvdd vsb 0 dclk 0 0 gpload18 gnload18 gtload18 unit_driver
xload19 dvdd vsb 0 dclk 0 0 gpload19 gnload19 gtload19 unit_driver

* the word launched on the falling edge as the synthesised logic launches it, from the same buffered clock;
* the inverter drives one flop and the flop one driver, the fastest launch, where the netlist hangs 38 flops
* on the inverter and a port's route on each flop
xlaunchclock clk 0 0 drive drive clkn sky130_fd_sc_hd__clkinv_1
xlaunch clkn next 0 0 drive drive data sky130_fd_sc_hd__dfxtp_1

* the other units held on IOUTN
vhigh high 0 {dvdd}
xbufon 0 0 0 dvdd dvdd gon sky130_fd_sc_hd__buf_2
xbufoff high 0 0 dvdd dvdd goff sky130_fd_sc_hd__buf_2
xsw1 c1 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw2 c2 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw3 c3 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw4 c4 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw5 c5 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw6 c6 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw7 c7 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw8 c8 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw9 c9 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw10 c10 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw11 c11 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw12 c12 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw13 c13 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw14 c14 acas goff gon goff ioutp ioutn ioutn unit_switch weight=16
xsw15 c15 acas goff gon goff ioutp ioutn ioutn unit_switch weight=8
xsw16 c16 acas goff gon goff ioutp ioutn ioutn unit_switch weight=4
xsw17 c17 acas goff gon goff ioutp ioutn ioutn unit_switch weight=2
xsw18 c18 acas goff gon goff ioutp ioutn ioutn unit_switch weight=1
xsw19 c19 acas gon goff goff tmir 0 0 unit_switch weight=16
rtmir tmir 0 8k

* outputs, 500 ohm || 4 pF each
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p

* tighten the truncation error to trtol 1: at the default the kit cells' edges fell between steps, and at ff_hot
* the launch flop missed its capture; fixed steps of 10 to 20 ps read the hold margin within 16 ps of it
.options trtol=1
.tran 10p 450n 0 1n

.control
save v(vsb) v(dvdd) v(clk) v(dclk) v(data) v(gp) v(gn) v(xsw0.s) i(vsense) v(xdriver.clkb) v(xdriver.dheld)
run
rusage all

* levels: the off p device of a VSB inverter sees DVDD - VSB of reverse gate drive
meas tran vsb_v avg v(vsb) from=20n to=45n
meas tran logic_v avg v(dvdd) from=20n to=45n
let off_margin_mv = (logic_v - vsb_v) * 1000
let half = logic_v / 2
print off_margin_mv

* edges of the one unit, switched to IOUTP by the clock edge at 200 ns and back by the one at 250 ns
let low = 0.1 * vsb_v
let high = 0.9 * vsb_v
meas tran clock_on when v(dclk)=$&half rise=1 td=195n
meas tran clock_off when v(dclk)=$&half rise=1 td=245n
meas tran gp_on when v(gp)=$&low fall=1 td=195n
meas tran gn_off when v(gn)=$&high rise=1 td=195n
meas tran gn_on when v(gn)=$&low fall=1 td=245n
meas tran gp_off when v(gp)=$&high rise=1 td=245n
let gp_fall_ns = (gp_on - clock_on) * 1e9
let gn_rise_ns = (gn_off - clock_on) * 1e9
let gn_fall_ns = (gn_on - clock_off) * 1e9
let gp_rise_ns = (gp_off - clock_off) * 1e9
print gp_fall_ns gn_rise_ns gn_fall_ns gp_rise_ns

* the slowest edge: the p device of a VSB inverter pulls up with only VSB of gate drive
meas tran gn_start when v(gn)=$&low rise=1 td=195n
let gn_transition_ns = (gn_off - gn_start) * 1e9
print gn_transition_ns

* hold: the word launched with the falling edge at 225 ns reaches the latch after its clock inverse has closed it;
* at the driver's pins the word lags DCLK's falling edge by the launch race, so the hold-back alone allows the
* word to lead that edge by the margin less the lag
meas tran latch_closed when v(xdriver.clkb)=$&half rise=1 td=220n
meas tran word_arrives when v(xdriver.dheld)=$&half fall=1 td=220n
meas tran clock_falls when v(dclk)=$&half fall=1 td=220n
meas tran word_leaves when v(data)=$&half fall=1 td=220n
let hold_margin_ps = (word_arrives - latch_closed) * 1e12
let word_lag_ps = (word_leaves - clock_falls) * 1e12
let pin_hold_ps = hold_margin_ps - word_lag_ps
let hold_delay_ps = (word_arrives - word_leaves) * 1e12
print hold_margin_ps word_lag_ps pin_hold_ps hold_delay_ps

* crossing of the two gates, as a share of VSB
meas tran cross_first when v(gp)=v(gn) td=199n cross=1
meas tran cross_second when v(gp)=v(gn) td=249n cross=1
meas tran cross_first_level find v(gp) at=cross_first
meas tran cross_second_level find v(gp) at=cross_second
let cross_share = max(cross_first_level, cross_second_level) / vsb_v
print cross_share

* switch-node excursions through the edges, against its level before them: S dips while both switches
* conduct, and rises with the rising gate's feedthrough and while neither conducts
meas tran s_before avg v(xsw0.s) from=180n to=199n
meas tran s_low min v(xsw0.s) from=199n to=300n
meas tran s_high max v(xsw0.s) from=199n to=300n
let s_dip_mv = (s_before - s_low) * 1000
let s_rise_mv = (s_high - s_before) * 1000
print s_dip_mv s_rise_mv

* VSB current of one driver: charge per clock and peak, against the gate charge it must supply
let vsb_current = i(vsense)
meas tran vsb_peak max vsb_current from=195n to=300n
meas tran vsb_charge integ vsb_current from=195n to=295n
meas tran vsb_idle avg vsb_current from=20n to=45n
let vsb_peak_ua = vsb_peak * 1e6
let vsb_charge_fc = vsb_charge * 1e15
let vsb_idle_na = vsb_idle * 1e9
print vsb_peak_ua vsb_charge_fc vsb_idle_na
.endc

.end
