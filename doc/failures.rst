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

The row cannot be met with thin-oxide switches whose gates are driven to VDD. At ff the supply is 1.98 V, which equals the row's limit, so gate to body of an on switch starts at the limit and any ripple coupled onto its gate takes it over. A decoupling MIM on each code line would shrink the 45 to 120 mV of ripple but cannot remove it. A thick-oxide switch (nfet_g5v0d10v5, l = 0.5 um) is rated for the voltage, but an operating point of the two devices alone at ss, 1.62 V, 85 C, with 10 mV across them (a short deck run once, not kept as a bench), gives 582 ohm for 10 um against 108 ohm for the present nfet_01v8, so the same on resistance needs 5.4 times the width, and with it about 5.4 times the drain capacitance that each off slice leaves on the tank. That was not simulated in the bank. The row stays in signoff/pending with its best figure, 2.10 V (stress bench, extracted core).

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

Drawn buffer at ss
------------------

A first drawing of vco_buffer (75.9 by 44.8 um, the two sides mirrored about the centre line with a shared met2 channel between the nfet and pfet rows) passed both DRC decks and LVS, but on its extraction CLK2G5 stopped toggling at ss, 1.62 V, 85 C. Probed at 36 to 40 ns in a bench of the buffer alone on its extraction, o2p swung only 0.47 to 1.43 V and o3p 0.02 to 0.69 V, with about 20 fF of wiring on each o2 node, 13 fF on o3p and 18 fF on o1. In the macro's bufstart bench at tt, on a copy of the configuration with the buffer's layout, the extracted buffer gave 84.2% duty at 85 C against 50.5% for the schematic. The second and third stages need local wiring in li and met1 beside their devices, or larger devices, before the buffer can be drawn. The drawing is not part of the project yet, and the macro's rows use the buffer's schematic.
