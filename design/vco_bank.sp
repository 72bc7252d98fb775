.subckt vco_bank_slice tankp tankn sel bias vss

* coupling capacitors
xcp xp tankp sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ a 21 fF differential step at tt and 0.69% at ss, -40 C, inside the 0.7% step limit
xcn xn tankn sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0

* switch
xsw xp sel xn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two 5 um fingers keep the on slice Q above 20 at ss, 85 C

* switch node bias
xrp xp bias vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm keeps the 62 resistors below 2% of the tank loss
xrn xn bias vss sky130_fd_pr__res_high_po w=0.35 l=105
.ends vco_bank_slice

.subckt vco_bank tankp tankn code0 code1 code2 code3 code4 pd vdd vss

* power-down inverter
* the bank's logic runs from the rail, with its pfets in a well on the rail, so no logic node is
* held at vdd while the tank ripples
xmpdp pdb pd rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.35 for leakage with vdd across it in power-down; w=4 lifts pdb within 4 ns at ss, -40 C
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pdb against a fast pd edge

* switch node bias ladder
* 14 equal units, so the taps hold their ratio at every corner: rail at 13/14 of vdd for the code drivers,
* vmid at 6/14 for off nodes, vlow at 1/14 for on nodes
* the ladder is cut at the bottom in power-down and floats to vdd with the tank
xrtop1 vdd rail vss sky130_fd_pr__res_high_po w=2.85 l=3 $ about 490 ohm a unit, 260 uA at 1.8 V, so the rail is back within 1% 20 ns after it charges the gate lines at release
xrtop2 rail top2 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrtop4 top3 top4 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrtop5 top4 top5 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrtop6 top5 top6 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrtop7 top6 top7 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrtop8 top7 vmid vss sky130_fd_pr__res_high_po w=2.85 l=3
xrmid1 vmid mid1 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrmid2 mid1 mid2 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrmid3 mid2 mid3 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrmid4 mid3 mid4 vss sky130_fd_pr__res_high_po w=2.85 l=3
xrmid5 mid4 vlow vss sky130_fd_pr__res_high_po w=2.85 l=3
xrlow vlow bottom vss sky130_fd_pr__res_high_po w=2.85 l=3
xmbot bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 50 ohm, a tenth of a unit
xcpdb pdb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, so a fast pd edge lifts pdb by under 10 mV through the inverter's gate-drain capacitance

* code driver rail
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.9 pF on the 450 ohm tap, 1.3 ns

* bit 0 input
xmcp0 codeb0 code0 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the code pin meets only a pfet on the rail, so a pin at vdd never faces vss across a gate
xrcl0 codeb0 bottom vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm to the ladder bottom, 20 mV or more above vss, so codeb never sits at vss under a pin at vdd
xmip0 codei0 codeb0 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.35 for leakage with vdd across it in power-down
xmin0 codei0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp0 drive0 codei0 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn0 drive0 codei0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0 bias and gate driver
xmoff0 bias0 drive0 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an nfet passes vmid with 0.8 V of drive at ss, 1.62 V, where a pfet would sit near threshold; about 1.5 kohm against the 3 kohm of bit 4's 32 resistors
xmon0 bias0 codei0 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the off pass
xmdp0 gate0 drive0 rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ l=0.35 for leakage with vdd across it in power-down, when every switch is off; w=16 charges bit 4's 1.4 pF within 5 ns of release at ss, -40 C
xmdn0 gate0 drive0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pfet

* bit 1 input
xmcp1 codeb1 code1 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcl1 codeb1 bottom vss sky130_fd_pr__res_high_po w=0.35 l=105
xmip1 codei1 codeb1 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin1 codei1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp1 drive1 codei1 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn1 drive1 codei1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1 bias and gate driver
xmoff1 bias1 drive1 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon1 bias1 codei1 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp1 gate1 drive1 rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmdn1 gate1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 2 input
xmcp2 codeb2 code2 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcl2 codeb2 bottom vss sky130_fd_pr__res_high_po w=0.35 l=105
xmip2 codei2 codeb2 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2 codei2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp2 drive2 codei2 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2 drive2 codei2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2 bias and gate driver
xmoff2 bias2 drive2 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon2 bias2 codei2 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp2 gate2 drive2 rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmdn2 gate2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3 input
xmcp3 codeb3 code3 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcl3 codeb3 bottom vss sky130_fd_pr__res_high_po w=0.35 l=105
xmip3 codei3 codeb3 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin3 codei3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp3 drive3 codei3 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3 drive3 codei3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3 bias and gate driver
xmoff3 bias3 drive3 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon3 bias3 codei3 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp3 gate3 drive3 rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmdn3 gate3 drive3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4 input
xmcp4 codeb4 code4 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrcl4 codeb4 bottom vss sky130_fd_pr__res_high_po w=0.35 l=105
xmip4 codei4 codeb4 rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin4 codei4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp4 drive4 codei4 rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn4 drive4 codei4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4 bias and gate driver
xmoff4 bias4 drive4 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon4 bias4 codei4 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp4 gate4 drive4 rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmdn4 gate4 drive4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed capacitance
* two plates crossed, so each tank node sees one top and one bottom plate
xcfp tankp tankn sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 $ with the pair, coil and the extracted wiring it puts code 16 near 2.5 GHz at tt
xcfn tankn tankp sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7

* bit 0
xs0a tankp tankn gate0 bias0 vss vco_bank_slice

* bit 1
xs1a tankp tankn gate1 bias1 vss vco_bank_slice
xs1b tankp tankn gate1 bias1 vss vco_bank_slice

* bit 2
xs2a tankp tankn gate2 bias2 vss vco_bank_slice
xs2b tankp tankn gate2 bias2 vss vco_bank_slice
xs2c tankp tankn gate2 bias2 vss vco_bank_slice
xs2d tankp tankn gate2 bias2 vss vco_bank_slice

* bit 3
xs3a tankp tankn gate3 bias3 vss vco_bank_slice
xs3b tankp tankn gate3 bias3 vss vco_bank_slice
xs3c tankp tankn gate3 bias3 vss vco_bank_slice
xs3d tankp tankn gate3 bias3 vss vco_bank_slice
xs3e tankp tankn gate3 bias3 vss vco_bank_slice
xs3f tankp tankn gate3 bias3 vss vco_bank_slice
xs3g tankp tankn gate3 bias3 vss vco_bank_slice
xs3h tankp tankn gate3 bias3 vss vco_bank_slice

* bit 4
xs4a tankp tankn gate4 bias4 vss vco_bank_slice
xs4b tankp tankn gate4 bias4 vss vco_bank_slice
xs4c tankp tankn gate4 bias4 vss vco_bank_slice
xs4d tankp tankn gate4 bias4 vss vco_bank_slice
xs4e tankp tankn gate4 bias4 vss vco_bank_slice
xs4f tankp tankn gate4 bias4 vss vco_bank_slice
xs4g tankp tankn gate4 bias4 vss vco_bank_slice
xs4h tankp tankn gate4 bias4 vss vco_bank_slice
xs4i tankp tankn gate4 bias4 vss vco_bank_slice
xs4j tankp tankn gate4 bias4 vss vco_bank_slice
xs4k tankp tankn gate4 bias4 vss vco_bank_slice
xs4l tankp tankn gate4 bias4 vss vco_bank_slice
xs4m tankp tankn gate4 bias4 vss vco_bank_slice
xs4n tankp tankn gate4 bias4 vss vco_bank_slice
xs4o tankp tankn gate4 bias4 vss vco_bank_slice
xs4p tankp tankn gate4 bias4 vss vco_bank_slice
.ends vco_bank
