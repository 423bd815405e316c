.subckt mitcas_analog AVDD DVDD VSS IREF DCLK CCLK DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 IRST IOUTP IOUTN CMP ACAS ACASR AMP VINT VSB VSBS

* bias and active cascode
xbias AVDD DVDD VSS IREF master fcas iba ibv ibt vcm bias_gen
xacas AVDD VSS master fcas iba ACAS ACASR acas_amp
xvsb DVDD VSS ibv VSB VSBS vsb_bias

* sources and first cascodes
xarray AVDD VSS master fcas c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 unit_array

* drivers and switches, thermometer units 1 to 15
xdriver0 DVDD vsb VSS DCLK DATA0 TSEL0 gp0 gn0 gt0 unit_driver
xswitch0 c0 acas gp0 gn0 gt0 IOUTP IOUTN tsum unit_switch weight=16
xdriver1 DVDD vsb VSS DCLK DATA1 TSEL1 gp1 gn1 gt1 unit_driver
xswitch1 c1 acas gp1 gn1 gt1 IOUTP IOUTN tsum unit_switch weight=16
xdriver2 DVDD vsb VSS DCLK DATA2 TSEL2 gp2 gn2 gt2 unit_driver
xswitch2 c2 acas gp2 gn2 gt2 IOUTP IOUTN tsum unit_switch weight=16
xdriver3 DVDD vsb VSS DCLK DATA3 TSEL3 gp3 gn3 gt3 unit_driver
xswitch3 c3 acas gp3 gn3 gt3 IOUTP IOUTN tsum unit_switch weight=16
xdriver4 DVDD vsb VSS DCLK DATA4 TSEL4 gp4 gn4 gt4 unit_driver
xswitch4 c4 acas gp4 gn4 gt4 IOUTP IOUTN tsum unit_switch weight=16
xdriver5 DVDD vsb VSS DCLK DATA5 TSEL5 gp5 gn5 gt5 unit_driver
xswitch5 c5 acas gp5 gn5 gt5 IOUTP IOUTN tsum unit_switch weight=16
xdriver6 DVDD vsb VSS DCLK DATA6 TSEL6 gp6 gn6 gt6 unit_driver
xswitch6 c6 acas gp6 gn6 gt6 IOUTP IOUTN tsum unit_switch weight=16
xdriver7 DVDD vsb VSS DCLK DATA7 TSEL7 gp7 gn7 gt7 unit_driver
xswitch7 c7 acas gp7 gn7 gt7 IOUTP IOUTN tsum unit_switch weight=16
xdriver8 DVDD vsb VSS DCLK DATA8 TSEL8 gp8 gn8 gt8 unit_driver
xswitch8 c8 acas gp8 gn8 gt8 IOUTP IOUTN tsum unit_switch weight=16
xdriver9 DVDD vsb VSS DCLK DATA9 TSEL9 gp9 gn9 gt9 unit_driver
xswitch9 c9 acas gp9 gn9 gt9 IOUTP IOUTN tsum unit_switch weight=16
xdriver10 DVDD vsb VSS DCLK DATA10 TSEL10 gp10 gn10 gt10 unit_driver
xswitch10 c10 acas gp10 gn10 gt10 IOUTP IOUTN tsum unit_switch weight=16
xdriver11 DVDD vsb VSS DCLK DATA11 TSEL11 gp11 gn11 gt11 unit_driver
xswitch11 c11 acas gp11 gn11 gt11 IOUTP IOUTN tsum unit_switch weight=16
xdriver12 DVDD vsb VSS DCLK DATA12 TSEL12 gp12 gn12 gt12 unit_driver
xswitch12 c12 acas gp12 gn12 gt12 IOUTP IOUTN tsum unit_switch weight=16
xdriver13 DVDD vsb VSS DCLK DATA13 TSEL13 gp13 gn13 gt13 unit_driver
xswitch13 c13 acas gp13 gn13 gt13 IOUTP IOUTN tsum unit_switch weight=16
xdriver14 DVDD vsb VSS DCLK DATA14 TSEL14 gp14 gn14 gt14 unit_driver
xswitch14 c14 acas gp14 gn14 gt14 IOUTP IOUTN tsum unit_switch weight=16

