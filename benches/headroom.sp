MITCAS unit stack headroom at codes 0 and 255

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

* gate drive: code low steers every unit to IOUTN, code high to IOUTP
vcode code 0 dc 0
rcode code codein 1k
vhigh high 0 {dvdd}
xinvp codein 0 0 dvdd dvdd gp sky130_fd_sc_hd__inv_2
xbufn codein 0 0 dvdd dvdd gn sky130_fd_sc_hd__buf_2
xbuft high 0 0 dvdd dvdd goff sky130_fd_sc_hd__buf_2
xbufm 0 0 0 dvdd dvdd gon sky130_fd_sc_hd__buf_2

* switches, test outputs on IOUTN
xsw0 c0 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw1 c1 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw2 c2 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw3 c3 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw4 c4 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw5 c5 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw6 c6 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw7 c7 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw8 c8 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw9 c9 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw10 c10 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw11 c11 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw12 c12 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw13 c13 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw14 c14 acas gp gn goff ioutp ioutn ioutn unit_switch weight=16
xsw15 c15 acas gp gn goff ioutp ioutn ioutn unit_switch weight=8
xsw16 c16 acas gp gn goff ioutp ioutn ioutn unit_switch weight=4
xsw17 c17 acas gp gn goff ioutp ioutn ioutn unit_switch weight=2
xsw18 c18 acas gp gn goff ioutp ioutn ioutn unit_switch weight=1

* master, always on into a resistor standing for the test mirror input
xsw19 c19 acas gon goff goff tmir 0 0 unit_switch weight=16
rtmir tmir 0 8k

* outputs
rloadp ioutp 0 500
cloadp ioutp 0 4p
rloadn ioutn 0 500
cloadn ioutn 0 4p

* reference devices: each copies one stack device's terminal voltages to read its Vdsat
.subckt stack_probe avdd master fcas da db dc dd c acas s gp gn op on weight=16 scale=1
esupply supply 0 avdd 0 1
emaster gmaster 0 master 0 1
efcas gfcas 0 fcas 0 1
ea drain_a 0 da 0 1
eb drain_b 0 db 0 1
ec drain_c 0 dc 0 1
ed drain_d 0 dd 0 1
ecascode cascode 0 c 0 1
eacas gacas 0 acas 0 1
eswitch switch 0 s 0 1
egp gatep 0 gp 0 1
egn gaten 0 gn 0 1
eop outp 0 op 0 1
eon outn 0 on 0 1
xmp1a drain_a gmaster supply supply sky130_fd_pr__pfet_g5v0d10v5 w={28.92*scale} l=6.4 ad={14.46*scale} as={14.46*scale} pd={57.84*scale+1} ps={57.84*scale+1}
xmp1b drain_b gmaster supply supply sky130_fd_pr__pfet_g5v0d10v5 w={28.92*scale} l=6.4 ad={14.46*scale} as={14.46*scale} pd={57.84*scale+1} ps={57.84*scale+1}
xmp1c drain_c gmaster supply supply sky130_fd_pr__pfet_g5v0d10v5 w={28.92*scale} l=6.4 ad={14.46*scale} as={14.46*scale} pd={57.84*scale+1} ps={57.84*scale+1}
xmp1d drain_d gmaster supply supply sky130_fd_pr__pfet_g5v0d10v5 w={28.92*scale} l=6.4 ad={14.46*scale} as={14.46*scale} pd={57.84*scale+1} ps={57.84*scale+1}
xmp2a cascode gfcas drain_a drain_a sky130_fd_pr__pfet_g5v0d10v5 w={40*scale} l=2 ad={20*scale} as={20*scale} pd={80*scale+1} ps={80*scale+1}
xmp2b cascode gfcas drain_b drain_b sky130_fd_pr__pfet_g5v0d10v5 w={40*scale} l=2 ad={20*scale} as={20*scale} pd={80*scale+1} ps={80*scale+1}
xmp2c cascode gfcas drain_c drain_c sky130_fd_pr__pfet_g5v0d10v5 w={40*scale} l=2 ad={20*scale} as={20*scale} pd={80*scale+1} ps={80*scale+1}
xmp2d cascode gfcas drain_d drain_d sky130_fd_pr__pfet_g5v0d10v5 w={40*scale} l=2 ad={20*scale} as={20*scale} pd={80*scale+1} ps={80*scale+1}
xmp3 switch gacas cascode cascode sky130_fd_pr__pfet_g5v0d10v5 w={12*weight} l=1 ad={6*weight} as={6*weight} pd={24*weight+1} ps={24*weight+1}
xswitchp outp gatep switch switch sky130_fd_pr__pfet_01v8 w={2*weight} l=0.5 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
xswitchn outn gaten switch switch sky130_fd_pr__pfet_01v8 w={2*weight} l=0.5 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
.ends

