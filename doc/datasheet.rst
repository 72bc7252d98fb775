himmel-tank
===========

himmel-tank is a 2.5 GHz LC oscillator hard macro on SKY130 for the transmit PLL of a network chip. A complementary cross-coupled pair drives a symmetric octagonal coil of 2.0 nH, and a 5-bit binary MIM bank sets the frequency in steps of about 0.5%. A self-biased buffer turns the tank swing into a CMOS clock (CLK2G5), and a TSPC flip-flop divides it by two (CLKDIV). PD stops every static current, and a wake-up counter raises CLK_OK at the 16th CLK_REF edge after PD is released. The macro starts in every mismatch sample at 1.62 V on the slow corner.

Block diagram
-------------

::

                     VDD
                      |
           pfet pair, DC cross-coupled
      TANKP ---------+--------- TANKN ---- coil, 2.0 nH, Q 11.9, one turn (not drawn)
           nfet pair, gates coupled through MIM
                      | TAIL
           1:58 tail mirror on a pre-mirror, power-down switches
                      |
                     VSS

      bank: 31 unit slices on TANKP/TANKN, CODE[4:0]
      TANKP/TANKN --MIM--> buffer --> CLK2G5 --> divide-by-2 --> CLKDIV
      CLK_REF, PD --> wake-up counter --> CLK_OK

The pair, the tail and the bank form the drawn core (vco_core, 652.5 by 319.2 um). The coil is one turn, 720 um across and 24.4 um wide on met4 and met5 in parallel, over a patterned shield. Its leads land on the core at two met5 spines over the pfet pair, 53.5 um above the centre of the tank trunks, and are 115.5 um long (10 um clear of the core and 105.5 um over it). The coil's model counts them. From the landing the spines run down to the nfet pair, and the tank trunks run from the spines to both halves of the bank on met4 and met5 in parallel, 18 um wide. The buffer and the divider are placed beside the core.

