Design failures
===============

Each entry gives the case that failed, its cause and the fix. Figures are schematic unless marked otherwise.

Bias too slow after release
---------------------------

A transient at tt, 27 C with VBN parked at VSS in power-down showed the tail node still at 1 mV 65 ns after release. The tank rests at VDD in power-down, so each 0.66 pF gate coupling capacitor had to take about 1.2 pC through its 21 kohm bias resistor from a 25 uA replica. VBN is now parked at VDD, where the gates then sit with the tank, and the replica resistor is cut by its own switch so the parked VBN draws nothing. The same transient then oscillated at 2.52 GHz with the tail at 0.34 V.

Pfet leakage in power-down
--------------------------

An off pfet_01v8 at l=0.15 with full VDD across it leaks 44 nA/um at ff, 1.98 V, 85 C (single-device operating point), so a single 10 um switch would take half of the 1 uA power-down budget. Every pfet that is off across the supply in power-down uses l=0.35 (0.6 pA/um) or longer, and the bank's mid-supply divider is cut at its low end by an nfet.

Reference switch cut off at ss, -40 C
-------------------------------------

With an nfet alone as the IBIAS series switch, the margin bench at ss, 1.62 V, -40 C gave a tail current of 1.84 mA and a tail node of 0.13 V. The switch's source sits at the mirror gate voltage, so its gate overdrive vanished at the slow, cold corner. The switch is now a transmission gate whose pfet has l=0.35 for leakage. The same run then gave 3.64 mA and 0.21 V.

Start-up margin with the drawn coil
-----------------------------------

With the coil from the search (stated Q 11.9) and a 3.6 mA tail, the margin at ss, 85 C, code 31 was 2.28 (small-signal AC, nominal sample), below the 2.5 design target. The tail mirror went from 1:36 to 1:44 (4.4 mA) and the pair from 96/240 um to 120/288 um, which gave 2.56, and 2.46 after the bank was enlarged for range.

Tuning range with the coil's own capacitance
--------------------------------------------

The coil's model carries about 0.54 pF across its port, which the bank cannot switch. With 43 fF slice capacitors the small-signal range at tt was 2.38 to 2.70 GHz, too narrow to keep 2.5 GHz inside the range at ss and ff with the large-signal shift. The slice capacitors went to 63 fF and the switches from 8 um to 10 um, and the fixed capacitor was reduced, giving 2.32 to 2.73 GHz at tt.

Device stress at ff, -40 C
--------------------------

The stress bench at ff, 1.98 V, -40 C gave 2.11 V from gate to drain on a bit-4 switch at code 0, 45 to 60 ns after release, and 2.05 V at 185 to 200 ns. An earlier note blamed the junction clamp, but the trough of the off node stays 0.16 V above ground, so that cause was wrong. The off nodes were still settling, because the mid-supply divider (about 50 kohm Thevenin) was parked at VDD in power-down and the pfet bias drivers were slow. At code 31 an on switch had its gate at 1.98 V while its node dipped to -0.056 V through its 100 kohm to VSS.

Attempts so far:

1. Mid-supply bias at VDD/2: 2.11 V (stress bench, schematic).
2. Mid-supply bias at 0.43 VDD: 2.10 V, read while the bias was still settling.
3. A ladder of 14 equal 1 kohm units holds the off nodes at 6/14 VDD and the on nodes at 1/14 VDD through nfet passes, settled within about 60 ns of release. On the schematic the off nodes then swing from -0.05 to 1.60 V, the on nodes sit at 0.07 to 0.17 V, and every drain, source and gate pair is at 1.88 V or less over 100 to 120 ns. The gate of an on switch still rides its code line about 45 mV above VDD, coupled from the tank through the switch gates into the bench's 1 kohm code driver, so gate to body reads about 2.02 V. On the extracted core it reads 2.10 V (stress bench, ff, -40 C), where the code lines also run under the tankp trunk.

An earlier version of this note said that the row cannot be met with thin-oxide switches whose gates are driven to VDD. That was wrong. The 2.10 V came from the code lines, which all ran under the tankp trunk (66.7 fF to tankp against 13.0 fF to tankn in the extraction), so the tank's ripple rode on them. The stress bench also read only the code0 gate.

