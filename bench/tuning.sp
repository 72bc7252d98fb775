himmel-tank bank code nearest 2.5 GHz
.include ../design/himmel_tank.sp
.include fixtures.inc
.param vdd=1.8 beol_skew=0 code=16 ion=1 tkick=0.2n

vdd vdd 0 {vdd}
xibias ibias vdd 0 bench_ibias
xcode code0 code1 code2 code3 code4 0 bench_code

* power-down held low from the start, so the tail bias is settled in the operating point
vpd pd_src 0 0
xrpd pd_src pd 0 sky130_fd_pr__res_high_po w=1.41 l=2 $ about 700 ohm, a logic driver

xdut vdd 0 ibias pd code0 code1 code2 code3 code4 clk2g5 clkdiv tankp tankn himmel_tank
xkick tankp tankn 0 bench_kick
xcdiv clkdiv 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ about 30 fF, the divider's load
cclk2g5 clk2g5 0 20f $ the stated CLK2G5 load, the same at every corner

.control
set num_threads=1
save v(tankp) v(tankn)

* constants live in the const plot, which every later plot can read
* the swing shifts the pair bias and the bank's mid-supply node, which take about 150 ns to settle at ss and -40 C,
* so each run ends at 150 ns, where the frequency is within 0.05% of its settled value
let target = 2.5e9
let floor = 0.2
let stop_time = 150n
let fine_start = 144n
let window_start = 144.2n

set code = 0
set high_found = 0
set low_found = 0
set failed = 0

foreach bit 16 8 4 2 1 0

  * search trial, then the missing neighbour
  if $bit > 0
    let trial = $code + $bit
  else
    let trial = -1
    if $high_found = 0
      let trial = 0
    else
      if ($low_found = 0) & ($code < 31)
        let trial = $code + 1
      end
    end
  end
  set trial = "$&trial"

  if ($trial >= 0) & ($failed = 0)
    alterparam code = $trial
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
    * the offset from the target is kept, since a variable holds only six digits
    if (swing_high > floor) & (-swing_low > floor)
      let offset = 10 / ten_periods - target
      set offset = "$&offset"
      if ($bit > 0) & ($offset >= 0)
        set code = $trial
        set high_found = 1
        set high_offset = $offset
      end
      if ($bit = 1) & ($offset < 0)
        set low_found = 1
        set low_offset = $offset
      end
      if $bit = 0
        if $offset >= 0
          set high_found = 1
          set high_offset = $offset
        else
          set low_found = 1
          set low_offset = $offset
        end
      end
    else
      set failed = 1
    end
  end
end

* figures, none if any run failed to start
if $failed = 0
  let best_error = 1
  if $high_found = 1
    let best_error = abs($high_offset) / target
    let best_code = $code
    let f_high_mhz = (target + $high_offset) / 1e6
    echo "f_high_mhz = $&f_high_mhz"
  end
  if $low_found = 1
    let low_error = abs($low_offset) / target
    if low_error < best_error
      let best_error = low_error
      let best_code = 0
      if $high_found = 1
        let best_code = $code + 1
      end
    end
    let f_low_mhz = (target + $low_offset) / 1e6
    echo "f_low_mhz = $&f_low_mhz"
  end
  let best_error_pct = best_error * 100
  echo "best_error_pct = $&best_error_pct"
  echo "best_code = $&best_code"
end
.endc
.end
