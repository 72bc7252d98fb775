* device stress at codes 0, 31 and 30: largest device voltage and most forward junction, once the bias has settled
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
save v(tankp) v(tankn) v(xdut.xcore.tail) v(xdut.xcore.xpair_gaten1) v(xdut.xcore.xpair_gaten2) v(vdd)
+ v(xdut.xcore.xbank_xs0a_xp) v(xdut.xcore.xbank_xs0a_xn) v(code0)

* the switch nodes settle within about 60 ns of release, so stress is read over 100 to 120 ns
* the figures from release to 100 ns are printed beside them
define most(a, b) (a + b + abs(a - b))/2
set device_list = 0
set junction_list = -1
set gate_body_list = 0
set device_start_list = 0
set junction_start_list = -1

foreach code 0 31 30
  alterparam code=$code
  reset
  tran 5p 120n 0 5p
  let supply = v(vdd)
  let tp = v(tankp)
  let tn = v(tankn)
  let tail = v(xdut.xcore.tail)
  let g1 = v(xdut.xcore.xpair_gaten1)
  let g2 = v(xdut.xcore.xpair_gaten2)

  * pair and tail
  let pair = most(most(abs(tp - tail), abs(tn - tail)), most(abs(g1 - tp), abs(g2 - tn)))
  let pair = most(pair, most(most(abs(g1 - tail), abs(g2 - tail)), most(abs(g1), abs(g2))))
  let pair = most(pair, most(most(abs(supply - tp), abs(supply - tn)), most(abs(tp - tn), abs(tail))))

  * the bit-0 slice, off at codes 0 and 30 and on at code 31: every slice is the same unit, and the
  * extracted netlist names the nodes of this one alone
  * each terminal pair and each terminal to the body at vss, the gate included
  let gate = v(code0)
  let node_p = v(xdut.xcore.xbank_xs0a_xp)
  let node_n = v(xdut.xcore.xbank_xs0a_xn)
  let switch = most(abs(node_p - node_n), most(abs(gate - node_p), abs(gate - node_n)))
  let switch = most(switch, most(abs(node_p), abs(node_n)))
  let gate_body = abs(gate)
  let switch = most(switch, gate_body)
  let junction = most(most(tp - supply, tn - supply), most(-node_p, -node_n))
  let device = most(pair, switch)

  meas tran pair_v max pair from=100n to=120n > /dev/null
  meas tran switch_v max switch from=100n to=120n > /dev/null
  meas tran device_v max device from=100n to=120n > /dev/null
  meas tran junction_v max junction from=100n to=120n > /dev/null
  meas tran gate_body_v max gate_body from=100n to=120n > /dev/null
  meas tran device_start_v max device from=1.1n to=100n > /dev/null
  meas tran junction_start_v max junction from=1.1n to=100n > /dev/null
  echo "code $code: pair $&pair_v V, switch $&switch_v V, junction $&junction_v V, gate to body $&gate_body_v V; before 100 ns $&device_start_v V and $&junction_start_v V"
  set device_list = ( $device_list $&device_v )
  set gate_body_list = ( $gate_body_list $&gate_body_v )
  set junction_list = ( $junction_list $&junction_v )
  set device_start_list = ( $device_start_list $&device_start_v )
  set junction_start_list = ( $junction_start_list $&junction_start_v )
end

* worst over the three codes
let max_device_v = 0
let junction_forward_v = -1
let max_device_start_v = 0
let gate_body_v = 0
let junction_forward_start_v = -1
foreach value $device_list
  let max_device_v = max(max_device_v, $value)
end
foreach value $gate_body_list
  let gate_body_v = max(gate_body_v, $value)
end
foreach value $junction_list
  let junction_forward_v = max(junction_forward_v, $value)
end
foreach value $device_start_list
  let max_device_start_v = max(max_device_start_v, $value)
end
foreach value $junction_start_list
  let junction_forward_start_v = max(junction_forward_start_v, $value)
end
print max_device_v junction_forward_v gate_body_v max_device_start_v junction_forward_start_v
.endc