4. The switch gates are driven by local code drivers inside the bank from a rail at 13/14 of VDD, tapped from the switch-node ladder and decoupled with 2.9 pF, and the gate lines run beside the bias lines, away from the trunks. The code lines now couple below the extraction's floor to either tank node, and the gate lines within 0.9% of each other (layout/coupling.py). The bank's logic runs from the rail, with its pfets in a well on the rail, and a code pin meets only a pfet on that rail. In the judged window (100 to 120 ns) the worst bank device reads 1.958 V and the worst switch 1.850 V (stress bench, ff, -40 C, extracted core). At the PD edges bank devices still reach up to 1.986 V for about 0.1 ns, because in power-down the devices on the pins hold exactly VDD and any coupled edge tips them over. That window is printed but not judged.
5. The stress bench reads every MOSFET of the built netlist, 666 devices, and a device it cannot read fails the row. That showed the divider and the buffer over the limit (R4-8). The divider's clocked pfet moved to VDD, b2 is precharged with y, and qb has a weak keeper, which took the worst from 2.276 to 2.263 V. The worst nodes are now the divider's a1 at clock edges, the buffer's o2n (2.120 V), and the nfet pair's drain to body at 2.117 V, because the tank peaks over VDD while a pfet drain is forward-biased (stress bench, ff, -40 C, extracted core, divider and buffer schematics, in the .ci/run of fb4c461). Keepers cannot remove a peak coupled at a clock edge, and the tank peak is set by the swing at ff.

The row stays in signoff/pending with its best figure.

Tank swing with the larger tail
-------------------------------

With the 1:58 tail mirror the tank at ff, -40 C swung from 0.02 to 2.08 V and the tail node dipped to 0.026 V, so gate to drain of the nfet pair reached 2.03 V (stress bench, schematic, probed at the tail node). A 4 pF kit MIM from the tail node to VSS holds the tail at 0.22 to 0.38 V, and the tank then spans 0.21 to 2.11 V with a differential peak of 1.88 V.

Tuning range of the extracted core
----------------------------------

With the core drawn, the margin bench at ss, 85 C read code 0 at 2403 MHz and code 31 at 2059 MHz (extracted), so 2.5 GHz fell above the range. The extraction adds about 180 to 205 fF from each tank node to VSS and 157 fF between them, against the 31 fF a side that the schematic estimated. The fixed MIM pair went from 16.15 to 12.6 um, after which the same bench gives 2699 and 2238 MHz at ss, 85 C and 2930 and 2480 MHz at ff, 85 C (extracted). The code lines run under the tankp trunk and put 69 fF on it against 15 fF on tankn, which is left as it is.

Coil search rounding
--------------------

The coil search picked geometries that its final fit could not keep. Filaments exactly one strip width apart switched between the two mutual-inductance formulas on floating-point rounding, and R moved by about 0.5% for width changes of 0.005 um (Q 11.909 at w 22.4323 um against 11.778 at 22.430 um). The branch test now has a relative tolerance of 1e-9, after which the same probes agree within 0.01.

Buffer gain at ss, -40 C
------------------------

With standard-Vt devices the self-biased inverter carried about 1.6 uA at its own trip point at ss, 1.62 V, -40 C, its gain was near 1, the cross pair latched and CLK2G5 stopped (bufstart and divider benches). The first two stages now use lvt devices, each behind its own standard-Vt power-down switches, because an off lvt pfet leaks about 400 nA/um at ff, 85 C and virtual rails shared between nodes parked at opposite rails made a sneak path.

Buffer operating point
----------------------

The weak cross pair after the self-biased stage had a loop gain of 2.4 to 12.6 at the quiet balanced point, so with PD low the operating point was either latched (ss, -40 C) or reached the metastable balance only through gmin stepping, and the macro's margin bench could fall back to a transient operating point. The cross pair is now an l=2 nfet and a minimum pfet, with a loop gain of at most 0.36, so the quiet state is unique at every corner and the operating point converges without the transient fallback.

Model frequency at ff, -40 C
----------------------------

The first model took the voltage-limited amplitude as VDD less the tail voltage (1.71 V) while the transistors reach 1.91 V. Its forced sine then overstated the harmonic currents, and model_frequency read 0.99% at ff, -40 C against the 1% limit. The amplitude now comes from the describing function of the driven core, where its fundamental current balances the coil loss, and the same corner reads 0.04%.

Frequency settling
------------------

At ss, -40 C the tank frequency read 0.1% low 100 ns after start, because the swing moves the pair bias and the bank's mid-supply node, which settle slowly through their high-value resistors. The tuning and pushing runs end at 150 ns, where the reading is within 0.05% of a run to 800 ns.

Supply pushing at ss (stretch row)
----------------------------------

Supply pushing at code 16 is 45 MHz/V at ss, 1.62 to 1.72 V, -40 C (pushing bench, schematic), against the stretch row's 30 MHz/V. It is 25 MHz/V at tt and 21 MHz/V at ff. With the core drawn the same bench gives 106.9 MHz/V at ss, 7.8 MHz/V at tt and 1.8 MHz/V at ff (.ci/run of cc40b11, extracted core). The larger figure at ss was not probed further, and no attempt has been made yet. The stretch row gates nothing.

Tail node at ss, -40 C
----------------------

