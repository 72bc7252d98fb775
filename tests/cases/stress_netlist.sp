tiny macro for the stress measurement: a top instance, a nested cell, kit devices and a control block
.subckt stage in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a continuation and a comment
xp out in mid vdd sky130_fd_pr__pfet_01v8_lvt w={2*wn} l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr mid vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends stage

.subckt macro a y vdd vss
xc a y sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xfirst a n1 vdd vss stage
xsecond n1 y vdd vss stage
.ends macro

vdd vdd 0 1.8
xdut in out vdd 0 macro
xload out 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
xignored a b c d sky130_fd_pr__nfet_01v8
.endc
.end
