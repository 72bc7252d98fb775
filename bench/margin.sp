* start-up margin: core negative conductance over tank loss at codes 0 and 31
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=0 ion=1

vdd vdd 0 {vdd}
xibias ibias vdd 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code
vpd pd 0 0
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
cclkdiv clkdiv 0 30f

* test current into the tank
itest tankn tankp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(xdut.xcore.tail) i(vdd)
op
let tail_vds_v = v(xdut.xcore.tail)
let idd_on = -i(vdd)
set idd_on = "$&idd_on"
print tail_vds_v

alterparam ion=1
alterparam code=0
reset
ac lin 321 2.0e9 3.6e9
let y = 1/(v(tankp)-v(tankn))
wrdata on0.txt y

alterparam ion=0
reset
op
let itail_ma = ($idd_on + i(vdd))*1e3
print itail_ma
ac lin 321 2.0e9 3.6e9
let y = 1/(v(tankp)-v(tankn))
wrdata off0.txt y

alterparam ion=1
alterparam code=31
reset
ac lin 321 2.0e9 3.6e9
let y = 1/(v(tankp)-v(tankn))
wrdata on31.txt y

alterparam ion=0
reset
ac lin 321 2.0e9 3.6e9
let y = 1/(v(tankp)-v(tankn))
wrdata off31.txt y
.endc
