.subckt vco_tail ibias tail vbn pd vdd vss

* power-down inverter
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.35 on every pfet that holds full vdd in power-down, because a short pfet leaks 44 nA/um at ff, 85 C
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, a static control line

* reference diode, switched at its source
* nothing sits in series with the pin, so the pin runs near 0.8 V and the source keeps its compliance at 1.62 V
xmref ibias ibias refsrc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA/um at l=0.5, the current density of the whole mirror
xmsref refsrc pdb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 10 mV at 100 uA, matched by the copy's switch

* copies' gate line
* The line is cut from the pin and held at vss in power-down, because the pin rests at vdd
* there and the copy would otherwise start far above its current at release. The switch is a
* low-threshold nfet, because standard devices near 0.8 V are cut off at ss, -40 C, 1.62 V.
* A transmission gate there left the line 0.2 V above the pin and the tail at twice its current.
xmline refgate pdb ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no dc current, so l=0.5 for leakage

* pre-mirror, 50 uA
* the tail mirror's large gate is charged by the 400 uA pre-mirror branch rather than by IBIAS, so it settles in about 15 ns at any tail ratio
xmcopy vbp refgate copysrc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the reference diode
xmscopy copysrc pdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the reference switch
xmpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 6 uA/um, l=0.5 to match the outputs below
xmpgate tailgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight times the pfet diode, 400 uA
xmgate tailgate tailgate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ four of the tail's 20 um fingers, drawn among them, so 400 uA keeps 5 uA/um

* tail mirror, 1:14.5 from the gate diode, 58 times IBIAS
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
xmcline refgate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds a node with no current
xmcgate tailgate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xmcvbn vbn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off with less than vdd across it
xmcvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
.ends vco_tail
