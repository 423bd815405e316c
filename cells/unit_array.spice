.subckt unit_array AVDD VSS MASTER FCAS C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19
* VSS is the substrate, tied by the array's p-tap ring; no device of the array connects to it

* MP1 sub-device: W 28.92 um and L 6.4 um of 4 LSB, exactly as scripts/size_units.py prints them
* MP2: W 40 um for every 4 LSB at L 2 um, for Vdsat near 0.15 V; L for ro; one device a unit in an n-well
* of its own on its source d1, so its impact-ionization current never reaches C

* thermometer unit 1: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_0a d1_0 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_0b d1_0 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_0c d1_0 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_0d d1_0 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_0 C0 FCAS d1_0 d1_0 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 2: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_1a d1_1 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_1b d1_1 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_1c d1_1 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_1d d1_1 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_1 C1 FCAS d1_1 d1_1 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 3: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_2a d1_2 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_2b d1_2 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_2c d1_2 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_2d d1_2 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_2 C2 FCAS d1_2 d1_2 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 4: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_3a d1_3 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_3b d1_3 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_3c d1_3 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_3d d1_3 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_3 C3 FCAS d1_3 d1_3 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 5: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_4a d1_4 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_4b d1_4 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_4c d1_4 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_4d d1_4 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_4 C4 FCAS d1_4 d1_4 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 6: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_5a d1_5 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_5b d1_5 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_5c d1_5 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_5d d1_5 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_5 C5 FCAS d1_5 d1_5 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 7: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_6a d1_6 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_6b d1_6 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_6c d1_6 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_6d d1_6 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_6 C6 FCAS d1_6 d1_6 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 8: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_7a d1_7 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_7b d1_7 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_7c d1_7 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_7d d1_7 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_7 C7 FCAS d1_7 d1_7 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 9: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_8a d1_8 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_8b d1_8 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_8c d1_8 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_8d d1_8 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_8 C8 FCAS d1_8 d1_8 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 10: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_9a d1_9 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_9b d1_9 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_9c d1_9 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_9d d1_9 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_9 C9 FCAS d1_9 d1_9 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 11: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_10a d1_10 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_10b d1_10 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_10c d1_10 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_10d d1_10 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_10 C10 FCAS d1_10 d1_10 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 12: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_11a d1_11 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_11b d1_11 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_11c d1_11 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_11d d1_11 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_11 C11 FCAS d1_11 d1_11 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 13: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_12a d1_12 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_12b d1_12 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_12c d1_12 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_12d d1_12 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_12 C12 FCAS d1_12 d1_12 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 14: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_13a d1_13 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_13b d1_13 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_13c d1_13 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_13d d1_13 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_13 C13 FCAS d1_13 d1_13 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* thermometer unit 15: four MP1 sub-devices, two point-symmetric pairs; MP2 four fingers of W 40 um
xmp1_14a d1_14 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_14b d1_14 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_14c d1_14 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_14d d1_14 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_14 C14 FCAS d1_14 d1_14 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

* binary 8 LSB: two MP1 sub-devices of 4 LSB; MP2 two fingers of W 40 um
xmp1_15a d1_15 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_15b d1_15 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_15 C15 FCAS d1_15 d1_15 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=40.000 as=80.000 pd=82.00 ps=164.00

* binary 4 LSB: two half-width MP1 sub-devices, a point-symmetric pair; MP2 one finger of W 40 um
xmp1_16a d1_16 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=14.46 l=6.4 ad=7.230 as=7.230 pd=29.92 ps=29.92
xmp1_16b d1_16 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=14.46 l=6.4 ad=7.230 as=7.230 pd=29.92 ps=29.92
xmp2_16 C16 FCAS d1_16 d1_16 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=40.000 as=40.000 pd=82.00 ps=82.00

* binary 2 LSB: one half-width MP1 sub-device; MP2 W 20 um, the same current density
xmp1_17a d1_17 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=14.46 l=6.4 ad=7.230 as=7.230 pd=29.92 ps=29.92
xmp2_17 C17 FCAS d1_17 d1_17 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=20.000 as=20.000 pd=42.00 ps=42.00

* binary 1 LSB: one quarter-width MP1 sub-device; MP2 W 10 um, the same current density
xmp1_18a d1_18 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=7.23 l=6.4 ad=3.615 as=3.615 pd=15.46 ps=15.46
xmp2_18 C18 FCAS d1_18 d1_18 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=10.000 as=10.000 pd=22.00 ps=22.00

* master unit, 16 LSB, drawn as a thermometer unit
xmp1_19a d1_19 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_19b d1_19 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_19c d1_19 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp1_19d d1_19 MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_19 C19 FCAS d1_19 d1_19 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=2 ad=80.000 as=120.000 pd=164.00 ps=246.00

.ends
