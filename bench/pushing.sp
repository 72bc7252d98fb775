himmel-tank supply pushing at the nominal code
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=16 ion=1 tkick=0.2n
.csparam vdd={vdd}

vdd vdd 0 {vdd}
xibias ibias_src vdd 0 bench_ibias
vibias ibias_src ibias 0
xcode code0 code1 code2 code3 code4 0 bench_code

* power-down held low from the start, so the tail bias is settled in the operating point
vpd pd_src 0 0
xrpd pd_src pd 0 sky130_fd_pr__res_high_po w=1.41 l=2 $ about 700 ohm, a logic driver

xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xkick tankp tankn 0 bench_kick
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ about 30 fF, the divider's load

.control
set num_threads=1
save v(tankp) v(tankn) i(vibias) v(ibias)

* constants live in the const plot, which every later plot can read
* each run ends at 150 ns, once the pair bias and the bank's mid-supply node have settled
let target = 2.5e9
let floor = 0.2
let stop_time = 150n
let fine_start = 144n
let window_start = 144.2n
let supply_step = 0.1
let raised_vdd = vdd + supply_step
set raised_vdd = "$&raised_vdd"

set failed = 0
set nominal_done = 0

foreach supply $&vdd $raised_vdd
  if $failed = 0
    alterparam vdd = $supply
    reset

    * the step limit is read again on resume: unlimited before the window, 2 ps inside it
    set nostepsizelimit
    delete all
    stop when time > $&fine_start
    tran 2p $&stop_time $&fine_start
    unset nostepsizelimit
    delete all
    resume

    * ten periods from interpolated zero crossings, and the floor crossing, which fails in a tank that never starts
    let vd = v(tankp) - v(tankn)
    * meas rounds its result to seven digits, so the ten periods are taken as one trig-targ interval
    let floor_rise = -1
    let first_rise = -1
    let ten_periods = -1
    let swing_high = 0
    let swing_low = 0
    meas tran floor_rise when vd=$&floor rise=1 td=$&window_start > /dev/null
    meas tran first_rise when vd=0 rise=1 td=$&window_start > /dev/null
    meas tran ten_periods trig vd val=0 rise=1 td=$&window_start targ vd val=0 rise=11 td=$&window_start > /dev/null
    if (floor_rise > 0) & (first_rise > 0) & (ten_periods > 0)
      let last_rise = first_rise + ten_periods
      meas tran swing_high max vd from=$&first_rise to=$&last_rise > /dev/null
      meas tran swing_low min vd from=$&first_rise to=$&last_rise > /dev/null
    end

    * a tank below the floor gives no frequency
    * the offset from 2.5 GHz is kept, since a variable holds only six digits
    if (swing_high > floor) & (-swing_low > floor)
      let offset = 10 / ten_periods - target
      meas tran pin_current avg i(vibias) from=$&first_rise to=$&last_rise > /dev/null
      meas tran pin_voltage avg v(ibias) from=$&first_rise to=$&last_rise > /dev/null
      let pin_ua = pin_current*1e6
      if $nominal_done = 0
        set nominal_offset = "$&offset"
        set nominal_pin_ua = "$&pin_ua"
        set nominal_pin_v = "$&pin_voltage"
      else
        set raised_offset = "$&offset"
        set raised_pin_ua = "$&pin_ua"
        set raised_pin_v = "$&pin_voltage"
      end
      set nominal_done = 1
    else
      set failed = 1
    end
  end
end

* figures, none if either run failed to start
if $failed = 0
  let f_vdd_mhz = (target + $nominal_offset) / 1e6
  let f_raised_mhz = (target + $raised_offset) / 1e6
  let mhz_per_v = abs($raised_offset - $nominal_offset) / supply_step / 1e6
  echo "f_vdd_mhz = $&f_vdd_mhz"
  echo "f_raised_mhz = $&f_raised_mhz"
  echo "mhz_per_v = $&mhz_per_v"
  echo "ibias_ua = $nominal_pin_ua"
  echo "ibias_raised_ua = $raised_pin_ua"
  echo "ibias_pin_v = $nominal_pin_v"
  echo "ibias_pin_raised_v = $raised_pin_v"
end
.endc
.end
