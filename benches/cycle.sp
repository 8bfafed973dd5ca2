Disloc output states over a supply cycle with a dip to 1.0 V

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* 0 V to the corner supply in 20 ms and 5 ms at the top. The supply then dips to 1.0 V, stays
* there for 1 ms and returns to the corner supply, at the slope of the ramps. After a second
* 5 ms at the top it falls to 0 V in 20 ms.
.param slope_time = {20m*(vdd - 1)/vdd}
.param top1 = 20m
.param fall1 = {top1 + 5m}
.param bottom = {fall1 + slope_time}
.param rise2 = {bottom + 1m}
.param top2 = {rise2 + slope_time}
.param fall2 = {top2 + 5m}
.param stop = {fall2 + 20m}
vsource supply 0 pwl(0 0 10u 0 {top1} {vdd} {fall1} {vdd} {bottom} 1.0 {rise2} 1.0
+ {top2} {vdd} {fall2} {vdd} {stop} 0)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.csparam vdd={vdd}
.csparam time_top1={(top1 + fall1)/2}
.csparam time_dip={bottom}
.csparam time_dip_end={rise2}
.csparam time_top2={(top2 + fall2)/2}
.csparam time_stop={stop}

.control
let corner_supply = vdd
save v(vdd) v(vok) v(bod)

* A step of 20 us has landed on a release at ff_hot and read a second pair of edges there, which
* steps of 10 us and 5 us do not show.
tran 5u $&time_stop 0 10u uic

* EXPECTED STATE AT THE TOP
* A corner supply above 3.25 V lies above every untrimmed rising threshold and one below
* 2.75 V under every falling threshold. In between the state at the top is not known.
if corner_supply ge 3.25
  let released = 1
else
  if corner_supply le 2.75
    let released = 0
  else
    echo "ERROR: state_errors, the expected state at a $&corner_supply V supply is not known"
    quit 1
  end
end

* CHECKPOINTS
* Low means under 0.2 V, high means over 80 % of the supply. Each group names the crossing
* (rise or fall), its count and whether vok is expected high. A checkpoint that the supply does not
* reach is skipped and named.
let errors = 0
foreach group 1 2 3 4 5 6 7 8
  if $group eq 1
    set edge = rise
    set count = 1
    set high = 0
    set levels = ( 1.2 2.0 2.6 )
  end
  if $group eq 2
    set edge = rise
    set count = 1
    set high = 1
    set levels = ( 3.4 )
  end
  if $group eq 3
    set edge = fall
    set count = 1
    set high = 1
    set levels = ( 3.3 )
  end
  if $group eq 4
    set edge = fall
    set count = 1
    set high = 0
    set levels = ( 2.5 1.5 1.2 )
  end
  if $group eq 5
    set edge = rise
    set count = 2
    set high = 0
    set levels = ( 1.2 1.5 2.0 2.6 )
  end
  if $group eq 6
    set edge = rise
    set count = 2
    set high = 1
    set levels = ( 3.4 )
  end
  if $group eq 7
    set edge = fall
    set count = 2
    set high = 1
    set levels = ( 3.3 )
  end
  if $group eq 8
    set edge = fall
    set count = 2
    set high = 0
    set levels = ( 2.5 1.5 )
  end
  foreach level $levels
    if $level lt corner_supply - 0.001
      let time_check = -1
      meas tran time_check when v(vdd)=$level $edge=$count
      if time_check lt 0
        echo "ERROR: state_errors, vdd did not pass $level V on $edge $count"
        quit 1
      end
      meas tran vok_check find v(vok) at=time_check
      if $high eq 0
        if vok_check > 0.2
          echo "vok is not low at $level V on $edge $count"
          let errors = errors + 1
        end
      else
        if vok_check < 0.8*$level
          echo "vok is not high at $level V on $edge $count"
          let errors = errors + 1
        end
      end
    else
      echo "checkpoint $level V on $edge $count not reached, the corner supply is $&corner_supply V"
    end
  end
