Disloc quiescent current at 3.6 V and over a staircase of supplies

.include $ROOT/circuits/disloc.spice

* MACRO AT CODE 00000
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc
vmeter supply vdd 0
.include $ROOT/benches/code00000.sp

* SECOND MACRO WITH OPEN TRIM PINS
xopen vddopen vss open4 open3 open2 open1 open0 vokopen bodopen disloc
vmeteropen supply vddopen 0
cloadopen vokopen vss 1p
cbodopen bodopen vss 1p

* SUPPLY
* Five runs, one source each, chosen by fixed, slow, stairs, falling and levels: a 1 ms ramp to
* 3.6 V, a slow ramp for the static rising threshold, the staircase, a slow fall for the static
* falling threshold, and three levels just above the falling threshold vfall. Each stair or level
* is held for 8 ms after a 50 us edge. Three stairs sit around the threshold vth found by the
* slow ramp.
.param fixed = 1
.param slow = 0
.param stairs = 0
.param falling = 0
.param levels = 0
.param vfall = 2.9
.param vth = 3.0
.param stair = 8m
.param edge = 50u
.param s1 = 0.5
.param s2 = 1.0
.param s3 = 1.5
.param s4 = 2.0
.param s5 = 2.5
.param s6 = {vth - 0.1}
.param s7 = {vth - 0.04}
.param s8 = {vth - 0.01}
.param s9 = {vth + 0.04}
.param s10 = 3.6
.param s11 = 4.0
.param s12 = 4.4
vfixed fixedtop 0 pwl(0 0 10u 0 1m {3.6*fixed})
vslow slowtop fixedtop pwl(0 0 10u 0 1m {2.6*slow} 426m {3.45*slow})
vstairs stairtop slowtop pwl(0 0 10u 0
+ {10u + edge} {stairs*s1} {10u + stair} {stairs*s1}
+ {10u + stair + edge} {stairs*s2} {10u + 2*stair} {stairs*s2}
+ {10u + 2*stair + edge} {stairs*s3} {10u + 3*stair} {stairs*s3}
+ {10u + 3*stair + edge} {stairs*s4} {10u + 4*stair} {stairs*s4}
+ {10u + 4*stair + edge} {stairs*s5} {10u + 5*stair} {stairs*s5}
+ {10u + 5*stair + edge} {stairs*s6} {10u + 6*stair} {stairs*s6}
+ {10u + 6*stair + edge} {stairs*s7} {10u + 7*stair} {stairs*s7}
+ {10u + 7*stair + edge} {stairs*s8} {10u + 8*stair} {stairs*s8}
+ {10u + 8*stair + edge} {stairs*s9} {10u + 9*stair} {stairs*s9}
+ {10u + 9*stair + edge} {stairs*s10} {10u + 10*stair} {stairs*s10}
+ {10u + 10*stair + edge} {stairs*s11} {10u + 11*stair} {stairs*s11}
+ {10u + 11*stair + edge} {stairs*s12} {10u + 12*stair} {stairs*s12})

* The levels are reached from 3.45 V, above every rising threshold, on a 5 ms descent, so each
* starts released.
vfalling falltop stairtop pwl(0 0 10u 0 1m {3.45*falling} 5m {3.45*falling} 430m {2.6*falling})
vlevels source falltop pwl(0 0 10u 0 1m {3.45*levels} 3m {3.45*levels}
+ 8m {levels*(vfall + 0.01)} {8m + stair} {levels*(vfall + 0.01)}
+ {8m + stair + edge} {levels*(vfall + 0.005)} {8m + 2*stair} {levels*(vfall + 0.005)}
+ {8m + 2*stair + edge} {levels*(vfall + 0.002)} {8m + 3*stair} {levels*(vfall + 0.002)})
rsource source supply 10
vground vss 0 0

.control
set width=200

* 3.6 V AND OPEN PINS
save i(vmeter) i(vmeteropen) v(vok) v(vokopen)
tran 10u 30m 0 50u uic
meas tran vok_level avg v(vok) from=25m to=30m
meas tran vok_open_level avg v(vokopen) from=25m to=30m
meas tran current avg i(vmeter) from=20m to=30m
meas tran current_open avg i(vmeteropen) from=20m to=30m
let iq_ua = current*1e6
let iq_open_pins_ua = current_open*1e6
let vok_settled_v = vok_level
let vok_open_pins_v = vok_open_level
print iq_ua iq_open_pins_ua vok_settled_v vok_open_pins_v

* STATIC RISING THRESHOLD
* A failure from here on leaves the staircase figures unprinted and keeps the ones above.
alterparam fixed = 0
alterparam slow = 1
reset
save v(vdd) v(vok)
tran 250u 426m 0 500u uic
let above = v(vok) - 0.5*v(vdd)
let time_rise = -1
meas tran time_rise when above=0 rise=1 td=1m
if time_rise lt 0
  echo "ERROR: iq_staircase_max_ua, vok never rose on the slow ramp to 3.45 V"
  set failed = 1
