Crossings outside the corners
=============================

The locked corners pair each process end with one end of the other ranges. The ss corner has 1.62 V, -40 C and high resistance and capacitance (beol_skew +1), and the ff corner has 1.98 V, 85 C and low resistance and capacitance (beol_skew -1). The specification's ranges also allow the crossings below, and the short bench of every block is run at each of them once, outside CI.

Corners
-------

bench/crossings.toml includes signoff/himmel_tank.toml and adds three corners. Slow and cold is the locked ss corner itself, so every sign-off covers it, and it is run here beside the crossings for comparison.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - res and cap
     - beol_skew
     - crossing
   * - ss (locked)
     - ss
     - 1.62 V
     - high
     - +1
     - slow and cold
   * - ff_lowvdd
     - ff
     - 1.62 V
     - low
     - -1
     - fast and hot at low supply
   * - ss_lowrc
     - ss
     - 1.62 V
     - low
     - -1
     - slow devices, low R and C
   * - ff_highrc
     - ff
     - 1.98 V
     - high
     - +1
     - fast devices, high R and C

Every corner is run at -40 C and 85 C. The file also holds one project row for each figure (crossing_startup_margin, crossing_buffer_stability, crossing_buffer_quiet, crossing_buffer_startup, crossing_divider_toggle, crossing_counter_clk_ok, crossing_counter_pd_clear and crossing_code_in_band), each with the limit of the locked or project row that it mirrors.

Running
-------

``make crossings`` runs three ``signoff sim`` calls on bench/crossings.toml into build/crossings (set CROSSINGS_OUT to move it): the margin bench with 5 mismatch samples, the buffer, divider and counter benches (bufloop, bufquiet, bufstart, divider, counter) without mismatch, and the tuning bench at the two passives crossings only. ``--corner`` puts every row of those benches on the crossing corners, the locked rows too, and ``--at temp=-40,85`` sets both temperatures. A ``signoff run`` of this file would also rerun every locked row at every corner, which is a whole sign-off and more, so the target is not written that way. Neither CI nor ``make check`` runs it.

The core (vco_core) is its Magic extraction (capacitance only) with the drawn trunks as the kit's metal resistors, and the coil is its lumped model. The buffer and divider are schematics with estimated wire loads. The counter bench simulates the logic through d_cosim with kit devices at its ports.

Results
-------

The figures come from ``make crossings`` of 2026-12-24. Every row held at every crossing. A margin figure is the lowest of the 5 samples.

.. list-table::
   :header-rows: 1

   * - block
     - bench and figure
     - limit
     - corner
     - -40 C
     - 85 C
     - view
   * - core
     - margin, startup_margin
     - at least 2.0
     - ss
     - 4.75
     - 3.11
     - extracted
   * -
     -
     -
     - ff_lowvdd
     - 7.30
     - 4.07
     - extracted
   * -
     -
     -
     - ss_lowrc
     - 6.94
     - 4.56
     - extracted
   * -
     -
     -
     - ff_highrc
     - 5.86
     - 3.15
     - extracted
   * - tank
     - tuning, best_error_pct (best code)
     - at most 0.5%
     - ss_lowrc
     - 0.174% (25)
     - 0.194% (25)
     - extracted
   * -
     -
     -
     - ff_highrc
     - 0.007% (7)
     - 0.029% (9)
     - extracted
   * - buffer
     - bufloop, phase_margin_deg (lower mode)
     - at least 45 deg
     - ss
     - 74.2
     - 74.2
     - schematic
   * -
     -
     -
     - ff_lowvdd
     - 82.0
     - 83.1
     - schematic
   * -
     -
     -
     - ss_lowrc
     - 70.0
     - 70.9
     - schematic
   * -
     -
     -
     - ff_highrc
     - 88.2
     - 88.9
     - schematic
   * - buffer
     - bufstart, settle_ns
     - at most 100 ns
     - ss
     - 5.9
     - 6.3
     - schematic
   * -
     -
     -
     - ff_lowvdd
     - 4.3
     - 4.5
     - schematic
   * -
     -
     -
     - ss_lowrc
     - 3.6
     - 3.8
     - schematic
   * -
     -
     -
     - ff_highrc
     - 7.1
     - 7.6
     - schematic
   * - buffer
     - bufquiet, out_transitions
     - 0
     - every corner
     - 0
     - 0
     - schematic
   * - divider
     - divider, div_ratio at 2.8 GHz
     - 1.99 to 2.01
     - every corner
     - 2.000
     - 2.000
     - schematic
   * - counter
     - counter, clk_ok_ns
     - 150 to 160 ns
     - every corner
     - 155.08 to 155.09
     - 155.08 to 155.09
     - logic with kit devices
   * - counter
     - counter, clk_ok_fall_ns
     - at most 2 ns
     - every corner
     - 0.078 to 0.087
     - 0.078 to 0.087
     - logic with kit devices

The margin bench also prints the small-signal frequency of the core with the coil at codes 0 and 31, and the tuning bench the transient frequencies on either side of 2.5 GHz. The spread over the 5 samples is under 2 MHz, and the table gives the lowest sample.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - code 0 (MHz)
     - code 31 (MHz)
     - tuning, nearest codes (MHz)
   * - ss
     - -40 C
     - 2702
     - 2243
     -
   * - ss
     - 85 C
     - 2698
     - 2238
     -
   * - ff_lowvdd
     - -40 C
     - 2928
     - 2481
     -
   * - ff_lowvdd
     - 85 C
     - 2926
     - 2479
     -
   * - ss_lowrc
     - -40 C
     - 2906
     - 2474
     - 2506.4 and 2495.7
   * - ss_lowrc
     - 85 C
     - 2906
     - 2474
     - 2505.9 and 2495.1
   * - ff_highrc
     - -40 C
     - 2723
     - 2248
     - 2514.3 and 2499.8
   * - ff_highrc
     - 85 C
     - 2719
     - 2242
     - 2513.8 and 2499.3

Margins at the crossings
------------------------

The lowest start-up margin of the crossings is 3.15 at ff_highrc and 85 C, close to the locked ss corner at 85 C (3.11 in this run, 3.01 over the 200 samples of the last sign-off). The bank reaches 2.5 GHz at both passives crossings, with code 25 at ss_lowrc and codes 7 and 9 at ff_highrc, so 6 codes remain above the first and 7 below the second. The buffer loop has its lowest phase margin at ss_lowrc and -40 C (70.0 deg in the common mode), and its self-bias settles slowest at ff_highrc and 85 C (7.6 ns). The divider and the counter do not move with the crossings.
