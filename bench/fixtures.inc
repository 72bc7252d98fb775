* shared bench fixtures

* pll bias stand-in
* a pfet mirror with a real compliance, so the pin rises to this supply when the macro opens its diode in power-down
.subckt bench_ibias out vdd vss
xmdiode nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ireference nb vss {100u*ion}
xmout out nb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bench_ibias

* static code pins through 1 kohm
.subckt bench_code code0 code1 code2 code3 code4 vss
vbit0 drive0 vss {vdd*(floor(code/1)-2*floor(code/2))}
vbit1 drive1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 drive2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 drive3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 drive4 vss {vdd*(floor(code/16)-2*floor(code/32))}
rbit0 drive0 code0 1k
rbit1 drive1 code1 1k
rbit2 drive2 code2 1k
rbit3 drive3 code3 1k
rbit4 drive4 code4 1k
.ends bench_code

* differential kick of about 1 mV on a 4 pF a side tank
* a 0.2 V step with a 100 ps edge through 10.6 fF moves each side by 0.5 mV
.subckt bench_kick tankp tankn vss
vkickp stepp vss pwl(0 0 {tkick} 0 {tkick+100p} 0.2)
vkickn stepn vss pwl(0 0 {tkick} 0 {tkick+100p} -0.2)
xckp stepp tankp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xckn stepn tankn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends bench_kick

* wake-up counter in d_cosim, with its output driver and a receiving inverter
* one input threshold at vdd/2, because an unknown band makes Icarus see two clock edges
* the vectors map onto the module's ports in their declaration order
.subckt bench_counter clk_ref pd clk_ok vdd vss
ain [clk_ref pd] [clk_ref_d pd_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acounter [clk_ref_d pd_d] [clk_ok_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wakeup_counter.vvp"] delay=10p
aout [clk_ok_d] [clk_ok_drv] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xrout clk_ok_drv clk_ok vss sky130_fd_pr__res_high_po w=1.41 l=3 $ about 1 kohm, a small output buffer
xcout clk_ok vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 10 fF of output wire
xmn clk_okb clk_ok vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum inverter as the receiver
xmp clk_okb clk_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_counter
