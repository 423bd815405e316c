.subckt unit_array AVDD MASTER FCAS C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19
* MP1 sub-device W and L exactly as scripts/size_units.py prints them (4 LSB each)
* MP2 W 40 um, L 2 um for Vdsat near 0.15 V at 15.6 uA; L for ro
* each MP2 in its own n-well on its source, so its impact-ionization current never reaches C

* thermometer unit 1, four quadrants
xmp1_0a d1_0a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_0a C0 FCAS d1_0a d1_0a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_0b d1_0b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_0b C0 FCAS d1_0b d1_0b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_0c d1_0c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_0c C0 FCAS d1_0c d1_0c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_0d d1_0d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_0d C0 FCAS d1_0d d1_0d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 2, four quadrants
xmp1_1a d1_1a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_1a C1 FCAS d1_1a d1_1a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_1b d1_1b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_1b C1 FCAS d1_1b d1_1b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_1c d1_1c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_1c C1 FCAS d1_1c d1_1c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_1d d1_1d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_1d C1 FCAS d1_1d d1_1d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 3, four quadrants
xmp1_2a d1_2a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_2a C2 FCAS d1_2a d1_2a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_2b d1_2b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_2b C2 FCAS d1_2b d1_2b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_2c d1_2c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_2c C2 FCAS d1_2c d1_2c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_2d d1_2d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_2d C2 FCAS d1_2d d1_2d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 4, four quadrants
xmp1_3a d1_3a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_3a C3 FCAS d1_3a d1_3a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_3b d1_3b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_3b C3 FCAS d1_3b d1_3b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_3c d1_3c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_3c C3 FCAS d1_3c d1_3c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_3d d1_3d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_3d C3 FCAS d1_3d d1_3d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 5, four quadrants
xmp1_4a d1_4a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_4a C4 FCAS d1_4a d1_4a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_4b d1_4b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_4b C4 FCAS d1_4b d1_4b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_4c d1_4c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_4c C4 FCAS d1_4c d1_4c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_4d d1_4d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_4d C4 FCAS d1_4d d1_4d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 6, four quadrants
xmp1_5a d1_5a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_5a C5 FCAS d1_5a d1_5a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_5b d1_5b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_5b C5 FCAS d1_5b d1_5b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_5c d1_5c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_5c C5 FCAS d1_5c d1_5c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_5d d1_5d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_5d C5 FCAS d1_5d d1_5d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 7, four quadrants
xmp1_6a d1_6a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_6a C6 FCAS d1_6a d1_6a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_6b d1_6b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_6b C6 FCAS d1_6b d1_6b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_6c d1_6c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_6c C6 FCAS d1_6c d1_6c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_6d d1_6d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_6d C6 FCAS d1_6d d1_6d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 8, four quadrants
xmp1_7a d1_7a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_7a C7 FCAS d1_7a d1_7a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_7b d1_7b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_7b C7 FCAS d1_7b d1_7b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_7c d1_7c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_7c C7 FCAS d1_7c d1_7c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_7d d1_7d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_7d C7 FCAS d1_7d d1_7d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 9, four quadrants
xmp1_8a d1_8a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_8a C8 FCAS d1_8a d1_8a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_8b d1_8b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_8b C8 FCAS d1_8b d1_8b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_8c d1_8c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_8c C8 FCAS d1_8c d1_8c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_8d d1_8d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_8d C8 FCAS d1_8d d1_8d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 10, four quadrants
xmp1_9a d1_9a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_9a C9 FCAS d1_9a d1_9a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_9b d1_9b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_9b C9 FCAS d1_9b d1_9b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_9c d1_9c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_9c C9 FCAS d1_9c d1_9c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_9d d1_9d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_9d C9 FCAS d1_9d d1_9d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 11, four quadrants
xmp1_10a d1_10a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_10a C10 FCAS d1_10a d1_10a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_10b d1_10b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_10b C10 FCAS d1_10b d1_10b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_10c d1_10c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_10c C10 FCAS d1_10c d1_10c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_10d d1_10d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_10d C10 FCAS d1_10d d1_10d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 12, four quadrants
xmp1_11a d1_11a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_11a C11 FCAS d1_11a d1_11a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_11b d1_11b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_11b C11 FCAS d1_11b d1_11b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_11c d1_11c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_11c C11 FCAS d1_11c d1_11c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_11d d1_11d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_11d C11 FCAS d1_11d d1_11d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 13, four quadrants
xmp1_12a d1_12a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_12a C12 FCAS d1_12a d1_12a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_12b d1_12b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_12b C12 FCAS d1_12b d1_12b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_12c d1_12c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_12c C12 FCAS d1_12c d1_12c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_12d d1_12d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_12d C12 FCAS d1_12d d1_12d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 14, four quadrants
xmp1_13a d1_13a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_13a C13 FCAS d1_13a d1_13a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_13b d1_13b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_13b C13 FCAS d1_13b d1_13b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_13c d1_13c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_13c C13 FCAS d1_13c d1_13c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_13d d1_13d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_13d C13 FCAS d1_13d d1_13d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* thermometer unit 15, four quadrants
xmp1_14a d1_14a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_14a C14 FCAS d1_14a d1_14a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_14b d1_14b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_14b C14 FCAS d1_14b d1_14b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_14c d1_14c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_14c C14 FCAS d1_14c d1_14c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_14d d1_14d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_14d C14 FCAS d1_14d d1_14d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* binary 8 LSB
xmp1_15a d1_15a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_15a C15 FCAS d1_15a d1_15a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_15b d1_15b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_15b C15 FCAS d1_15b d1_15b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* binary 4 LSB
xmp1_16a d1_16a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_16a C16 FCAS d1_16a d1_16a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

* binary 2 LSB, half-width sub-device
xmp1_17a d1_17a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=14.46 l=6.4 ad=7.230 as=7.230 pd=29.92 ps=29.92
xmp2_17a C17 FCAS d1_17a d1_17a sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10.000 as=10.000 pd=41.00 ps=41.00

* binary 1 LSB, quarter-width sub-device
xmp1_18a d1_18a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=7.23 l=6.4 ad=3.615 as=3.615 pd=15.46 ps=15.46
xmp2_18a C18 FCAS d1_18a d1_18a sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5.000 as=5.000 pd=21.00 ps=21.00

* master unit, 16 LSB
xmp1_19a d1_19a MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_19a C19 FCAS d1_19a d1_19a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_19b d1_19b MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_19b C19 FCAS d1_19b d1_19b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_19c d1_19c MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_19c C19 FCAS d1_19c d1_19c sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00
xmp1_19d d1_19d MASTER AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.460 as=14.460 pd=58.84 ps=58.84
xmp2_19d C19 FCAS d1_19d d1_19d sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20.000 as=20.000 pd=81.00 ps=81.00

.ends
