Disloc fast brown-out below the main path's range and back under the threshold

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* Up to the peak and down to the start level, then a 10 us fall to the bottom, 30 us there
* and a 10 us rise to 2.5 V, which lies under every rising threshold, so vok must stay low
* from the fall on. The peak is the corner supply, or 3.6 V where the corner supply lies under
* the threshold. The low starts matter because the fall detector trips only once vdd is about
* its rest gap plus |Vtp| under the level it last saw.
.param bottom = 1.2
.param top = {max(vdd, 3.6)}
.param peak = {top}
.param start = {top}
.csparam top = {top}
vsource supply 0 pwl(0 0 10u 0 1m {peak} 2m {peak} 2.5m {start} 3m {start} 3.01m {bottom} 3.04m {bottom} 3.05m 2.5 5m 2.5)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok)
let brownout_vok_max_v = -1

* START CASES
* Released at the top, released at 2.95 V where the falling threshold allows it, and in
* lockout at 2.6 V with the hold let go
foreach case 1 2 3
  foreach level 1.2 1.0
    if $case eq 1
      alterparam peak = $&top
      alterparam start = $&top
    end
    if $case eq 2
      alterparam peak = $&top
      alterparam start = 2.95
    end
    if $case eq 3
      alterparam peak = 2.6
      alterparam start = 2.6
    end
    alterparam bottom = $level
    reset
    tran 0.2u 5m 0 1u uic

    let released = -1
    meas tran released find v(vok) at=2.9m
    if released lt 0
      echo "ERROR: brownout, no output level before the fall, start case $case, bottom $level V"
      quit 1
    end
    if $case eq 1
      if released lt 0.8*top
        echo "ERROR: brownout, vok is not high at the top before the fall"
        quit 1
      end
    end
    let vok_after = -1
    meas tran vok_after max v(vok) from=3.03m to=5m
    if vok_after lt 0
      echo "ERROR: brownout, no window after the fall, start case $case, bottom $level V"
      quit 1
    end
    echo "start case $case, bottom $level V, vok before the fall $&released V, highest after $&vok_after V"
    if vok_after gt brownout_vok_max_v
      let brownout_vok_max_v = vok_after
    end
  end
end
print brownout_vok_max_v
.endc
.end
