Disloc buffer testbench
.csparam vdd={vdd}

* STEADY SUPPLY, DRIVEN INPUT
vsa sa 0 dc {vdd}
rsa sa vdda 2
vda da 0 dc 0.8 pwl(0 0.8 300u 0.8 340u {vdd} 600u {vdd} 640u 0.8 1.1m 0.8)
rda da d 1meg
cda d 0 20f
xbuf vdda 0 d vok lock disloc_buffer
cvok vok 0 1p
clock lock 0 0.5p

* 3.0 V SUPPLY, DRIVEN INPUT
vsc sc 0 dc 3.0
rsc sc vddc 2
vdc dc 0 dc 0.8 pwl(0 0.8 300u 0.8 330u 3.0 600u 3.0 630u 0.8 1.1m 0.8)
rdc dc d3 1meg
cdc d3 0 20f
xbuf3 vddc 0 d3 vok3 lock3 disloc_buffer
cvok3 vok3 0 1p
clock3 lock3 0 0.5p

* RAMPED SUPPLY, INPUT TIED HIGH
vsb sb 0 dc 0 pwl(0 0 1m {vdd})
rsb sb vddb 5
rdb vddb db 1meg
cdb db 0 20f
xhold vddb 0 db vokb lockb disloc_buffer
cvokb vokb 0 1p
clockb lockb 0 0.5p
ehalf halfb 0 vddb 0 0.5
edrop dropb 0 vddb lockb 1

.control
set width=200
let half = vdd/2

* The input ramps at about 0.08 V/us, as d does near the threshold, so the
* trip points below are read on the transient and not on a DC sweep, which
* can jump between the two branches of the input stage hysteresis.
tran 20n 1.1m 0 200n

* TRIP POINTS AND DELAY
* On the falling input the Schmitt stage switches before x1 reaches half supply, so the
* falling delay can come out slightly negative.
let t_x1_fall = -1
meas tran t_x1_fall when v(xbuf.x1)=$&half fall=1
let t_x1_rise = -1
meas tran t_x1_rise when v(xbuf.x1)=$&half rise=1 td=400u
let t_vok_rise = -1
meas tran t_vok_rise when v(vok)=$&half rise=1
let t_vok_fall = -1
meas tran t_vok_fall when v(vok)=$&half fall=1
if t_x1_fall lt 0 or t_vok_rise lt t_x1_fall
  echo "ERROR: buffer_delay_ns, vok did not follow the rising input"
  set failed = 1
end
if t_x1_rise lt 0 or t_vok_fall lt t_x1_fall
  echo "ERROR: buffer_delay_fall_ns, vok did not follow the falling input"
  set failed = 1
end
let trip_rise = -1
let trip_fall = -1
if t_x1_fall gt 0
  meas tran trip_rise find v(d) at=$&t_x1_fall
end
if t_x1_rise gt 0
  meas tran trip_fall find v(d) at=$&t_x1_rise
end
if trip_rise lt 0 or trip_fall lt 0
  echo "ERROR: buffer_trip_v, the input stage did not switch"
  set failed = 1
end

* TRIP POINTS AT 3.0 V
let t3_fall = -1
meas tran t3_fall when v(xbuf3.x1)=1.5 fall=1
let t3_rise = -1
meas tran t3_rise when v(xbuf3.x1)=1.5 rise=1 td=400u
let trip_3v = -1
let trip_3v_fall = -1
if t3_fall gt 0
  meas tran trip_3v find v(d3) at=$&t3_fall
end
if t3_rise gt 0
  meas tran trip_3v_fall find v(d3) at=$&t3_rise
end
if trip_3v lt 0 or trip_3v_fall lt 0
  echo "ERROR: buffer_trip_3v0_v, the input stage did not switch at 3.0 V"
  set failed = 1
end

* STATIC CURRENT
let iq_low = 1
meas tran iq_low avg i(vsa) from=200u to=300u
let iq_high = 1
meas tran iq_high avg i(vsa) from=500u to=600u
if iq_low gt 0 or iq_high gt 0
  echo "ERROR: buffer_iq_low_na, buffer_iq_high_na, no supply current average"
  set failed = 1
end

* LEVELS
let vok_low_max = -1
meas tran vok_low_max max v(vok) from=150u to=300u
let lock_low_min = -1
meas tran lock_low_min min v(lock) from=150u to=300u
let vok_high_min = -1
meas tran vok_high_min min v(vok) from=500u to=600u
if vok_low_max lt 0 or lock_low_min lt 0 or vok_high_min lt 0
  echo "ERROR: vok_low_max_v, the level windows were not simulated"
  set failed = 1
end

* LOW-SUPPLY HOLD
let t_1v2 = 1.2/vdd*1m
let t_1v8 = 1.8/vdd*1m
let t_release = -1
meas tran t_release when v(vokb)=v(halfb) rise=1
let hold_release = -1
if t_release gt 0
  meas tran hold_release find v(vddb) at=$&t_release
end
if hold_release lt 0
  echo "ERROR: hold_release_v, vok never rose on the supply ramp"
  set failed = 1
end
let vok_hold = -1
meas tran vok_hold max v(vokb) from=$&t_1v2 to=$&t_1v8
let lock_drop = -2
meas tran lock_drop max v(dropb) from=$&t_1v2 to=$&t_1v8
let vok_start = -1
meas tran vok_start max v(vokb) from=0 to=$&t_1v2
if vok_hold lt 0 or lock_drop lt -1 or vok_start lt 0
  echo "ERROR: vok_hold_max_v, the ramp window was not simulated"
  set failed = 1
end

* EDGES ON THE RAMP
* Count every crossing of vok through half supply once vdd is above 0.3 V.
let above = v(vokb) gt v(halfb)
let ramp = v(vddb)
let points = length(above)
let edges = 0
let k = 1
while k lt points
  if ramp[k] gt 0.3
    if abs(above[k] - above[k-1]) gt 0.5
      let edges = edges + 1
    end
  end
  let k = k + 1
end

* FIGURES
if $?failed
  echo "ERROR: buffer bench, a measurement failed"
  quit 1
end
let buffer_trip_v = trip_rise
let buffer_trip_fall_v = trip_fall
let buffer_trip_3v0_v = trip_3v
let buffer_trip_fall_3v0_v = trip_3v_fall
let buffer_delay_ns = (t_vok_rise - t_x1_fall)*1e9
let buffer_delay_fall_ns = (t_vok_fall - t_x1_rise)*1e9
let buffer_iq_low_na = -iq_low*1e9
let buffer_iq_high_na = -iq_high*1e9
let vok_low_max_v = vok_low_max
let lock_low_min_v = lock_low_min
let vok_high_min_v = vok_high_min
let hold_release_v = hold_release
let vok_hold_max_v = vok_hold
let lock_hold_drop_v = lock_drop
let vok_below_1v2_max_v = vok_start
let vok_ramp_edges = edges
print buffer_trip_v buffer_trip_fall_v buffer_trip_3v0_v buffer_trip_fall_3v0_v
print buffer_delay_ns buffer_delay_fall_ns
print buffer_iq_low_na buffer_iq_high_na
print vok_low_max_v lock_low_min_v vok_high_min_v
print hold_release_v vok_hold_max_v lock_hold_drop_v vok_below_1v2_max_v vok_ramp_edges
.endc
.end
