* whole macro with the wake-up counter: release, start-up from a 1 mV kick, divided clock and clk_ok
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=16 ion=1 trelease=10n tkick=40n
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xibias ibias vbench 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code

* reference clock, 100 MHz
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xrclk clk_src clk_ref 0 sky130_fd_pr__res_high_po w=1.41 l=2
xcclk clk_ref 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* power-down, released between clock edges
vpd pd_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
xrpd pd_src pd 0 sky130_fd_pr__res_high_po w=1.41 l=2

* macro and loads
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xkick tankp tankn 0 bench_kick
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
cclk2g5 clk2g5 0 20f $ the stated CLK2G5 load, the same at every corner

* tail current probe
* A copy of the mirror device reads the current that the bias sets, because the extracted
* mirror's fingers have no fixed names to save. Its gate follows the mirror gate through 1 ns
* of smoothing, which keeps the running tank's 2 f0 ripple out of the peak, and its drain sits
* at the running tail voltage.
etailgate tailprobe_buffer 0 xdut.xcore.xtail_tailgate 0 1
rtailprobe tailprobe_buffer tailprobe_gate 1k
ctailprobe tailprobe_gate 0 1p
vtailprobe tailprobe_drain 0 0.3
xtailprobe tailprobe_drain tailprobe_gate 0 0 sky130_fd_pr__nfet_01v8 w=1160 l=0.5 nf=58 ad=168.2 as=174 pd=1176.82 ps=1217.4

* wake-up counter on the macro's vdd
* The bridges of d_cosim draw nothing from any node, so only the receiving
* inverter loads vdd here. The counter's own current is counted on kit cells
* in the power-down bench.
xcounter clk_ref pd clk_ok vdd 0 bench_counter

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(clk2g5) v(clkdiv) v(clk_ok) v(xdut.xcore.xtail_tailgate)
save v(xdut.xcore.xbank_rail)
save i(vtailprobe) v(ibias)
tran 2p 185n 0 2p

* bias settled before the kick
* the mirror gate within 10 mV of its final value holds the tail current within about 10%
meas tran gate_final avg v(xdut.xcore.xtail_tailgate) from=175n to=185n > /dev/null
let gate_band = gate_final - 0.01
meas tran bias_settled when v(xdut.xcore.xtail_tailgate)=$&gate_band rise=1 td=10n > /dev/null
let bias_settle_ns = (bias_settled - 10n)*1e9
print bias_settle_ns

* code driver rail within 1% of its final value at the kick, 30 ns after release
meas tran rail_final avg v(xdut.xcore.xbank_rail) from=175n to=185n > /dev/null
let rail_error = 100*abs(v(xdut.xcore.xbank_rail) - rail_final)/rail_final
meas tran rail_error_pct find rail_error at=40n > /dev/null
print rail_error_pct

* tail current after release against its settled value, and the ibias pin running
meas tran tail_peak min i(vtailprobe) from=10n to=185n > /dev/null
meas tran tail_settled avg i(vtailprobe) from=175n to=185n > /dev/null
meas tran ibias_pin avg v(ibias) from=175n to=185n > /dev/null
let tail_peak_ma = -tail_peak*1e3
let tail_final_ma = -tail_settled*1e3
let tail_overshoot = tail_peak/tail_settled
let ibias_pin_v = ibias_pin
print tail_peak_ma tail_final_ma tail_overshoot ibias_pin_v

linearize v(tankp) v(tankn) v(clk2g5) v(clkdiv) v(clk_ok)
wrdata system.txt v(tankp) v(tankn) v(clk2g5) v(clkdiv) v(clk_ok)
.endc