The plan places the tail node at 0.25 to 0.35 V at every corner. Over the 200 mismatch samples of the margin bench the tail node is 0.17 to 0.27 V at ss, -40 C and 0.25 to 0.35 V at ss, 85 C (schematic), with a tail current of 3.4 to 3.8 mA and 4.0 to 4.4 mA. The replica's 25 uA copy falls to about 20 uA at the slow, cold corner through channel-length modulation in its l=0.5 mirror, and its resistor is at its low temperature end. The margin there is still 3.9 or more, so the tail stays in saturation, but the low end of the plan's range is missed. No attempt has been made yet.

Model reference that still moved
--------------------------------

model_frequency compared the model with a 24 ns transient that read 2351.4, 2352.2 and 2352.7 MHz over successive windows at ss, 85 C. After the oscillator starts, vbn and the replica node drift for about 400 ns (the replica falls from 0.336 to 0.298 V at ss, 85 C, probed), so the reading was 0.37% below the settled 2402.7 MHz. The transistor run now settles for 720 periods at 20 ps steps, restarts from the node voltages at a tank peak and measures 50 periods at 2 ps. It fails unless three blocks of 12 periods agree within 50 ppm. The settled reference gives model_frequency 0.11 to 0.59% (model bench, extracted core).

Clock gate parked low
---------------------

A gate of CLK_REF and not PD makes a rising edge when PD falls in the high phase of CLK_REF. With that gate the counter bench's releases in the high phase gave CLK_OK at 148.1, 149.6 and 145.6 ns, under the 150 ns of counter_clk_ok (counter bench on a copy with that gate, tt, logic with kit devices). The gate is now CLK_REF or PD, which parks the clock high and can only make a falling edge at release.

Power-down bench time
---------------------

The counter's kit cells could not be left out of the 50 us macro run, because an ngspice .if anywhere in the deck made the kit's models report undefined parameters (rrdl, cp1f). The counter therefore sits still in that run, with its clock parked, and its branch current is subtracted, which makes the run about 2.7 times slower (805 s at ff, 85 C in the .ci/run of cc40b11, extracted core).

Drawn divider at ss
-------------------

The first drawing of vco_div2 ran every net on met2 tracks across the block and put 5 to 13 fF of wire on each inner node, and at ss, -40 C its qb node stuck near the rails. The schematic with 4 fF added on x, y, qb and clk read a ratio of 1.994, so the wire load was the cause. The redrawn block (19.8 by 14.4 um) carries 2.9 to 7.0 fF a node and divides at every corner (signoff/vco_div2.toml). It is still slow at ss: clocked by the buffer at 2.8 GHz its CLKDIV duty cycle is 36.8% at -40 C and 16.5% at 85 C, against 47.0% and 49.8% for the schematic (divider bench at ss, extracted divider against its schematic, buffer schematic). The macro's rows therefore still use the divider's schematic, and the devices are to be resized before the drawn divider takes its place.

The divider was redrawn with its stages at twice their widths, its first stage's clocked pfet at VDD, a precharge of b2 and a weak keeper on qb (22.3 by 19.5 um). Clocked at 2.8 GHz, its extracted CLKDIV duty is 37.2% at ss, -40 C and 42.7% at 85 C, against 43.3% and 50.1% for its schematic (divider bench, ss). It divides at every corner, but the macro's rows still use its schematic.

Drawn buffer at ss
------------------

A first drawing of vco_buffer (75.9 by 44.8 um, the two sides mirrored about the centre line with a shared met2 channel between the nfet and pfet rows) passed both DRC decks and LVS, but on its extraction CLK2G5 stopped toggling at ss, 1.62 V, 85 C. Probed at 36 to 40 ns in a bench of the buffer alone on its extraction, o2p swung only 0.47 to 1.43 V and o3p 0.02 to 0.69 V, with about 20 fF of wiring on each o2 node, 13 fF on o3p and 18 fF on o1. In the macro's bufstart bench at tt, on a copy of the configuration with the buffer's layout, the extracted buffer gave 84.2% duty at 85 C against 50.5% for the schematic. The second and third stages need local wiring in li and met1 beside their devices, or larger devices, before the buffer can be drawn. The drawing is not part of the project yet, and the macro's rows use the buffer's schematic.

Coil leads and the Wheeler comparison
-------------------------------------

With the coil's leads counted from the winding to the core's landing (103.5 um at first: 93.5 um over the core and 10 um clear of it), the two-turn coil on met4 and met5 reached a Q of only 10.7 to 11.2 at 2.0 nH (himmel/coil evaluate, 23.5 to 30 um wide), because the close lead pair adds resistance and almost no inductance. The search keeps the highest Q up to the cap and then the smallest area within 1% of it, so it now chooses one turn, 23.87 um wide, 719 um across, Q 11.88 (make coil-update). With the landing of the 4 um pair the leads are 115.5 um and the coil 24.4 um wide and 720 um across, at the same Q. The coil_wheeler row read 10.13% on the first of these, over its 10% limit, because the segment sum included the 207 um of leads and modified Wheeler has no term for them. The command now compares the winding alone, with the leads stopped at the outer turn, which reads 6.86% and 6.58%.

