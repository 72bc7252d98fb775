.subckt vco_pair tankp tankn vbn tail vdd vss

* pfet pair, dc cross-coupled
xmp1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=72 ad=51.84 as=51.84 pd=313.9 ps=313.9 $ 288 um puts the tank common mode 1.05 V below vdd at ss, -40 C, with gm/ID near 8 at tt; 4 um fingers contacted at both ends keep the gate near 1.5 ohm
xmp2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=72 ad=51.84 as=51.84 pd=313.9 ps=313.9

* nfet pair, gates coupled across
xmn1 tankp gaten1 tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=21.6 as=21.6 pd=131.5 ps=131.5 $ 20 uA/um gives gm/ID near 11 at 2.4 mA a side (tt)
xmn2 tankn gaten2 tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=21.6 as=21.6 pd=131.5 ps=131.5

* gate coupling
xcc1 gaten1 tankn sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.83 pF is five times the nfet gate capacitance
xcc2 gaten2 tankp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias from the replica
xrb1 gaten1 vbn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm is over 40 times the tank rp
xrb2 gaten2 vbn vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends vco_pair