* binary units 8, 4, 2 and 1 LSB; only the 1-LSB unit reaches the test sum
xdriver15 DVDD vsb VSS DCLK DATA15 VSS gp15 gn15 gt15 unit_driver
xswitch15 c15 acas gp15 gn15 gt15 IOUTP IOUTN IOUTN unit_switch weight=8
xdriver16 DVDD vsb VSS DCLK DATA16 VSS gp16 gn16 gt16 unit_driver
xswitch16 c16 acas gp16 gn16 gt16 IOUTP IOUTN IOUTN unit_switch weight=4
xdriver17 DVDD vsb VSS DCLK DATA17 VSS gp17 gn17 gt17 unit_driver
xswitch17 c17 acas gp17 gn17 gt17 IOUTP IOUTN IOUTN unit_switch weight=2
xdriver18 DVDD vsb VSS DCLK DATA18 TSEL15 gp18 gn18 gt18 unit_driver
xswitch18 c18 acas gp18 gn18 gt18 IOUTP IOUTN tsum unit_switch weight=1

* master unit, into the test mirror or to ground
xdriver19 DVDD vsb VSS DCLK DATA19 VSS gp19 gn19 gt19 unit_driver
xswitch19 c19 acas gp19 gn19 gt19 tmir VSS VSS unit_switch weight=16

* test path
xmirror VSS tmir tsum vcasn test_mirror
xintegrator DVDD VSS ibt vcm tsum IRST AMP VINT integrator
xcomparator DVDD VSS CCLK vint vcm CMP comparator

* wire estimates, from the floor plan's route lengths
cwacas acas VSS 60f
cwvsb vsb VSS 80f
cwmaster master VSS 60f
cwfcas fcas VSS 60f
cwtsum tsum VSS 80f

* unit routes, 200 um of met2 each from the channel's left end to the switch row;
* the drawn array's extraction ends at its ports
cwc0 c0 VSS 20f
cwc1 c1 VSS 20f
cwc2 c2 VSS 20f
cwc3 c3 VSS 20f
cwc4 c4 VSS 20f
cwc5 c5 VSS 20f
cwc6 c6 VSS 20f
cwc7 c7 VSS 20f
cwc8 c8 VSS 20f
cwc9 c9 VSS 20f
cwc10 c10 VSS 20f
cwc11 c11 VSS 20f
cwc12 c12 VSS 20f
cwc13 c13 VSS 20f
cwc14 c14 VSS 20f
cwc15 c15 VSS 20f
cwc16 c16 VSS 20f
cwc17 c17 VSS 20f
cwc18 c18 VSS 20f
cwc19 c19 VSS 20f

* gated clocks from the logic: 800 um of met1 to the 20 latches, 100 um to the comparator
cwdclk DCLK VSS 120f
cwcclk CCLK VSS 15f

* outputs, 1 mm of met3 from the array to each pad
cwioutp IOUTP VSS 150f
cwioutn IOUTN VSS 150f

.ends mitcas_analog

* break ports tied; the stability bench opens them
.subckt mitcas_core AVDD DVDD VSS IREF DCLK CCLK DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 IRST IOUTP IOUTN CMP
xanalog AVDD DVDD VSS IREF DCLK CCLK DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 IRST IOUTP IOUTN CMP acas acas vint vint vsb vsb mitcas_analog
.ends mitcas_core

.subckt mitcas AVDD DVDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 CLK TEST IOUTP IOUTN SDO
xcore AVDD DVDD VSS IREF dclk cclk DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 irst IOUTP IOUTN cmp mitcas_core
xlogic DVDD VSS CLK TEST D0 D1 D2 D3 D4 D5 D6 D7 cmp DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 irst sdo_logic dclk cclk mitcas_logic
xsdo DVDD VSS sdo_logic SDO sdo_driver
cwsdo sdo_logic VSS 20f
.ends mitcas

* the same top with the logic as an event-driven gate model, for records too long for its transistors
.subckt mitcas_event AVDD DVDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 CLK TEST IOUTP IOUTN SDO
xcore AVDD DVDD VSS IREF dclk cclk DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 irst IOUTP IOUTN cmp mitcas_core
xlogic DVDD VSS CLK TEST D0 D1 D2 D3 D4 D5 D6 D7 cmp DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DATA10 DATA11 DATA12 DATA13 DATA14 DATA15 DATA16 DATA17 DATA18 DATA19 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 irst sdo_logic dclk cclk mitcas_logic_event
xsdo DVDD VSS sdo_logic SDO sdo_driver
cwsdo sdo_logic VSS 20f
.ends mitcas_event