Chip fill must be kept out of the core and of the coil with its leads, on every layer from diffusion to met5. The core carries no fill of its own, and its metal densities are 1 to 12% (the kit's density deck, run on the drawn core). The figures include no fill, so fill near the tank would add capacitance that no figure holds and that differs between TANKP and TANKN.

.. image:: vco_core.png
   :width: 480

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - input
     - 100 uA reference current, sunk into the reference diode. The pin runs at 0.71 to 0.80 V over the corners, so the source must hold 100 uA into 0.80 V (0.82 V of headroom at 1.62 V). In power-down the diode is switched off at its source, the pin sinks under 1 nA and rises to the source's own supply, so the source may stay on.
   * - PD
     - input
     - power-down, active high, asynchronous. PD must be held high until VDD is within range, because the counter has no reset of its own.
   * - CODE[4:0]
     - input
     - bank code, static CMOS levels. Frequency falls as the code rises.
   * - CLK_REF
     - input
     - 100 MHz reference clock for the wake-up counter. It may keep running in power-down.
   * - CLK2G5
     - output
     - buffered tank clock, CMOS, parked low in power-down. It drives at most 20 fF.
   * - CLKDIV
     - output
     - divided clock, 1.25 GHz at code 16 and typical conditions, CMOS
   * - CLK_OK
     - output
     - high from the 16th CLK_REF rising edge after PD is released. It falls at once when PD rises.
   * - TANKP, TANKN
     - analog
     - tank nodes, for test only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - IBIAS
     -
     - 100
     -
     - uA
   * - IBIAS source compliance, from VDD
     - 0.82
     -
     -
     - V
   * - CLK_REF frequency
     -
     - 100
     -
     - MHz
   * - CLKDIV load
     -
     - 26
     -
     - fF
   * - CLK2G5 load
     -
     -
     - 20
     - fF

The process corners are tt at 1.8 V and 27 C, ss at 1.62 V and ff at 1.98 V, each at -40 and 85 C where a characteristic is specified at both ends. Resistors and capacitors follow the devices (high at ss, low at ff), and the coil's model follows the back end.

Electrical characteristics
--------------------------

The table below is generated from the sign-off run named in its first line (`signoff run signoff/himmel_tank.toml` and `signoff run signoff/vco_core.toml`, as .ci/run makes them). Min and Max are taken over every corner, temperature and mismatch sample that the characteristic is specified at, and Typ over the tt points. The view column tells whether a figure comes from the extracted core (Magic's capacitance extraction with the trunks as the kit's metal resistors), a schematic, the logic or the Python model.

.. include:: characteristics.rst

The largest device voltage exceeds the 1.98 V limit at ff, 1.98 V and -40 C, where the supply equals the limit, so nodes that edges or the tank push past a rail fail it: the divider's inner nodes at clock edges, the buffer's second stage, and the nfet pair's drains, which the tank lifts over VDD. Supply pushing, a stretch figure, is 10.6 MHz/V or less at every corner.

Frequency against code
----------------------

.. image:: frequency_code.png
   :width: 480

The bank reaches 2.5 GHz at every corner and at both temperature ends, with codes to spare on either side. The curves are the model's, built on the extracted core. The step between adjacent codes is about 0.5%, and the largest transition, from code 15 to code 16, keeps its sign over 30 mismatch samples at ss and ff.

Start-up margin
---------------

.. image:: startup_margin.png
   :width: 480

The start-up margin is the core's negative conductance over the tank loss at code 31, where the bank's on switches load the tank most. It is read from a small-signal run of each mismatch sample at ss, 1.62 V.

Power-down and wake-up
----------------------

While PD is high the tail mirror, its pre-mirror, the bank's bias ladder and the buffer's self-bias are off, the reference diode is switched off at its source, so IBIAS draws under 1 nA, and CLK2G5 is parked low. The copies' gate line is held at VSS, so at release the tail rises to its running current without overshoot (peak over settled 1.0014 or less, system bench, extracted core). The counter's flip-flops are clocked from CLK_REF or PD, so the clock is parked high and CLK_REF may keep running. The power-down current adds the macro's current from a 50 us run to the synthesised counter's current from a run of its own with CLK_REF at 100 MHz. The kit's standard-cell netlists carry no junction areas, so the counter's junction leakage is left out.

When PD falls, the tail bias settles within the 30 ns that the bench leaves before its 1 mV kick. The buffer's release leaves about 1.5 mV on the tank (system bench, ss, 85 C, extracted core), which decays before the bias is up, and the tank then grows from what remains, so the wake-up figure starts from less than 1 mV. The counter counts CLK_REF rising edges from the release and raises CLK_OK at the 16th. A release can only make a falling edge on the parked-high clock, so the count is the same in either phase of CLK_REF.

.. image:: wakeup.png
   :width: 480

Phase noise
-----------

.. image:: phase_noise.png
   :width: 480

Phase noise is an estimate from the Leeson expression with the tank's noise factor, Q and amplitude taken from .noise and small-signal runs of the transistors at each corner. It leaves out the low-frequency noise of the tail current and of VBN, which reaches the frequency through the oscillator's sensitivity to its bias, tail noise converted around twice the oscillation frequency and flicker noise up-conversion. These paths can dominate at 1 MHz, so the estimate is no bound on the real phase noise.

Limitations
-----------

- The largest device voltage at ff, 1.98 V and -40 C is over the 1.98 V limit, as described above (doc/failures.rst).
- On Magic's resistance extraction the core's start-up margin is about 11% lower and its frequency up to 1.1% lower than in the figures here, which use its capacitance extraction (doc/crossings.rst).
- The buffer and the divider are simulated as schematics with estimated wire loads. Only the core is drawn and extracted in the macro's figures. The divider has a drawing of its own that passes DRC and LVS, but its extracted wiring slows CLKDIV at ss, so it is not used yet.
- The coil is a lumped pi-model from the project's own inductor code. It is not drawn, and no field solver was run on it.
- Phase noise is an estimate that leaves out the noise of a clocked circuit, which ngspice cannot simulate, and the conversion of low-frequency bias noise into frequency, so it is no bound on the real figure.
- The kit's standard-cell netlists carry no junction areas, so the counter's share of the power-down current leaves out junction leakage.
- A release within about 0.4 ns after a CLK_REF rising edge puts CLK_OK just past 160 ns from the release, although it still rises at the 16th edge.
- A release within a gate delay before a CLK_REF rising edge can leave a short low pulse on the gated clock. Only the synchroniser's first stage, whose reset is removed in the same window, can see it.