* every sub-device copy of a unit sits on its joined d1
xprobe0 avdd master fcas xarray.d1_0 xarray.d1_0 xarray.d1_0 xarray.d1_0 c0 acas xsw0.s gp gn ioutp ioutn stack_probe
xprobe1 avdd master fcas xarray.d1_1 xarray.d1_1 xarray.d1_1 xarray.d1_1 c1 acas xsw1.s gp gn ioutp ioutn stack_probe
xprobe2 avdd master fcas xarray.d1_2 xarray.d1_2 xarray.d1_2 xarray.d1_2 c2 acas xsw2.s gp gn ioutp ioutn stack_probe
xprobe3 avdd master fcas xarray.d1_3 xarray.d1_3 xarray.d1_3 xarray.d1_3 c3 acas xsw3.s gp gn ioutp ioutn stack_probe
xprobe4 avdd master fcas xarray.d1_4 xarray.d1_4 xarray.d1_4 xarray.d1_4 c4 acas xsw4.s gp gn ioutp ioutn stack_probe
xprobe5 avdd master fcas xarray.d1_5 xarray.d1_5 xarray.d1_5 xarray.d1_5 c5 acas xsw5.s gp gn ioutp ioutn stack_probe
xprobe6 avdd master fcas xarray.d1_6 xarray.d1_6 xarray.d1_6 xarray.d1_6 c6 acas xsw6.s gp gn ioutp ioutn stack_probe
xprobe7 avdd master fcas xarray.d1_7 xarray.d1_7 xarray.d1_7 xarray.d1_7 c7 acas xsw7.s gp gn ioutp ioutn stack_probe
xprobe8 avdd master fcas xarray.d1_8 xarray.d1_8 xarray.d1_8 xarray.d1_8 c8 acas xsw8.s gp gn ioutp ioutn stack_probe
xprobe9 avdd master fcas xarray.d1_9 xarray.d1_9 xarray.d1_9 xarray.d1_9 c9 acas xsw9.s gp gn ioutp ioutn stack_probe
xprobe10 avdd master fcas xarray.d1_10 xarray.d1_10 xarray.d1_10 xarray.d1_10 c10 acas xsw10.s gp gn ioutp ioutn stack_probe
xprobe11 avdd master fcas xarray.d1_11 xarray.d1_11 xarray.d1_11 xarray.d1_11 c11 acas xsw11.s gp gn ioutp ioutn stack_probe
xprobe12 avdd master fcas xarray.d1_12 xarray.d1_12 xarray.d1_12 xarray.d1_12 c12 acas xsw12.s gp gn ioutp ioutn stack_probe
xprobe13 avdd master fcas xarray.d1_13 xarray.d1_13 xarray.d1_13 xarray.d1_13 c13 acas xsw13.s gp gn ioutp ioutn stack_probe
xprobe14 avdd master fcas xarray.d1_14 xarray.d1_14 xarray.d1_14 xarray.d1_14 c14 acas xsw14.s gp gn ioutp ioutn stack_probe
xprobe15 avdd master fcas xarray.d1_15 xarray.d1_15 xarray.d1_15 xarray.d1_15 c15 acas xsw15.s gp gn ioutp ioutn stack_probe weight=8
xprobe16 avdd master fcas xarray.d1_16 xarray.d1_16 xarray.d1_16 xarray.d1_16 c16 acas xsw16.s gp gn ioutp ioutn stack_probe weight=4
xprobe17 avdd master fcas xarray.d1_17 xarray.d1_17 xarray.d1_17 xarray.d1_17 c17 acas xsw17.s gp gn ioutp ioutn stack_probe weight=2 scale=0.5
xprobe18 avdd master fcas xarray.d1_18 xarray.d1_18 xarray.d1_18 xarray.d1_18 c18 acas xsw18.s gp gn ioutp ioutn stack_probe weight=1 scale=0.25
xprobe19 avdd master fcas xarray.d1_19 xarray.d1_19 xarray.d1_19 xarray.d1_19 c19 acas xsw19.s gon goff tmir 0 stack_probe

