Disloc rising and falling thresholds at code 00000

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* 10 us at 0 V, then fast to 2.6 V and 2 V/s up to 3.45 V, so the ramp lag stays near 1 mV.
* A visit to the corner supply and back lies between the two slow ramps.
* The start at 0 V avoids a false state of R2 that ngspice can find at the first step.
vsource supply 0 pwl(0 0 10u 0 1m 2.6 426m 3.45 427m {vdd} 428m {vdd} 429m 3.45 854m 2.6)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok)
* A largest step of 200 us ran one mismatch sample at ss_cold into steps too short to finish in
* 30 minutes, where 100 us takes under a minute.
tran 100u 854m 0 100u uic

* The falling crossing is read only after the top of the triangle, so a bounce at the release
* can never stand for it. A corner supply below 3.45 V makes its own dip between the ramps,
* which the second ramp starts from.
let above = v(vok) - 0.5*v(vdd)
let time_rise = -1
let time_fall = -1
meas tran time_rise when above=0 rise=1 td=1m
meas tran time_fall when above=0 fall=last td=429m
if time_rise lt 1m or time_rise gt 426m or time_fall lt 429m
  echo "ERROR: vth_rise_v, no crossing on the slow ramps"
  quit 1
end

* Each threshold is the ramp's supply at the crossing time. A find of v(vdd) at that time has
* returned the supply of 1 to 37 ms earlier where the saved time vector repeats a point.
let vth_rise_v = 2.6 + (time_rise - 1m)*2
let vth_fall_v = 3.45 - (time_fall - 429m)*2
let hysteresis_v = vth_rise_v - vth_fall_v
print vth_rise_v vth_fall_v hysteresis_v
.endc
.end
