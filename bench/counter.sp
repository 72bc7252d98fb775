himmel-tank wake-up counter through d_cosim
.param vdd=1.8
.csparam vdd={vdd}
.include fixtures.inc

vdd vdd 0 {vdd}

* reference clock, 100 MHz, rising at 5 ns and every 10 ns after
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xrclk clk_src clk_ref 0 sky130_fd_pr__res_high_po w=1.41 l=2 $ about 700 ohm, a clock tree driver
xcclk clk_ref 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF of pin and wire

* power-down releases
* 50 ns at a falling edge, then a 5 ns pulse 2 ns after the clk_ref edge at 305 ns,
* released in the low phase, then releases 2 ns and 0.5 ns after a rising edge,
* 0.5 ns before one and 0.5 ns before a falling edge
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 307n 0 307.1n {vdd} 312n {vdd} 312.1n 0
+ 500n 0 500.1n {vdd} 557n {vdd} 557.1n 0
+ 750n 0 750.1n {vdd} 805.5n {vdd} 805.6n 0
+ 1000n 0 1000.1n {vdd} 1054.5n {vdd} 1054.6n 0
+ 1250n 0 1250.1n {vdd} 1309.5n {vdd} 1309.6n 0)
xrpd pd_src pd 0 sky130_fd_pr__res_high_po w=1.41 l=2 $ about 700 ohm, as the clock
xcpd pd 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF of pin and wire

* counter, its output driver and the receiving inverter
xcounter clk_ref pd clk_ok vdd 0 bench_counter

.control
set num_threads=1
save pd clk_ok
tran 2p 1480n 0 2p

* meas output goes to /dev/null so that only the figures are printed
let half = vdd / 2
meas tran pulse_rise when v(pd)=$&half rise=1 td=300n > /dev/null
meas tran clk_ok_fall when v(clk_ok)=$&half fall=1 td=300n > /dev/null
let clk_ok_fall_ns = (clk_ok_fall - pulse_rise) * 1e9

* release to clk_ok for every release
* clk_ok_ns is the one furthest from the middle of the 150 to 160 ns window.
* A missed clk_ok leaves its time at 0, which is far outside.
let clk_ok_ns = 155
let clk_ok_early_ns = 1e3
let clk_ok_late_ns = 0
foreach release 1 2 3 4 5 6
  let released = 0
  let ready = 0
  meas tran released when v(pd)=$&half fall=$release > /dev/null
  meas tran ready when v(clk_ok)=$&half rise=1 td=$&released > /dev/null
  let delay_ns = (ready - released) * 1e9
  echo "release $release at $&released s: clk_ok after $&delay_ns ns"
  if abs(delay_ns - 155) > abs(clk_ok_ns - 155)
    let clk_ok_ns = delay_ns
  end
  if delay_ns < clk_ok_early_ns
    let clk_ok_early_ns = delay_ns
  end
  if delay_ns > clk_ok_late_ns
    let clk_ok_late_ns = delay_ns
  end
end

echo "clk_ok_ns = $&clk_ok_ns"
echo "clk_ok_early_ns = $&clk_ok_early_ns"
echo "clk_ok_late_ns = $&clk_ok_late_ns"
echo "clk_ok_fall_ns = $&clk_ok_fall_ns"
.endc
.end
