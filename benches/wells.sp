Disloc power-up and step response with stand-ins for the follower well junctions

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok disloc

* WELL JUNCTION STAND-INS
* disloc_sense leaves out the p-well to deep n-well diode (pw2dn) of MN1 to MN3, because the kit's
* card gives it about 1e-12 ohm of series resistance and ngspice then pins the emitter under it and
* aborts transients. A MIM capacitor from each p-well to vdd stands in for its coupling. It is sized
* for the junction's zero-bias 0.377 pF at tt (864.86 um2, 123.88 um), so the coupling is if anything
* overstated, since the junction falls to 0.21 pF at 3 V of reverse bias.
xcwell1 xdut.e1 vdd sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xcwell2 xdut.e2 vdd sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xcwell3 xdut.r2t vdd sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6

* SUPPLY
* Three sources in series, of which mode selects one and zeroes the others: 0 is the slow
* triangle that finds both thresholds, 1 a ramp from 0 V to the corner supply in the time set by
* ramp, 2 the two 100 mV steps of the step bench with 1 us edges.
.param mode = 0
.param ramp = 10u
.param rise = 3.0
.param fall = 2.9
.param visit = {max(vdd, rise + 0.15)}
.param triangle = {mode == 0}
.param ramping = {mode == 1}
.param stepping = {mode == 2}
vtriangle supply ramped pwl(0 0 10u 0 1m {triangle*2.6} 426m {triangle*3.45} 851m {triangle*2.6})
vramp ramped stepped pwl(0 0 10u 0 {10u + ramp} {ramping*vdd} 1 {ramping*vdd})
vsteps stepped 0 pwl(0 0 10u 0 1m {stepping*(rise-0.05)} 3m {stepping*(rise-0.05)}
+ 3.001m {stepping*(rise+0.05)} 3.5m {stepping*(rise+0.05)} 4m {stepping*visit}
+ 6m {stepping*(fall+0.05)} 8m {stepping*(fall+0.05)} 8.001m {stepping*(fall-0.05)}
+ 9m {stepping*(fall-0.05)})
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.csparam vdd={vdd}

.control
set width=200
let corner_supply = vdd

* THRESHOLDS
* The falling crossing is read after the top of the triangle, so a bounce at the release
* cannot stand for it.
save v(vdd) v(vok)
tran 100u 851m 0 200u uic
let above = v(vok) - 0.5*v(vdd)
let time_rise = -1
let time_fall = -1
meas tran time_rise when above=0 rise=1 td=1m
meas tran time_fall when above=0 fall=last td=426m
if time_rise lt 0 or time_fall lt 0
  echo "ERROR: wells_vth_rise_v, no threshold found on the slow triangle"
  quit 1
end
meas tran vth_rise find v(vdd) at=time_rise
meas tran vth_fall find v(vdd) at=time_fall
let wells_vth_rise_v = vth_rise
let wells_hysteresis_v = vth_rise - vth_fall
print wells_vth_rise_v wells_hysteresis_v
let vth_edge = vth_rise - 0.025
set rising = $&vth_rise
set falling = $&vth_fall
set edge = $&vth_edge

* RAMPS
foreach ramp_us 10 30
  alterparam mode = 1
  alterparam ramp = {$ramp_us}u
  reset
  save v(vdd) v(vok) v(xdut.d)
  tran 0.1u 1m 0 0.2u uic

* Window from 1.2 V to 25 mV below the threshold, or to the top of a ramp that stays below it
  let time_start = -1
  meas tran time_start when v(vdd)=1.2 rise=1
  if time_start lt 0
    echo "ERROR: the $ramp_us us ramp never reached 1.2 V"
    quit 1
  end
  let time_end = 10e-6 + $ramp_us*1e-6
  if $edge lt corner_supply - 0.001
    meas tran time_end when v(vdd)=$edge rise=1
  end

  let vok_max = -1
  meas tran vok_max max v(vok) from=$&time_start to=$&time_end
  if vok_max lt 0
    echo "ERROR: wells_vok_lockout_max_{$ramp_us}us_v, no window"
    quit 1
  end
  let wells_vok_lockout_max_{$ramp_us}us_v = vok_max
  print wells_vok_lockout_max_{$ramp_us}us_v

* Release edges, upward crossings of half supply once vdd is above 0.3 V
  let points = length(time)
  let high = v(vok) gt 0.5*v(vdd)
  let lifted = v(vdd) gt 0.3
  let rises = ((high[1,points-1] - high[0,points-2]) gt 0.5)*lifted[1,points-1]
  let wells_release_edges_{$ramp_us}us = floor(mean(rises)*length(rises) + 0.5)
  print wells_release_edges_{$ramp_us}us

  let wells_d_above_vdd_max_{$ramp_us}us_v = vecmax(v(xdut.d) - v(vdd))
  print wells_d_above_vdd_max_{$ramp_us}us_v
end

* STEPS
* A crossing before its step gives a negative response, which fails.
alterparam mode = 2
alterparam rise = $rising
alterparam fall = $falling
reset
save v(vdd) v(vok)
tran 1u 9m 0 2u uic
let above = v(vok) - 0.5*v(vdd)
let time_up = -1
let time_down = -1
meas tran time_up when above=0 rise=1 td=1m
meas tran time_down when above=0 fall=1 td=3.2m
if time_up lt 0 or time_down lt 0
  echo "ERROR: wells_response_us, vok did not follow both steps"
  quit 1
end
let wells_response_us = (time_up - 3.0005m)*1e6
print wells_response_us
let wells_response_us = (time_down - 8.0005m)*1e6
print wells_response_us
.endc
.end
