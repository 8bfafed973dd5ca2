Disloc low-supply hold on a power-up ramp and a slow fall

.include $ROOT/circuits/disloc.spice

* MACRO LEAVES
* Wired as in the top, except that the buffer takes its supply through vmeter. Once released
* its stages rest at the rails, so the meter reads the hold's own current.
xcore vdd vss tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6 disloc_core
xsense vdd vss g e1 e2 r2t d shareout disloc_sense
xsenseb vdd vss gb e1b e2b r2tb db shareb disloc_sense
xswitch vdd vss n1 n2 n3 n4 n5 n6 tap m1 m2 m3 m4 m5 m6 tap2 k1 k2 k3 k4 k5 k6 trim4 trim3 trim2 trim1 trim0 lock hold bod disloc_switch
xbuffer buffer vss d share g vok lock hold disloc_buffer
xbufferb vdd vss db shareb gb vokb lockb holdb disloc_buffer
xflag vdd vss vok vokb bod disloc_flag
vmeter vdd buffer 0
vshare shareout share 0
cwd d vss 5f
cwg g vss 10f
cwt tap vss 10f
cwl lock vss 20f
cwh hold vss 20f
cwdb db vss 5f
cwhb holdb vss 10f

* SUPPLY
* 0 V to the corner supply in one ramp time (1 ms unless moved), 2 ms at the top, then down
* to 0 V in 40 ms, about 0.1 V/ms at 4.4 V.
.param ramp = 1m
.csparam ramp = {ramp}
vsource supply 0 pwl(0 0 10u 0 {10u + ramp} {vdd} {ramp + 2m} {vdd} {ramp + 42m} 0)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(hold) v(vok) i(vmeter) i(vshare)
let stop = ramp + 42m
tran 2u $&stop 0 5u uic

* HOLD CROSSINGS
* The hold counts as engaged while it sits above half supply. Below 0.1 V of supply it
* counts as not engaged, so a hold that follows the ramp from the start reads 0.1 V.
let supply_level = v(vdd)
let above = v(hold) - 0.5*v(vdd)
let moment = time
let points = length(above)
let release_index = -1
let engage_index = 1
let reengage_index = -1
let index = 1
while index < points
  if moment[index] < ramp + 10u
    if release_index < 0
      if above[index] <= 0 or supply_level[index] < 0.1
        if above[index - 1] > 0 and supply_level[index] > 0.3
          let release_index = index
        else
          let engage_index = index + 1
        end
      end
    end
  end
  if moment[index] > ramp + 2m
    if reengage_index < 0
      if above[index - 1] <= 0
        if above[index] > 0
          let reengage_index = index
        end
      end
    end
  end
  let index = index + 1
end

if release_index < 0
  echo "ERROR: the hold never released on the rising ramp"
  quit 1
end
if engage_index >= release_index
  echo "ERROR: the hold was not above half supply before its release"
  quit 1
end

* CURRENT ONCE RELEASED
let window_start = ramp + 1.5m
let window_end = ramp + 2m
let hold_supply = i(vmeter) + i(vshare)
meas tran buffer_current avg hold_supply from=$&window_start to=$&window_end
meas tran hold_top min v(hold) from=$&window_start to=$&window_end
if hold_top > 0.1
  echo "ERROR: the hold is not released at the top of the ramp"
  quit 1
end

let hold_engage_v = supply_level[engage_index]
let hold_release_v = supply_level[release_index]
let hold_current_na = buffer_current*1e9
* A hold that does not engage again on the fall reads 0 V. The highest vok from 2.5 V down
* to 0.6 V on the fall then shows whether the main path kept the lockout without it.
let hold_reengage_v = 0
if reengage_index > 0
  let hold_reengage_v = supply_level[reengage_index]
else
  echo "the hold did not engage again on the falling supply"
end
let fall_start = -1
let fall_end = -1
meas tran fall_start when v(vdd)=2.5 fall=1
meas tran fall_end when v(vdd)=0.6 fall=1
if fall_start lt 0 or fall_end lt 0
  echo "ERROR: fall_vok_max_v, the supply did not fall through 2.5 V and 0.6 V"
  quit 1
end
meas tran fall_vok_max_v max v(vok) from=$&fall_start to=$&fall_end
print hold_engage_v hold_release_v hold_current_na hold_reengage_v fall_vok_max_v
.endc
.end
