Disloc output edges on slow ramps through both thresholds with supply ripple

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* The first run is a 10 V/s triangle that finds both thresholds. Each later run sits 50 mV
* below the rising threshold, ramps at 10 V/s to 50 mV above it, sits released, steps down to
* 50 mV above the falling threshold and ramps at 10 V/s to 50 mV below it. The ripple starts
* with the first sit and rides on the rest of the profile.
* The 50 mV margin leaves 25 mV between each threshold and the ripple's crest at the ends of a
* ramp, and keeps the 100 kHz case, which needs 0.5 us steps, near 25 ms long.
.param slow = 1
.param rise = 3.0
.param fall = 2.9
.param margin = 0.05
.param amplitude = 0
.param frequency = 1k
vtriangle supply ramps pwl(0 0 10u 0 1m {slow*2.6} 86m {slow*3.45} 171m {slow*2.6})
vramps ramps ripple pwl(0 0 10u 0 1m {(1-slow)*2.6} 2m {(1-slow)*(rise-margin)} 3m {(1-slow)*(rise-margin)}
+ 13m {(1-slow)*(rise+margin)} 13.5m {(1-slow)*(rise+margin)} 14m {(1-slow)*(fall+margin)}
+ 14.5m {(1-slow)*(fall+margin)} 24.5m {(1-slow)*(fall-margin)} 25m {(1-slow)*(fall-margin)})
vripple ripple 0 sin(0 {amplitude} {frequency} 2m)
rsource supply vdd 10
vground vss 0 0

* The profile follows the thresholds found on the triangle, never the corner supply. This
* unused parameter only keeps vdd in the deck, which signoff requires.
.param corner_supply = {vdd}

.include $ROOT/benches/code00000.sp

.control
set width=200

* Ripple cases, in the constant plot so every run can read them. Each case has its own
* largest step, about 20 points a ripple period, so only the 100 kHz case pays for 0.5 us.
let frequencies = vector(5)
let max_steps = vector(5)
let frequencies[0] = 1e3
let frequencies[1] = 1e3
let frequencies[2] = 10e3
let frequencies[3] = 30e3
let frequencies[4] = 100e3
let max_steps[0] = 20e-6
let max_steps[1] = 20e-6
let max_steps[2] = 5e-6
let max_steps[3] = 1.5e-6
let max_steps[4] = 0.5e-6

* THRESHOLDS
* Both are computed from the triangle's equation at the crossing time, because a find of
* v(vdd) at a time has returned a supply from far earlier in a long run.
save v(vdd) v(vok)
tran 100u 171m 0 100u uic
let above = v(vok) - 0.5*v(vdd)
let time_rise = -1
let time_fall = -1
meas tran time_rise when above=0 rise=1 td=1m
meas tran time_fall when above=0 fall=1 td=86m
if time_rise lt 1e-3 or time_rise gt 86e-3 or time_fall lt 86e-3
  echo "ERROR: ripple_edge_errors, no threshold found on the triangle"
  quit 1
end
let vth_rise_v = 2.6 + (time_rise - 1e-3)*10
let vth_fall_v = 3.45 - (time_fall - 86e-3)*10
print vth_rise_v
print vth_fall_v
set rising = $&vth_rise_v
set falling = $&vth_fall_v
set errors = 0

* RIPPLE CASES
foreach case 0 1 2 3 4
  if $case eq 0
    set tag = "none"
    set amplitude = 0
  else
    set amplitude = 0.025
  end
  if $case eq 1
    set tag = "1k"
  end
  if $case eq 2
    set tag = "10k"
  end
  if $case eq 3
    set tag = "30k"
  end
  if $case eq 4
    set tag = "100k"
  end
  let ripple_frequency = frequencies[$case]
  let max_step = max_steps[$case]
  let print_step = max_step/2
  alterparam slow = 0
  alterparam rise = $rising
  alterparam fall = $falling
  alterparam amplitude = $amplitude
  alterparam frequency = $&ripple_frequency
  reset
  save v(vdd) v(vok)
  tran $&print_step 25m 0 $&max_step uic

* Edges from the end of the fast ramp on, at every saved point
  let points = length(time)
  let above = v(vok) gt 0.5*v(vdd)
  let counted = time gt 1m
  let rises = ((above[1,points-1] - above[0,points-2]) gt 0.5)*counted[1,points-1]
  let falls = ((above[0,points-2] - above[1,points-1]) gt 0.5)*counted[1,points-1]
  let ripple_rise_edges_{$tag} = floor(mean(rises)*length(rises) + 0.5)
  let ripple_fall_edges_{$tag} = floor(mean(falls)*length(falls) + 0.5)
  print ripple_rise_edges_{$tag}
  print ripple_fall_edges_{$tag}
  let total = $errors + abs(ripple_rise_edges_{$tag} - 1) + abs(ripple_fall_edges_{$tag} - 1)
  set errors = $&total
end

let ripple_edge_errors = $errors
print ripple_edge_errors
.endc
.end
