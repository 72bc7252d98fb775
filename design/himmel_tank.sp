.subckt himmel_tank vdd vss ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn

* coil and the drawn core's trunks
xcoil coilp coiln vss coil
xtrunks coilp coiln tankp tankn vco_trunks

* oscillator core
xcore tankp tankn ibias code0 code1 code2 code3 code4 pd vdd vss vco_core

* buffer taps, 50 um of met3
cwirep tankp vss 6f
cwiren tankn vss 6f
xbuffer tankp tankn clk2g5 pd vdd vss vco_buffer

* clock to divider, 100 um of met2
cwireclk clk2g5 vss 20f
xdivider clk2g5 clkdiv pd vdd vss vco_div2
.ends himmel_tank
