* power-down current: macro running, then pd, with the reference current left on, and the wake-up counter on kit cells with clk_ref running
.include ../design/himmel_tank.sp
.include ../build/gates/wakeup_counter.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=16 ion=1 tkick=25n
.param counter_run=0

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xibias ibias_src vbench 0 bench_ibias
vibias ibias_src ibias 0
xcode code0 code1 code2 code3 code4 0 bench_code
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xkick tankp tankn 0 bench_kick
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* power-down, released for the macro run, held for the counter run
vpdsrc pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd*counter_run} 40n {vdd*counter_run} 40.1n {vdd})
rpd pdsrc pd 200

* reference clock, 100 MHz, still for the macro run
vclk clk_src 0 pulse(0 {vdd*counter_run} 5n 100p 100p 4.9n 10n)
xrclk clk_src clk_ref 0 sky130_fd_pr__res_high_po w=1.41 l=2 $ about 700 ohm, a clock tree driver
xcclk clk_ref 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF of pin and wire

* wake-up counter from the macro's vdd
* ngspice's .if spoils the kit's parameters here, so the counter stays in the
* macro run too, still, and its branch is taken out of that run's current.
vcounter vdd counter_vdd 0
xcounter clk_ref pd clk_ok counter_vdd 0 wakeup_counter
xcok clk_ok 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 fF of output wire

.control
save i(vdd) i(vibias) i(vcounter) v(tankp) v(tankn) v(ibias)

* macro run, less the counter's branch
tran 10p 50.04u 0 2n
meas tran running pp v(tankp) from=35n to=40n > /dev/null
meas tran vdd_late avg i(vdd) from=40.04u to=50.04u > /dev/null
meas tran pin_late avg i(vibias) from=40.04u to=50.04u > /dev/null
meas tran counter_late avg i(vcounter) from=40.04u to=50.04u > /dev/null
meas tran vdd_early avg i(vdd) from=30.04u to=40.04u > /dev/null
meas tran pin_early avg i(vibias) from=30.04u to=40.04u > /dev/null
meas tran counter_early avg i(vcounter) from=30.04u to=40.04u > /dev/null
meas tran pin_level avg v(ibias) from=40.04u to=50.04u > /dev/null
let running_v = running
let macro_ua = (-vdd_late - counter_late + pin_late)*1e6
let macro_30us_ua = (-vdd_early - counter_early + pin_early)*1e6
let pin_ua = pin_late*1e6
let pin_pd_v = pin_level
set macro_plot = $curplot

* counter run
* A 50 us run with clk_ref switching would take far longer, so the counter's
* current is taken from a short run of its own, in power-down from the start,
* over 20 clock periods after the first 10.
alterparam counter_run=1
reset
save i(vcounter) v(clk_ref) v(pd)
tran 10p 300n 0 20p
meas tran pd_held min v(pd) from=0 to=300n > /dev/null
meas tran clock_swing pp v(clk_ref) from=100n to=300n > /dev/null
meas tran counter_pd avg i(vcounter) from=100n to=300n > /dev/null
let pd_held_v = pd_held
let clock_swing_v = clock_swing
let counter_ua = counter_pd*1e6

* The figure adds the macro's current from the long run to the counter's from
* the short one. The kit's cell netlists carry no junction areas, so the
* counter's junction leakage is missing from its part.
let ipd_macro_ua = {$macro_plot}.macro_ua
let ipd_counter_ua = counter_ua
let ipd_ua = ipd_macro_ua + ipd_counter_ua
let ipd_30us_ua = {$macro_plot}.macro_30us_ua + ipd_counter_ua
let pin_ua = {$macro_plot}.pin_ua
let running_v = {$macro_plot}.running_v
let pin_pd_v = {$macro_plot}.pin_pd_v
print running_v pd_held_v clock_swing_v ipd_macro_ua ipd_counter_ua ipd_ua ipd_30us_ua pin_ua pin_pd_v
.endc
