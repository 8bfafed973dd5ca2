Disloc output held in lockout on a 1 ms power-up ramp

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok disloc

* SUPPLY
* The first run ramps slowly for the static rising threshold. The second ramps from 0 V to
* the corner supply in 1 ms, after alterparam moves every breakpoint.
.param slow = 1
.param top = {slow ? 3.45 : vdd}
.param time_top = {slow ? 426m : 1.01m}
vsource supply 0 pwl(0 0 10u 0 {slow ? 1m : 0.51m} {slow ? 2.6 : vdd/2} {time_top} {top} 1 {top})
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok)
tran 100u 426m 0 200u uic
let above = v(vok) - 0.5*v(vdd)
meas tran time_rise when above=0 rise=1 td=1m
meas tran vth_rise find v(vdd) at=time_rise
let vth_edge = vth_rise - 0.025
set edge = $&vth_edge
set static = $&vth_rise

alterparam slow = 0
reset
tran 1u 3m 0 2u uic
meas tran time_start when v(vdd)=1.2 rise=1
meas tran time_end when v(vdd)=$edge rise=1
meas tran vok_max max v(vok) from=$&time_start to=$&time_end
let vth_static_v = $static
let vok_lockout_max_v = vok_max
print vth_static_v vok_lockout_max_v
.endc
.end
