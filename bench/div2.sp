div2: drawn divider clocked by the buffer at 2.8 GHz, division ratio
.include ../design/vco_buffer.sp
.param vdd=1.8
.param beol_skew=0
.param fin=2.8G amp=0.3 rside=200 tstop=20n
.csparam vdd={vdd}
.csparam fin={fin}
.csparam tstop={tstop}

vsup vdd 0 {vdd}

* tank model, as in bufstart
xrep cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
irep cm 0 180u
xcm cm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vtankp swingp cm sin(0 {amp} {fin} 0 0 0)
vtankn swingn cm sin(0 {amp} {fin} 0 0 180)
rtankp swingp tankp {rside}
rtankn swingn tankn {rside}

* released from power-down at 1 ns
vpd pdsource 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rpd pdsource pd 1k

* driver, its clk2g5 pin load and the route to the divider (100 um of met2)
xbuf tankp tankn clk2g5 pd vdd 0 vco_buffer
cwire clk2g5 0 20f
cout clk2g5 0 20f

xdiv clk2g5 clkdiv pd vdd 0 vco_div2
cdiv clkdiv 0 30f

.control
save v(clk2g5) v(clkdiv)
tran 2p $&tstop 0 2p

* last 10 clkdiv periods against the clk2g5 periods in the same window
let half = vdd/2
let t0 = tstop - 22/fin
let first = -1
let last = -1
let inputfirst = -1
let inputlast = -1
meas tran first when v(clkdiv)=half rise=1 td=t0
meas tran last when v(clkdiv)=half rise=11 td=t0
meas tran inputfirst when v(clk2g5)=half rise=1 td=t0
meas tran inputlast when v(clk2g5)=half rise=21 td=t0
if first < 0 or last < 0 or inputfirst < 0 or inputlast < 0
  echo "div_ratio not measured: clk2g5 or clkdiv does not toggle at the end of the run"
else
  let div_ratio = ((last - first)/10)/((inputlast - inputfirst)/20)
  print div_ratio
end
.endc
.end
