* start-up margin of the drawn core at code 31, with the coil, the core's trunks and the buffer input
.include ../design/coil.sp
.include ../design/vco_trunks.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=31 ion=1 wiring_r=1

vdd vdd 0 {vdd}
xibias ibias vdd 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code
vpd pd 0 0

xcoil coilp coiln 0 coil
xtrunks coilp coiln tankp tankn vco_trunks wiring_r={wiring_r}
xcore tankp tankn ibias code0 code1 code2 code3 code4 pd vdd 0 vco_core

* buffer input
xbufp tankp 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 25 fF, the buffer's coupling MIM in series with its stage, and its tap wire
xbufn tankn 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* test current into the tank
itest tankn tankp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)
ac lin 401 1.6e9 3.6e9
let y = 1/(v(tankp)-v(tankn))
wrdata on31.txt y

alterparam ion=0
reset
ac lin 401 1.6e9 3.6e9
let y = 1/(v(tankp)-v(tankn))
wrdata off31.txt y
.endc
