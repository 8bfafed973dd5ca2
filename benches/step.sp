Disloc response to 100 mV supply steps across both thresholds

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* The first run is a slow triangle that finds both thresholds. The second steps 50 mV below
* the rising threshold to 50 mV above it, then up to a released state and down to 50 mV above
* the falling threshold, and to 50 mV below it. Steps have 1 us edges.
* The released state is visited at the corner supply, or 150 mV above the rising threshold
* where the corner supply lies below that, so the falling step always starts released.
.param slow = 1
.param rise = 3.0
.param fall = 2.9
.param visit = {max(vdd, rise + 0.15)}
vtriangle supply mid pwl(0 0 10u 0 1m {slow*2.6} 426m {slow*3.45} 851m {slow*2.6})
vsteps mid 0 pwl(0 0 10u 0 1m {(1-slow)*(rise-0.05)} 3m {(1-slow)*(rise-0.05)} 3.001m {(1-slow)*(rise+0.05)}
+ 3.5m {(1-slow)*(rise+0.05)} 4m {(1-slow)*visit} 6m {(1-slow)*(fall+0.05)} 8m {(1-slow)*(fall+0.05)}
+ 8.001m {(1-slow)*(fall-0.05)} 9m {(1-slow)*(fall-0.05)})
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok)
tran 100u 851m 0 200u uic
let above = v(vok) - 0.5*v(vdd)
let time_rise = -1
let time_fall = -1
meas tran time_rise when above=0 rise=1 td=1m
meas tran time_fall when above=0 fall=last td=426m
if time_rise lt 1m or time_rise gt 426m or time_fall lt 426m
  echo "ERROR: response_us, no threshold found on the slow triangle"
  quit 1
end
* Thresholds from the triangle's equation at the crossing times
let vth_rise = 2.6 + (time_rise - 1m)*2
let vth_fall = 3.45 - (time_fall - 426m)*2
set rising = $&vth_rise
set falling = $&vth_fall

* STEPS
* A crossing before its step gives a negative response, which fails.
alterparam slow = 0
alterparam rise = $rising
alterparam fall = $falling
reset
save v(vdd) v(vok) v(xdut.d)
tran 1u 9m 0 2u uic
let above = v(vok) - 0.5*v(vdd)
let time_up = -1
let time_down = -1
meas tran time_up when above=0 rise=1 td=1m
meas tran time_down when above=0 fall=1 td=3.2m
if time_up lt 0 or time_down lt 0
  echo "ERROR: response_us, vok did not follow both steps"
  quit 1
end
let response_us = (time_up - 3.0005m)*1e6
print response_us
let response_us = (time_down - 8.0005m)*1e6
print response_us

* d AFTER EACH EDGE
* Lowest d from the release to the visit, and highest from the lockout to the end
meas tran d_low_after_release_v min v(xdut.d) from=$&time_up to=3.5m
meas tran d_high_after_lockout_v max v(xdut.d) from=$&time_down to=9m
print d_low_after_release_v d_high_after_lockout_v
.endc
.end