else
  let vth_rise = 2.6 + (time_rise - 1m)*2
  set threshold = $&vth_rise
end

* STAIRCASE
* Each stair is averaged over its last 2 ms and compared with the 2 ms before, which shows
* whether it had settled.
if $?failed = 0
  alterparam slow = 0
  alterparam stairs = 1
  alterparam vth = $threshold
  reset
  save i(vmeter) v(vdd) v(vok)
  tran 50u 96.01m 0 100u uic
  let worst = -1
  let worst_supply = 0
  let below = -1
  let vok_below = -1
  let index = 0
  while index lt 12
    let stair_end = 10e-6 + (index + 1)*8e-3
    let stair_last = stair_end - 2e-3
    let stair_before = stair_end - 4e-3
    let current = -1
    let current_before = -1
    let level = -1
    meas tran current avg i(vmeter) from=$&stair_last to=$&stair_end
    meas tran current_before avg i(vmeter) from=$&stair_before to=$&stair_last
    meas tran level avg v(vdd) from=$&stair_last to=$&stair_end
    if current lt 0 or current_before lt 0 or level lt 0
      echo "ERROR: iq_staircase_max_ua, no average on stair $&index"
      set failed = 1
    end
    let current_na = current*1e9
    let drift_na = (current_before - current)*1e9
    echo "stair at $&level V: $&current_na nA, $&drift_na nA less than in the 2 ms before"
    if current gt worst
      let worst = current
      let worst_supply = level
    end
    if index eq 7
      let below = current
      meas tran vok_below max v(vok) from=$&stair_last to=$&stair_end
    end
    let index = index + 1
  end
  if $?failed = 0
    let iq_staircase_max_ua = worst*1e6
    let iq_staircase_worst_v = worst_supply
    print iq_staircase_max_ua iq_staircase_worst_v
    if vok_below gt 0.2 or vok_below lt 0
      echo "ERROR: iq_below_threshold_ua, vok is not low 10 mV below the rising threshold"
    else
      let iq_below_threshold_ua = below*1e6
      print iq_below_threshold_ua
    end
  end
end

* STATIC FALLING THRESHOLD
* The falling crossing is taken on a 2 V/s fall from a released state at 3.45 V.
alterparam fixed = 0
alterparam slow = 0
alterparam stairs = 0
alterparam falling = 1
reset
save v(vdd) v(vok)
tran 250u 430m 0 500u uic
let above = v(vok) - 0.5*v(vdd)
let time_fall = -1
meas tran time_fall when above=0 fall=last td=5m
if time_fall lt 0
  echo "ERROR: iq_above_falling_ua, vok never fell on the slow fall to 2.6 V"
  quit 1
end
* Thresholds come from the ramps' equations, as in the threshold bench
let vth_fall = 3.45 - (time_fall - 5m)*2
set falling_threshold = $&vth_fall
echo "falling threshold at $falling_threshold V"

* LEVELS ABOVE THE FALLING THRESHOLD
* The levels lie 10, 5 and 2 mV above it in that order. Each is averaged over its last 2 ms,
* and vok must stay high over that window, or the level is not a released state.
alterparam falling = 0
alterparam levels = 1
alterparam vfall = $falling_threshold
reset
save i(vmeter) v(vdd) v(vok)
tran 50u 32m 0 100u uic
let highest = -1
let index = 0
while index lt 3
  let level_end = 8e-3 + (index + 1)*8e-3
  let level_last = level_end - 2e-3
  let level_before = level_end - 4e-3
  let current = -1
  let current_before = -1
  let level = -1
  let vok_low = -1
  meas tran current avg i(vmeter) from=$&level_last to=$&level_end
  meas tran current_before avg i(vmeter) from=$&level_before to=$&level_last
  meas tran level avg v(vdd) from=$&level_last to=$&level_end
  meas tran vok_low min v(vok) from=$&level_last to=$&level_end
  if current lt 0 or current_before lt 0 or level lt 0
    echo "ERROR: iq_above_falling_ua, no average on level $&index"
    quit 1
  end
  if vok_low lt 0.8*level
    echo "ERROR: iq_above_falling_ua, vok is not high at $&level V, above the falling threshold"
    quit 1
  end
  let current_na = current*1e9
  let drift_na = (current_before - current)*1e9
  let offset_mv = (level - $falling_threshold)*1e3
  echo "level $&offset_mv mV above the falling threshold: $&current_na nA, $&drift_na nA less than in the 2 ms before"
  if current gt highest
    let highest = current
  end
  let index = index + 1
end
let iq_above_falling_ua = highest*1e6
print iq_above_falling_ua
.endc
.end
