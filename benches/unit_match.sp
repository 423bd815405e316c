MITCAS unit array alone: each unit's current at a held switch node

vavdd avdd 0 {vdd}

* master replica and first-cascode bias, as in bias_gen, fed by Norton sources
imaster master 0 dc 31.25u
rmaster master 0 10meg
xmp1ma d1ma master avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.46 as=14.46 pd=58.84 ps=58.84
xmp2ma master fcas d1ma d1ma sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xmp1mb d1mb master avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=28.92 l=6.4 ad=14.46 as=14.46 pd=58.84 ps=58.84
xmp2mb master fcas d1mb d1mb sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
ifcas fcas 0 dc 15.625u
rfcas fcas 0 10meg
xmp1f first fcas avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10.5 l=6.4 ad=5.25 as=5.25 pd=22 ps=22
xmp2f fcas fcas first first sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81

xarray avdd 0 master fcas c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 unit_array

* each C node held at the MP3 source voltage of the stack plan (1.4 V); the sources read the currents
vc0 c0 0 1.4
vc1 c1 0 1.4
vc2 c2 0 1.4
vc3 c3 0 1.4
vc4 c4 0 1.4
vc5 c5 0 1.4
vc6 c6 0 1.4
vc7 c7 0 1.4
vc8 c8 0 1.4
vc9 c9 0 1.4
vc10 c10 0 1.4
vc11 c11 0 1.4
vc12 c12 0 1.4
vc13 c13 0 1.4
vc14 c14 0 1.4
vc15 c15 0 1.4
vc16 c16 0 1.4
vc17 c17 0 1.4
vc18 c18 0 1.4
vc19 c19 0 1.4

.control
op
rusage all
let units = vector(15)
let index = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let units[index] = i(vc{$unit})
  let index = index + 1
end
let mean = mean(units)
* LSB as the mean unit over 16, so the figure is a ratio that a bias error cannot move
let worst = vecmax(abs(units - mean)) / (mean / 16)
print worst
echo "unit_error_lsb = $&worst"
let master_lsb = (i(vc19) - mean) / (mean / 16)
echo "master_error_lsb = $&master_lsb"
let full_scale = mean * 15 + i(vc15) + i(vc16) + i(vc17) + i(vc18)
let full_scale_ua = full_scale * 1e6
echo "full_scale_ua = $&full_scale_ua"
.endc
.end