end

* Both tops
foreach moment $&time_top1 $&time_top2
  meas tran vok_top find v(vok) at=$moment
  meas tran vdd_top find v(vdd) at=$moment
  if released
    if vok_top < 0.8*vdd_top
      echo "vok is not high at the top at $moment s"
      let errors = errors + 1
    end
  else
    if vok_top > 0.2
      echo "vok is not low at the top at $moment s"
      let errors = errors + 1
    end
  end
end

* Bottom of the dip
let vok_dip = -1
meas tran vok_dip max v(vok) from=$&time_dip to=$&time_dip_end
if vok_dip lt 0
  echo "ERROR: state_errors, no vok in the dip"
  quit 1
end
if vok_dip > 0.2
  echo "vok is not low in the dip to 1.0 V"
  let errors = errors + 1
end

* OUTPUT EDGES
* Crossings of half supply while the supply is above 1.2 V, four expected when the tops are
* released and none otherwise
let above = v(vok) - 0.5*v(vdd)
let supply_level = v(vdd)
let points = length(above)
let crossings = (above[1,points-1]*above[0,points-2] lt 0)*(supply_level[1,points-1] gt 1.2)
let edges = floor(mean(crossings)*length(crossings) + 0.5)
let output_edges = edges
print output_edges
let state_errors = errors + abs(edges - 4*released)
print state_errors

* FLAG
* Without mismatch the flag's release lies under 3.5 V and its assertion over 3.2 V at every
* corner, so bod is released at a top of 3.6 V or more and asserted at one of 3.15 V or less.
if corner_supply ge 3.6
  let flag_released = 1
else
  if corner_supply le 3.15
    let flag_released = 0
  else
    echo "ERROR: flag_state_errors, the expected state of bod at a $&corner_supply V supply is not known"
    quit 1
  end
end

* Asserted below 3.15 V on every rise and fall, between vok's release and the flag's own
let flag_errors = 0
foreach edge rise fall
  foreach count 1 2
    foreach level 1.2 2.0 2.6 3.15
      if $level lt corner_supply - 0.001
        let time_check = -1
        meas tran time_check when v(vdd)=$level $edge=$count
        if time_check lt 0
          echo "ERROR: flag_state_errors, vdd did not pass $level V on $edge $count"
          quit 1
        end
        meas tran bod_check find v(bod) at=time_check
        if bod_check < 0.8*$level
          echo "bod is not asserted at $level V on $edge $count"
          let flag_errors = flag_errors + 1
        end
      end
    end
  end
end

foreach moment $&time_top1 $&time_top2
  meas tran bod_top find v(bod) at=$moment
  meas tran vdd_top find v(vdd) at=$moment
  if flag_released
    if bod_top > 0.2
      echo "bod is not released at the top at $moment s"
      let flag_errors = flag_errors + 1
    end
  else
    if bod_top < 0.8*vdd_top
      echo "bod is not asserted at the top at $moment s"
      let flag_errors = flag_errors + 1
    end
  end
end

* Released while vok is low, at any saved point above 1.2 V
let low_output = (v(vok) lt 0.5*v(vdd))*(v(vdd) gt 1.2)
let released_flag = v(bod) lt 0.5*v(vdd)
let overlaps = floor(mean(low_output*released_flag)*length(time) + 0.5)
if overlaps > 0
  echo "bod is released while vok is low at $&overlaps saved points"
  let flag_errors = flag_errors + 1
end

* Edges of bod above 1.2 V, four expected when the tops release it and none otherwise
let above = v(bod) - 0.5*v(vdd)
let crossings = (above[1,points-1]*above[0,points-2] lt 0)*(supply_level[1,points-1] gt 1.2)
let flag_edges = floor(mean(crossings)*length(crossings) + 0.5)
print flag_edges
let flag_state_errors = flag_errors + abs(flag_edges - 4*flag_released)
print flag_state_errors
.endc
.end
