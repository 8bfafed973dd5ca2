Disloc output held in lockout on power-up ramps of 10 us, 1 ms and 100 ms

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* The first run ramps slowly for the static rising threshold. Each later run ramps from 0 V
* to the corner supply in the time set by ramp, after alterparam moves every breakpoint.
.param slow = 1
.param ramp = 1m
.param top = {slow ? 3.45 : vdd}
vsource supply 0 pwl(0 0 10u 0 {slow ? 1m : 10u + ramp/2} {slow ? 2.6 : vdd/2}
+ {slow ? 426m : 10u + ramp} {top} 1 {top})
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.csparam vdd={vdd}

.control
set width=200

* Per-ramp settings, kept in the constant plot so every later run can read them. Each ramp
* has its own stop time and largest step, so the 100 ms ramp stays cheap and the 10 us ramp
* is still resolved.
let ramp_times = vector(3)
let stop_times = vector(3)
let max_steps = vector(3)
let ramp_times[0] = 10e-6
let stop_times[0] = 2e-3
let max_steps[0] = 0.2e-6
let ramp_times[1] = 1e-3
let stop_times[1] = 3e-3
let max_steps[1] = 2e-6
let ramp_times[2] = 0.1
let stop_times[2] = 0.11
let max_steps[2] = 20e-6
let corner_supply = vdd

* STATIC RISING THRESHOLD
save v(vdd) v(vok)
tran 100u 426m 0 200u uic
let above = v(vok) - 0.5*v(vdd)
let time_rise = -1
meas tran time_rise when above=0 rise=1 td=1m
if time_rise lt 1m
  echo "ERROR: vth_static_v, vok never rose on the slow ramp to 3.45 V"
  quit 1
end
let vth_rise = 2.6 + (time_rise - 1m)*2
let vth_edge = vth_rise - 0.025
let vth_static_v = vth_rise
print vth_static_v
set static = $&vth_rise
set edge = $&vth_edge

* RAMPS
foreach case 0 1 2
  if $case eq 0
    set tag = "10us"
  end
  if $case eq 1
    set tag = "1ms"
  end
  if $case eq 2
    set tag = "100ms"
  end
  let ramp_time = ramp_times[$case]
  let stop_time = stop_times[$case]
  let max_step = max_steps[$case]
  let print_step = max_step/2
  alterparam slow = 0
  alterparam ramp = $&ramp_time
  reset
  save v(vdd) v(vok) v(xdut.d) v(xdut.hold)
  tran $&print_step $&stop_time 0 $&max_step uic

* Window from 1.2 V to 25 mV below the threshold, or to the top of a ramp that stays below it
  let time_start = -1
  meas tran time_start when v(vdd)=1.2 rise=1
  if time_start lt 0
    echo "ERROR: the $tag ramp never reached 1.2 V"
    quit 1
  end
  let time_end = 10e-6 + ramp_times[$case]
  if $edge lt corner_supply - 0.001
    meas tran time_end when v(vdd)=$edge rise=1
  end

* Highest vok in the window
  let vok_max = -1
  meas tran vok_max max v(vok) from=$&time_start to=$&time_end
  if vok_max lt 0
    echo "ERROR: vok_lockout_max on the $tag ramp, no window"
    quit 1
  end
  if $case eq 1
    let vok_lockout_max_v = vok_max
    print vok_lockout_max_v
  else
    let vok_lockout_max_{$tag}_v = vok_max
    print vok_lockout_max_{$tag}_v
  end

* Lowest supply from which vok stays under 0.2 V, read at the last high sample before the
* window ends and interpolated to the next one
  let points = length(time)
  let index = vector(points)
  let high = (v(vok) gt 0.2)*(time le time_end)
  let held_from = 0
  if vecmax(high) gt 0.5
    let last = vecmax(high*index)
    let supply = v(vdd)
    let output = v(vok)
    let held_from = supply[last]
    if last lt points - 1
      let next = last + 1
      if output[next] le 0.2
        let held_from = supply[last] + (output[last] - 0.2)*(supply[next] - supply[last])/(output[last] - output[next])
      end
    end
  end
  let vok_held_from_{$tag}_v = held_from
  print vok_held_from_{$tag}_v

* Hold release, the last fall through half supply after the hold has engaged
  let hold_over_half = v(xdut.hold) - 0.5*v(vdd)
  let engaged = vecmax(hold_over_half*(v(vdd) gt 0.5))
  let time_release = -1
  if engaged gt 0
    meas tran time_release when hold_over_half=0 fall=last
  end
  if time_release gt 0
    meas tran hold_release find v(vdd) at=time_release
    let hold_release_{$tag}_v = hold_release
    print hold_release_{$tag}_v
  else
    echo "ERROR: hold_release_{$tag}_v, the hold never rose above half supply and fell again"
  end

* Delay from the top of the 10 us ramp to the release, where the supply ends above the threshold
  if $case eq 0
    if $static lt corner_supply
      let half = v(vok) - 0.5*v(vdd)
      let time_vok = -1
      meas tran time_vok when half=0 rise=1 from=$&time_start
      if time_vok lt 0
        echo "ERROR: release_delay_10us_us, vok never rose after the 10 us ramp"
        quit 1
      end
      let release_delay_10us_us = (time_vok - 10e-6 - ramp_times[0])*1e6
      print release_delay_10us_us
    end
  end

* d above vdd
  let d_above_vdd_max_{$tag}_v = vecmax(v(xdut.d) - v(vdd))
  print d_above_vdd_max_{$tag}_v

* Release edges, upward crossings of half supply once vdd is above 0.3 V
  let above = v(vok) gt 0.5*v(vdd)
  let lifted = v(vdd) gt 0.3
  let rises = ((above[1,points-1] - above[0,points-2]) gt 0.5)*lifted[1,points-1]
  let edges = floor(mean(rises)*length(rises) + 0.5)
  let release_edges_{$tag} = edges
  print release_edges_{$tag}
  let expected = $static lt corner_supply
  if edges ne expected
    echo "release_edges_{$tag} is not the $&expected expected at a $&corner_supply V supply"
  end
end
.endc
.end
