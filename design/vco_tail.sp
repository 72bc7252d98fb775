.subckt vco_tail ibias tail vbn pd vdd vss

* power-down inverter
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.35 on every pfet that holds full vdd in power-down, because a short pfet leaks 44 nA/um at ff, 85 C
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, a static control line

* reference input switch
* a transmission gate, because the nfet alone is cut off by its source at ss, -40 C
xmsn iref pdb ibias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 kohm, 0.1 V drop at 100 uA
xmsp iref pd ibias vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ l=0.35 for leakage

* reference diode
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA/um at l=0.5, the current density of the whole mirror

* pre-mirror, 50 uA
* the tail mirror's large gate is charged by the 250 uA pre-mirror branch rather than by IBIAS, so it settles in about 15 ns at any tail ratio
xmcopy vbp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the reference diode
xmpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA/um, l=0.5 to match the outputs below
xmpgate tailgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five times the pfet diode, 250 uA
xmgate tailgate tailgate vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 5 uA/um like the tail

* tail mirror, 1:23.2 from the gate diode, 58 times IBIAS
xmtail tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=1160 l=0.5 nf=58 ad=168.2 as=174 pd=1176.82 ps=1217.4 $ 5 uA/um at l=0.5 holds vdsat near 0.2 V, so the mirror stays in saturation at a 0.3 V tail

* tail capacitor
* it holds the tail node through the cycle, so the nfet pair can't pull a tank trough below it and the voltage-limited swing at ff, -40 C stays within 1.98 V
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, 8 ohm at 2 f0

* vbn replica, 25 uA
xmpout vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet diode
xmrep vbn vbn rep vss sky130_fd_pr__nfet_01v8 w=1.36 l=0.15 ad=0.3944 as=0.3944 pd=3.3 ps=3.3 $ one pair device scaled to 25 uA at the same current density
xrrep rep repb vss sky130_fd_pr__res_high_po w=0.35 l=11 $ 11.6 kohm puts the tail near 0.29 V
xmrsw repb pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV drop at 25 uA

* power-down clamps
* vbn is parked at vdd, not vss, because the tank also rests at vdd in power-down
* and the gate coupling capacitors then need almost no charge at release
xmciref iref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds a node with no current
xmcgate tailgate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmcvbn vbn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off with less than vdd across it
xmcvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
.ends vco_tail
