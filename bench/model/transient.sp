* oscillator model: whole macro restarted from its settled state, tank frequency at code @code@
.include @header@
.include @netlist@
.include @root@/design/himmel_tank.sp
.include @root@/bench/fixtures.inc
.include @conditions@
.param code=@code@ ion=1

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xibias ibias vbench 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code
vpd pd 0 0
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)
tran @step@ @stop@ 0 @step@ uic
wrdata @tag@.txt v(tankp) v(tankn)
.endc
