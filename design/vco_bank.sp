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
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.35 for leakage with vdd across it
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds pdb against a fast pd edge

* switch node bias ladder
* 14 equal units, so the taps hold their ratio at every corner: rail at 13/14 of vdd for the code drivers,
* vmid at 6/14 for off nodes, vlow at 1/14 for on nodes
* the ladder is cut at the bottom in power-down and floats to vdd with the tank
xrtop1 vdd rail vss sky130_fd_pr__res_high_po w=1.41 l=3 $ about 1 kohm a unit, 130 uA at 1.8 V, so the 62 switch nodes settle within 60 ns of release
xrtop2 rail top2 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrtop4 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrtop5 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrtop6 top5 top6 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrtop7 top6 top7 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrtop8 top7 vmid vss sky130_fd_pr__res_high_po w=1.41 l=3
xrmid1 vmid mid1 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrmid2 mid1 mid2 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrmid3 mid2 mid3 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrmid4 mid3 mid4 vss sky130_fd_pr__res_high_po w=1.41 l=3
xrmid5 mid4 vlow vss sky130_fd_pr__res_high_po w=1.41 l=3
xrlow vlow bottom vss sky130_fd_pr__res_high_po w=1.41 l=3
xmbot bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 ohm, a tenth of a unit
xcpdb pdb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, so a fast pd edge lifts pdb by under 10 mV through the inverter's gate-drain capacitance

* code driver rail
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.9 pF; with up to 2.7 pF of gate lines at code 31 the 1 kohm tap settles in under 6.5 ns

* bit 0 bias
xmib0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l=0.35 for leakage
xmin0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds codeb while vmid falls through the off pass at release
xmoff0 bias0 codeb0 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ an nfet passes vmid with 0.9 V of drive at ss, 1.62 V, where a pfet would sit near threshold; about 1 kohm against the 3 kohm of bit 4's 32 resistors
xmon0 bias0 code0 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the off pass
xmdp0 gate0 codeb0 rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds a gate line while the tank's common mode moves at release and at power-down
xmdn0 gate0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pfet

* bit 1 bias
xmib1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff1 bias1 codeb1 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon1 bias1 code1 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp1 gate1 codeb1 rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn1 gate1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 2 bias
xmib2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff2 bias2 codeb2 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon2 bias2 code2 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp2 gate2 codeb2 rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn2 gate2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3 bias
xmib3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 bias3 codeb3 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon3 bias3 code3 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp3 gate3 codeb3 rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn3 gate3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 4 bias
xmib4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff4 bias4 codeb4 vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon4 bias4 code4 vlow vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp4 gate4 codeb4 rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn4 gate4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed capacitance
* two plates crossed, so each tank node sees one top and one bottom plate
xcfp tankp tankn sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ with the pair, coil and the extracted wiring it puts code 16 near 2.5 GHz at tt
xcfn tankn tankp sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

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
