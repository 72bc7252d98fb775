* running macro at the nominal code: supply current and clock duty, after release at 1 ns
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=16 ion=1 tkick=30n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xibias ibias vbench 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code
vpdsrc pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd pdsrc pd 200
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xkick tankp tankn 0 bench_kick
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
cclk2g5 clk2g5 0 20f $ the stated CLK2G5 load, the same at every corner

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(clk2g5) i(vdd)
tran 2p 55n 0 2p
meas tran idd avg i(vdd) from=45n to=55n > /dev/null
let idd_ma = -idd*1e3
print idd_ma
linearize v(tankp) v(tankn) v(clk2g5)
wrdata steady.txt v(tankp) v(tankn) v(clk2g5)
.endc
