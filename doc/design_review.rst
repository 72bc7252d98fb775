Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each row below is a case that failed the plan as first written, worked through by hand at the stated corner. The fix is part of the design, and the last column names the bench or test that covers it. A second reading of the revised plan gave the cases R2-1 to R2-4. A review of the drawn core, with Magic's resistance extraction and single-bench runs on copies, gave the R4 cases, and those settled in the core are listed last. A reading of the datasheet against the macro's loads gave R5-1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With both pairs DC cross-coupled, nfet, pfet and tail need 1.91 V before the tail at ss, -40 C, so the tail falls into triode and start-up fails.
     - serious
     - The nfet gates are coupled through MIM capacitors and biased at VBN from a replica that places the tail node near 0.29 V. The pfet pair stays DC cross-coupled and sets the common mode.
     - margin bench, tail_vds_v and itail_ma at ss, -40 C and 85 C
   * - DR-2
     - The margin was budgeted at a 220 ohm tank, but the row runs at ss, 85 C, res high and beol_skew +1, where the tank falls to 170 to 195 ohm and the margin to 1.8 to 1.9.
     - serious
     - The margin is budgeted at that case. The pair carries 4.4 mA and is sized for gm/ID near 10 on the nfet side.
     - startup_margin row, 200 samples at ss, -40 C and 85 C
   * - DR-3
     - An off bank switch node follows the tank through its MIM. Biased at VDD it peaks at 2.2 to 2.6 V against a grounded gate. Biased at VSS it dips below ground and the switch turns on at each trough.
     - serious
     - Off nodes are biased at a mid-supply divider that power-down cuts, on nodes at VSS.
     - stress bench at ff, -40 C, codes 0 and 31 (device_stress and junction_forward rows); the planted fault bank_bias_to_ground ties the off nodes to VSS and fails junction_forward
   * - DR-4
     - The TSPC divider had no power-down, so a parked dynamic node drifts to mid-supply at ff, 85 C and the next gate draws tens of uA.
     - serious
     - PD forces the divider's floating node to a rail, and the buffer parks the divider clock low.
     - powerdown_current row, bufquiet power-down figures
   * - DR-5
     - A model that takes C from small-signal AC misses the Groszkowski shift, the large-signal device capacitance and the coil's series-to-parallel L, together 1.1 to 1.3 %.
     - serious
     - The model takes C and G from a large-signal run driven at its own amplitude, adds Groszkowski's term from the harmonics, and uses the coil's parallel-equivalent L at the predicted frequency.
     - model_frequency row at every corner and both temperatures
   * - DR-6
     - A bank covering 2.3 to 2.7 GHz at tt lands its top code on the edge of the 0.5 % window at ss, where the MIM is about 15 % higher.
     - serious
     - The range is centred higher, 2.32 to 2.73 GHz small-signal at tt with the drawn coil, and code 16 lands at 2.50 GHz in a transient at tt.
     - code_in_band row at every corner and both temperatures
   * - DR-7
     - The LSB rule was stated at the high-capacitance end, but the relative step is largest at the low end.
     - moderate
     - All 31 weights are built from one unit slice (MIM, switch and bias resistors).
     - code_in_band row
   * - DR-8
     - Read at the unbiased run's own zero-Im frequency, the tank loss comes out 3.5 % low.
     - moderate
     - Both real parts are read at the biased run's crossing, the unbiased one interpolated there. The sweep starts at 2.0 GHz.
     - tests/test_measure.py, synthetic admittances with two different crossings
   * - DR-9
     - The 1 mV imbalance decays before the tail bias comes up, so growth starts from solver error.
     - moderate
     - The kick is applied 30 ns after release. The system bench prints bias_settle_ns, the time for the tail mirror gate to come within 10 mV of its final value (about 10 % of the tail current). Note that the tank still starts before the kick. The buffer's release couples about 1.5 mV into the tank, which decays to about 14 uV by 20 ns after release, and the tank grows from that remainder once the bias is up (system bench, ss, 85 C, extracted core, tank difference probed). The wake-up figure therefore starts from less than 1 mV, and a 1 mV imbalance would reach full amplitude sooner.
     - system bench, bias_before_kick row (30 ns or less)
   * - DR-10
     - A tank that never starts still gives a wake-up time and a frequency from its ring-down.
     - moderate
     - Every tank measurement fails below a 200 mV final envelope and uses only cycles above it.
     - tests/test_measure.py, decaying 1 mV sine and a sine that never grows
   * - DR-11
     - Entered from a running state, the power-down current is still charging the tank at 1 us.
     - moderate
     - The figure is the mean over 40 to 50 us after entry, with the 30 to 40 us mean beside it.
     - powerdown bench, ipd_ua and ipd_30us_ua
   * - DR-12
     - A 5 ns PD pulse between CLK_REF edges kills the tank while a synchronised CLK_OK stays high.
     - moderate
     - PD clears the synchroniser, the counter and CLK_OK asynchronously. Release is synchronous.
     - counter bench, clk_ok_fall_ns; Icarus bench with random PD pulses
   * - DR-13
     - Met4 and met5 in parallel give a two-turn coil a Q of 12.6 to 14.6, over the stated-Q limit.
     - moderate
     - The search holds the stated Q at 12 or less and keeps the smallest area among the best. Invalid geometry raises before it is scored.
     - coil_q row, tests/test_coil.py
   * - DR-14
     - The divider was sized at ss and cold only, but gates are slower hot at 1.62 V.
     - moderate
     - The divider toggles at 2.8 GHz from the buffer's own output at ss, 1.62 V, at both temperature ends.
     - divider bench, divider_toggle row at -40 C and 85 C
   * - DR-15
     - A whole-macro run at 2 ps steps is 1 to 6 minutes, and larger steps read the frequency low.
     - moderate
     - Steps of 2 ps are used in every measuring window. The system run ends a few periods after CLK_OK.
     - bench times in README.md
   * - R2-1
     - Capacitance-only extraction leaves the wiring resistance of the tank trunks out of the margin. 1.9 ohm of trunk lowers the margin from 2.5 to 1.86.
     - serious
     - The coil-to-core trunks are on the kit's met4 resistor model (0.23 ohm a side at tt), which follows the corner's res setting and temperature. Extraction of the core's own trunks with resistance comes with the layout.
     - margin bench (trunk model); extracted part not built yet, listed in signoff/pending
   * - R2-2
     - A power-down switch that pulls the mirror gate to VSS sinks the PLL's 100 uA from the IBIAS pin, and a bench source that follows PD hides it.
     - serious
     - A series transmission gate cuts IBIAS in power-down and a clamp holds the mirror gate. The power-down bench leaves its 100 uA reference on, fed from VDD through a pfet mirror, and counts the pin current.
     - powerdown_current row (pin_ua printed)
   * - R2-3
     - A cross-coupled pair inside the buffer's self-bias loop regenerates in differential mode, so the buffer can oscillate with a quiet tank.
     - serious
     - The cross pair sits after the self-biased stage, outside its loop. The loop is measured in both differential and common mode, and a quiet-input run looks for toggling.
     - buffer_stability row (both modes), buffer_quiet row
   * - R2-4
     - With PD never asserted at power-up, CLK_OK can come up high before the tank starts.
     - moderate
     - PD must be held high until VDD is within range, and CLK_OK is valid only after the first PD release. This is stated in the port table of README.md.
     - documented; no bench

