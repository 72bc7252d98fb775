* one side of the buffer, identical for both sides
* fb is the far end of the feedback resistor and is tied to o1 by the parent; the loop-gain
* testbench breaks the self-bias loop there.
* the four parking gates pick the rail each side rests at in power-down. the unused parking
* devices are tied off rather than left out, so both sides carry the same capacitance.
.subckt vco_buffer_half tank o1 fb o2 o2x o3 pd pdb up1 down1 up2 down2 vdd vss

* coupling and self bias
xcc tank g sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF, three times the stage input capacitance behind it
xrf fb g vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 41 kohm at tt, far above the stage output resistance

* self-biased stage
xn1 o1 g vs1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: a standard pair is sub-threshold at its own trip point at ss, 1.62 V, -40 C
xp1 o1 g vd1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet, trip point near vdd/2; l is the lvt minimum
xf1 vs1 pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 40 mV drop at the ff, 85 C stage current
xh1 vd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 mV drop at ff, 85 C; l=0.18 because at l=0.15 an off pfet leaks about 50 nA/um at ff, 85 C

* second stage and half of the cross pair
* the pair must not latch. its loop gain at the quiet point is at most 0.36 (ss, 1.62 V, -40 C).
* a pair that latches turns the balanced state into a metastable operating point, and the dc
* solution with a quiet input can land on it.
xn2 o2 o1 vs2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the first stage, so its load stays light
xp2 o2 o1 vd2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio 3 lifts the trip point above the first stage and centres the duty cycle
xnx o2 o2x vs2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, it sets the loop gain of the pair
xpx o2 o2x vd2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, more gate area on the far o2 slows its rising edge and lowers the duty cycle at ss, 85 C
xf2 vs2 pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of the first-stage switch, for half the current
xh2 vd2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the first-stage switch, l=0.18 for leakage

* parking
xu1 o1 up1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds a node with no current
xd1 o1 down1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xu2 o2 up2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xd2 o2 down2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* first driver inverter
xn3 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the output nfet; on side n it is a dummy load
xp3 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio 3 at l=0.18 balances the edges
.ends vco_buffer_half

* output driver for clk2g5
.subckt vco_buffer_driver in out vdd vss
xn4 out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 10-90% edges of about 50 ps at tt into the divider and 40 fF of wire and load
xp4 out in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ ratio 3 at l=0.18, l=0.18 for leakage while parked low
.ends vco_buffer_driver

.subckt vco_buffer inp inn out pd vdd vss

* power-down inverter
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a static control line
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off in power-down, l=0.18 for leakage

* sides
* in power-down side p rests with o1 high and o2 low, side n the other way round, which
* agrees with the cross pair and parks out low with the divider clock.
xsidep inp o1p o1p o2p o2n o3p pd pdb pdb vss vdd pd vdd vss vco_buffer_half
xsiden inn o1n o1n o2n o2p o3n pd pdb vdd pd pdb vss vdd vss vco_buffer_half

xdrive o3p out vdd vss vco_buffer_driver
xload o3n vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF, near the driver's input, because the unloaded o3n rang to 2.10 V at ff, -40 C
.ends vco_buffer