Vss jumper on the bias lines
----------------------------

After the pair was redrawn with guard rings the tail block sat 1 um lower, and the tail ring's bottom bar reached the bottom bias lines. The vss jumper at x = +-20 um dropped a met1 to met3 stack onto that bar, inside the bit-0 bias line, and LVS found bias0 shorted to vss (signoff/vco_core.toml, lvs). The jumper now meets the ring through the mirror's vss bus, which the ring's sides already reach.

Core netlist against the resistance extraction
----------------------------------------------

The CI netlist of the drawn core must agree with Magic's resistance extraction within 5% in start-up margin (ss, 85 C, code 31) and 0.3% in small-signal frequency (tt, code 16). It does not yet.

1. Pair fingers of 4 um contacted at both ends, drains strapped on met4 to met5 spines from a landing over the pfet pair (74f6ba0). Copies of the RC netlist with groups of resistors shorted (core bench, tt, code 16) put 13 to 23 MHz on the nfet gate lines and about 10 MHz on the pfet gates.
2. Fingers of 2 um with the gate lines strapped on met2 and met3 (bf824a2): margin 2.44 against 2.68 at ss (-9.0%) and frequency -0.39% at tt (core bench, RC netlist against the CI netlist).
3. The landing-to-drain path carried as a resistor at each tank port of the CI netlist: 0.70 ohm a side took the margin at ss from 2.89 to 2.23, far past the RC figure, because a port resistor carries the whole tank current and the drain contacts carry only the pair's. It was not kept.

On ad61787 (2 um fingers) the margin is 2.562 against 2.889 (-11.3%) and the frequency at tt -0.43%, and on fb4c461 (4 um fingers) 2.792 against 3.127 (-10.7%) and -1.07% (make rc). The source contacts of both pairs cost about 0.17 of margin and the resistance inside the tank nets about 0.2 (doc/crossings.rst). The margin stays over its limit on both netlists. Closing the difference needs the per-device contact and gate resistance in the netlist that CI simulates, which a capacitance extraction does not give, or a core bench on the RC extraction, which takes about 100 s a run against 2 s. It stays open in signoff/pending (vco_core_rc).

Landing to the nfet drains
--------------------------

The aim is under 0.1 ohm from the coil's landing to every pair drain. The layout script gives 0.058 to 0.088 ohm to the pfet rows and 0.178 to 0.207 ohm to the nfet rows (make layout, 4 um pair). The 19.2 um met5 spine from the landing over the pfet pair down to the nfet rows, about 110 um, is 0.16 ohm of that by itself. A spine twice as wide would leave no room for the trunks' via4 spans between the spines and the bank, so the landing would have to move between the two pairs, which lengthens the coil's leads over the core. This was not tried, and the item stands in signoff/pending (vco_core_landing).

Pair fingers of 2 um
--------------------

The pair was first redrawn with 2 um fingers (144 a pfet device, 60 a nfet device), which gave 0.37 and 0.89 ohm of gate resistance a device. Magic extracts every finger as a device, so the core held 616 MOSFETs, and a margin run with its repeats for the core alone took 64 s of CPU (ss, -40 C, sample 2, re-run by itself from the folder of a .ci/run on ad61787) against 3 to 7 s for the earlier pair, while that .ci/run, stopped after its tuning runs, read 520 to 580 s a tuning run with about 10 runs sharing 8 cores. That puts the tuning bench over its 300 s and the margin bench's 400 samples over the spec check's whole budget. The pair is drawn with 4 um pfet and 3.75 um nfet fingers (72 and 32 a device), 1.49 and 3.14 ohm a device, the margin bench no longer repeats its runs with the trunks shortened, and one margin run takes 5 to 6 s (margin bench, ss, 2 samples).

Bench time of the redrawn core
------------------------------

With the 4 um pair and the bank's drivers the core's extraction holds 439 MOSFETs, of which 208 are pair fingers, against 88 pair fingers before. In the .ci/run of fb4c461 the tuning runs took 381 to 618 s and the system runs 474 to 632 s, against 190 to 280 s and 210 to 275 s on cc40b11, and the spec check's runs summed to about 19,900 s against the 9,000 s budget, with one more simulation sharing the machine for most of the run. The same run failed phase_noise at tt, 85 C, where the model's amplitude moved 1.6% on its third rerun (1.588 V run, 1.613 V found) against a 1% tolerance. The model now allows 5 reruns, after which the model bench at tt, 85 C settles at -122.2 dBc/Hz and 0.11% against the transistors. The bench time is not solved yet.