Review after the first circuit
------------------------------

The first circuit met every binding row on the schematic. Its netlists and benches were then read again, with short runs of single benches in copies. The cases below are the serious ones.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - The coil's pi-model placed 541 fF across its port, every overlap at full voltage and a quarter of the shield capacitance at each end. Driven differentially, with the winding's midpoint at virtual ground, the same coil presents about 180 fF.
     - serious
     - The pi-model's elements are weighted for differential drive, and the resistance includes crowding, proximity and the exact skin effect. The coil was chosen again (2.0 nH, Q 11.88, port capacitance 176 fF, self-resonance 8.8 GHz) and the bank re-centred.
     - tests/test_coil.py (pi-model against a many-section ladder, uniform line at a twelfth); coil_q and code_in_band rows
   * - R3-2
     - The worst margin sample was 2.39 at ss, 85 C, and the drawn trunks would lower it further.
     - serious
     - The tail mirror is 1:58 (about 5.5 mA at tt) and the trunks' resistance comes from the drawn lengths on the kit's met4 and met5 models. The margin bench prints the margin with and without the trunks.
     - startup_margin row on the extracted core, 200 samples
   * - R3-4
     - At ff, -40 C a bank switch saw 2.11 V while the mid-supply bias settled from VDD with a 160 ns time constant.
     - serious
     - The off and on nodes are held from a stiff ladder of 1 kohm units through nfet passes, settled within about 60 ns of release. Stress is read over 100 to 120 ns.
     - device_stress and junction_forward rows (extracted core)
   * - R3-6
     - An on switch had its gate at VDD and its node 56 mV below VSS.
     - serious
     - On nodes sit at 1/14 of VDD. The code-31 margin was checked again with the smaller gate drive.
     - device_stress row; margin bench, code 31
   * - R3-7
     - With differential element values the first coil states Q near 14, over the cap of 12.
     - serious
     - The search holds the effective L at 2.0 nH or more and the stated Q at 12 or less, and keeps the smallest area within 1% of the best Q.
     - coil_q and coil_wheeler rows
   * - R3-8
     - The 100 uA reference slews the tail mirror gate too slowly once the mirror grows past 1:44.
     - serious
     - A 250 uA pre-mirror drives the gate diode of the tail mirror, so the bias settles in about 16 to 17 ns.
     - bias_before_kick row
   * - R3-3
     - No figure counted the counter, and a 100 MHz CLK_REF kept switching its flip-flops' clock pins in power-down, about 17 uA by the Liberty tables against the 1 uA row.
     - serious
     - The flip-flops are clocked from CLK_REF or PD, one or2 cell, so the clock is parked high in power-down. The power-down bench adds the synthesised counter's current, on the kit's cells from the macro's VDD with CLK_REF running through about 700 ohm, to the macro's. The counter's part was 8.9 nA at ff, 85 C (powerdown bench, extracted core, counter on the kit's cells).
     - powerdown_current row; tests/rtl bench (no gated edge in power-down)
   * - R3-5
     - The model was compared with a transient that still moved, and ten one-line changes to the model passed every test.
     - serious
     - The transistor frequency is read after 720 periods of settling and a restart at a tank peak, and the run fails when three blocks of 12 periods differ by more than 50 ppm. A parallel RLC is the known answer of the whole model, each worst-code pick is tested with unequal values in both orders, and error tests check the reason printed. Sixteen one-line changes, among them the six that the case names, were each tried on a copy, and each made a test fail.
     - model_frequency and model_step_sign rows, fault bank_bits_crossed; tests/test_model.py
   * - R3-9
     - A gate that parks the clock low makes a rising edge when PD falls in CLK_REF's high phase, so CLK_OK rose at the 15th real edge.
     - moderate
     - The gate parks the clock high, so a release can only make a falling edge. The counter bench releases in both phases and 0.5 ns either side of an edge, and a park-low gate fails it (145.6 to 149.6 ns, counter bench, tt).
     - counter_clk_ok row; tests/rtl bench
   * - R3-10
     - A 50 us power-down run with the counter's clock running would take 15 to 20 minutes.
     - moderate
     - The counter is still during the 50 us macro run, and its current is taken from a 300 ns run of its own with CLK_REF running. The two are added in one figure. The counter's netlist still slows the long run, which takes about 13.5 minutes.
     - powerdown_current row
   * - R4-1
     - Pair fingers of 12 um (pfet) and 6 um (nfet), each contacted at one end, gave 91 and 57 ohm of gate resistance a device in the RC extraction, in no netlist that CI simulates.
     - serious
     - Fingers of 4 um (pfet) and 3.75 um (nfet), contacted at both ends with two poly contacts at each end, in rows of one device each in the order ABBA, the gate buses strapped on met2 and met3. The layout script gives 1.49 ohm a pfet device and 3.14 ohm a nfet device, and writes them into design/vco_trunks.sp as a comment, because they lie inside the extracted core. Fingers of 2 um were drawn too, but they doubled the extracted devices and the benches' run time (doc/failures.rst).
     - ``make rc``, RC extraction against the CI netlist (doc/crossings.rst). The margin there is still 10.7% lower at ss, 85 C and the frequency 1.07% lower at tt, both past their aims, and the difference stands in signoff/pending (vco_core_rc).
   * - R4-2
     - At ff, -40 C the bit-0 switch saw 2.099 V from gate to body at code 31, because all five code lines ran under the tankp trunk (66.7 against 13.0 fF) and rode the tank.
     - serious
     - Local code drivers inside the bank on a rail at 13/14 of VDD from the switch-node ladder (490 ohm units, 2.9 pF of MIM), their pfets in a well on the rail, with the code pins meeting only pfets on that rail. The gate lines run beside the bias lines, away from the trunks, and layout/coupling.py prints their coupling to TANKP and TANKN from the extraction.
     - stress bench over every device (device_stress, junction_forward). The gate lines are no longer the worst nodes at ff, -40 C.
   * - R4-3
     - The pair drains were 1.98 to 2.21 ohm from the coil port in the RC extraction, while the trunk model assumed a landing at the core's centre that no trunk reached.
     - serious
     - The coil's leads land on two met5 spines, 19.2 um wide, over the pfet pair, 53.5 um above the trunks' centre line. The spines run down over both pairs and through the other net's trunk to the nfet pair, each row's drains are strapped on met4 under its spine, and the trunks leave the spines for both halves of the bank. design/vco_trunks.sp carries the spine and trunk resistance as the kit's met4 and met5 resistors and their partial inductance (51 pH a pair from himmel/coil's segment sums). The landing is 0.058 to 0.088 ohm from the pfet drains but 0.178 to 0.207 ohm from the nfet drains, over the 0.1 ohm aim (signoff/pending, vco_core_landing).
     - core_margin (signoff/vco_core.toml), startup_margin, ``make rc``
   * - R4-4
     - The tail diode was a separate island with other finger widths, the pair rows had taps only at their ends, and nothing guarded the pair from the bank.
     - moderate
     - The gate diode's four fingers sit among the mirror's 58 at one finger width, placed symmetrically, with a dummy at each end. Rings of substrate taps surround each pair block and the tail block, so a ring lies between each pair and the bank, and a tap row runs the length of the band.
     - LVS (signoff/vco_core.toml), bias_before_kick and the tail current printed by the system bench
   * - R4-5
     - The density and antenna decks had never run on the core, and chip fill could land inside the tank unequally.
     - moderate
     - Magic's antennacheck and the kit's density deck run once on the drawn core. The datasheet states a fill keep-out over the core and the coil.
     - ``make layout-checks`` (doc/crossings.rst): no antenna violation, no density item
   * - R4-6
     - The IBIAS transmission gate dropped 0.605 V at ss, 1.62 V, -40 C and left the reference in triode, so IBIAS moved with VDD and the frequency with it (106.9 MHz/V).
     - serious
     - The reference diode and its copy are switched at their sources, so nothing sits in series with the pin, which runs at 0.75 to 0.79 V at ss (system bench).
     - supply_pushing (stretch) at every corner
   * - R4-8
     - The divider's schematic at ff, -40 C put qb at 2.208 V and x at 2.185 and -0.271 V, from clock feedthrough on floating nodes, and no row read them.
     - serious
     - The stress bench reads every MOSFET of the netlist that is built (pair, tail, bank, buffer and divider, 666 devices), and a device it cannot read fails the row. The divider's clocked pfet is at VDD, b2 is precharged with y, and a weak keeper holds qb. The worst node at ff is still the divider's a1 at a clock edge.
     - device_stress (still missed, signoff/pending), junction_forward
   * - R4-18
     - With the diode opened at its source the pin has no DC path in power-down, and at release every gate on the line started near VDD, so the tail overshot before the kick.
     - serious
     - The copies' gate line is cut from the pin by a low-threshold nfet and held at VSS in power-down. The bench's IBIAS source is a pfet mirror with its compliance. The system bench prints the peak tail current after release against its settled value (1.0013 at ss, -40 C and 85 C) and the pin's running voltage, and the power-down bench the pin's power-down voltage.
     - system and powerdown benches, bias_before_kick
   * - R4-20
     - Leads and trunks carry 75 to 100 pH per 100 um, 4 to 5% of the coil, in no netlist.
     - serious
     - The coil's leads from the winding to the landing (115.5 um) are part of design/coil_geometry.toml, so the model counts them. With them the search picks one turn, 720 um across, at Q 11.88. The spine and trunk inductance is in design/vco_trunks.sp.
     - code_in_band, startup_margin, coil_wheeler (the winding alone against modified Wheeler)
   * - R4-21
     - A code-driver rail from a weak ladder with large decoupling would settle with a 146 ns time constant.
     - moderate
     - The rail is the ladder's 13/14 tap, about 450 ohm with 2.9 pF, 1.3 ns.
     - rail_before_kick (system bench): the rail within 1% of its final value before the kick at ss, -40 C, code 31
   * - R5-1
     - No CLK2G5 load was stated. At ff, 1.62 V, -40 C the duty is 46.8% at 20 fF and 45.0% at 50 fF (steady bench to 150 ns, extracted core).
     - moderate
     - 20 fF at most is stated, and carried in the benches.
     - duty_cycle