.control
set units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 )
op
let dvdd_now = v(dvdd)
set dvdd_level = "$&dvdd_now"

* the row is judged at 2.4 V; 3.6 V is printed to show MP3 just in saturation
foreach supply 2.4 3.6
  alter vavdd dc = $supply
  set tag = avdd2v4
  if $supply > 3
    set tag = avdd3v6
  end

  foreach code 0 255
    if $code = 255
      alter vcode dc = $dvdd_level
    else
      alter vcode dc = 0
    end
    op
    let least_mp1 = 10
    let least_mp2 = 10
    let least_mp3 = 10
    let least_switch = 10
    let least_s = 10
    let most_s = -10

    foreach unit $units
      foreach quadrant a b c d
        let vdsat = @m.xprobe{$unit}.xmp1{$quadrant}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        let margin = v(xprobe{$unit}.supply) - v(xprobe{$unit}.drain_{$quadrant}) - vdsat
        if margin < least_mp1
          let least_mp1 = margin
        end
        let vdsat = @m.xprobe{$unit}.xmp2{$quadrant}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        let margin = v(xprobe{$unit}.drain_{$quadrant}) - v(xprobe{$unit}.cascode) - vdsat
        if margin < least_mp2
          let least_mp2 = margin
        end
      end
      let vdsat = @m.xprobe{$unit}.xmp3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      let margin = v(xprobe{$unit}.cascode) - v(xprobe{$unit}.switch) - vdsat
      if margin < least_mp3
        let least_mp3 = margin
      end

      * the on switch is the one whose gate is low
      let gate_p = v(xprobe{$unit}.gatep)
      let gate_n = v(xprobe{$unit}.gaten)
      let switch_node = v(xprobe{$unit}.switch)
      let vdsat_p = @m.xprobe{$unit}.xswitchp.msky130_fd_pr__pfet_01v8[vdsat]
      let vdsat_n = @m.xprobe{$unit}.xswitchn.msky130_fd_pr__pfet_01v8[vdsat]
      let margin_p = switch_node - v(xprobe{$unit}.outp) - vdsat_p
      let margin_n = switch_node - v(xprobe{$unit}.outn) - vdsat_n
      let margin = margin_n
      if gate_p < gate_n
        let margin = margin_p
      end
      if margin < least_switch
        let least_switch = margin
      end
      if switch_node < least_s
        let least_s = switch_node
      end
      if switch_node > most_s
        let most_s = switch_node
      end
    end

    let mp1_mv = least_mp1 * 1000
    let mp2_mv = least_mp2 * 1000
    let mp3_mv = least_mp3 * 1000
    let switch_mv = least_switch * 1000
    let fcas_v = v(fcas)
    let mp1_drain_v = v(xarray.d1_0)
    let mp3_source_v = v(c0)
    let acas_v = v(acas)
    let ioutp_ua = v(ioutp) / 500 * 1e6
    echo "fcas_v_code{$code}_{$tag} = $&fcas_v"
    echo "mp1_drain_v_code{$code}_{$tag} = $&mp1_drain_v"
    echo "mp3_source_v_code{$code}_{$tag} = $&mp3_source_v"
    echo "acas_v_code{$code}_{$tag} = $&acas_v"
    echo "s_min_v_code{$code}_{$tag} = $&least_s"
    echo "s_max_v_code{$code}_{$tag} = $&most_s"
    echo "mp1_margin_mv_code{$code}_{$tag} = $&mp1_mv"
    echo "mp2_margin_mv_code{$code}_{$tag} = $&mp2_mv"
    echo "mp3_margin_mv_code{$code}_{$tag} = $&mp3_mv"
    echo "switch_margin_mv_code{$code}_{$tag} = $&switch_mv"
    echo "ioutp_ua_code{$code}_{$tag} = $&ioutp_ua"
    let least = least_mp1
    foreach kind least_mp2 least_mp3 least_switch
      if $kind < least
        let least = $kind
      end
    end

    * vectors stay with their plot, so carry the result in a variable
    set least_code{$code}_{$tag} = "$&least"
  end
end

let least = $least_code0_avdd2v4
let least_full = $least_code255_avdd2v4
if least_full < least
  let least = least_full
end
let margin_mv = least * 1000
echo "margin_mv = $&margin_mv"
.endc
.end
