* device stress at codes 0, 31 and 30: every MOSFET of the macro, read by himmel.measure stress
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=0 ion=1 tkick=30n

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xibias ibias vbench 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code
vpdsrc pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd pdsrc pd 200
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xkick tankp tankn 0 bench_kick
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

.control
* every node is kept, because the devices to read come from the netlist that this run simulates
* each run goes to a raw file and is dropped before the next, to hold memory to one run
set filetype=binary
foreach code 0 31 30
  alterparam code=$code
  reset
  tran 5p 120n 0 5p
  write stress{$code}.raw
  destroy all
end
.endc
