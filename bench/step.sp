* bank step between codes 15 and 16: small-signal tank resonance of the biased core
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=15 ion=1

vdd vdd 0 {vdd}
xibias ibias vdd 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code
vpd pd 0 0
xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
cclkdiv clkdiv 0 30f

* test current into the tank
itest tankn tankp dc 0 ac 1

.control
save v(tankp) v(tankn)
op

* resonance where the tank susceptance crosses zero, read with 1 MHz steps
ac lin 1201 2.0e9 3.2e9
let susceptance = imag(1/(v(tankp)-v(tankn)))
meas ac f15 when susceptance=0 rise=1
set f15 = "$&f15"
alterparam code=16
reset
ac lin 1201 2.0e9 3.2e9
let susceptance = imag(1/(v(tankp)-v(tankn)))
meas ac f16 when susceptance=0 rise=1

* code 16 adds the bit-4 slices to codes 0 to 15, so the tank must step down
let f15_mhz = $f15*1e-6
let f16_mhz = f16*1e-6
let step_drop_pct = ($f15 - f16)/$f15*100
print f15_mhz f16_mhz step_drop_pct
.endc
