.subckt unit_switch C ACAS GP GN GT OP ON OT weight=16

* second cascode, W 12 um per LSB at L 1 um: its low Vdsat keeps 100 mV of margin at ff_hot, 2.4 V against
* the active cascode's offset, which moves every MP3's Vds together
* n-well on its own source, so ACAS needs no body-effect allowance
xmp3 S ACAS C C sky130_fd_pr__pfet_g5v0d10v5 w={12*weight} l=1 ad={6*weight} as={6*weight} pd={24*weight+1} ps={24*weight+1}

* steering switches, W 2 um per LSB so every S sits at the same voltage
* n-well on S keeps every thin-oxide terminal within 1.8 V of the body
xswitchp OP GP S S sky130_fd_pr__pfet_01v8 w={2*weight} l=0.5 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
xswitchn ON GN S S sky130_fd_pr__pfet_01v8 w={2*weight} l=0.5 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
xswitcht OT GT S S sky130_fd_pr__pfet_01v8 w={2*weight} l=0.5 ad={0.58*weight} as={0.58*weight} pd={4*weight+0.58} ps={4*weight+0.58}
.ends
