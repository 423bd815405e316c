.subckt sdo_driver DVDD VSS A Y

* predriver, an eighth of the output stage's gate width, so the logic's buf_2 sees under 10 fF
xmpp ab a dvdd dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpn ab a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage into the rated 5 pF: edges of about 3 ns at ss_cold, slow enough to keep the
* DVDD surge under 8 mA at ff_hot, since the unit drivers and VSB bias share DVDD; p w = 3.2 x n,
* which evens the edges at ss_cold, where the p device is weakest
xmop y ab dvdd dvdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmon y ab vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends sdo_driver
