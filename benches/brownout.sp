Disloc fast brown-out below the main path's range and back under the threshold

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok disloc

* SUPPLY
* Released at the corner supply, or at 3.6 V where the corner supply lies under the threshold,
* then a 10 us fall to the bottom, 30 us there and a 10 us rise to 2.5 V, which lies under
* every rising threshold, so vok must stay low from the fall on.
.param bottom = 1.2
.param top = {max(vdd, 3.6)}
.csparam top = {top}
vsource supply 0 pwl(0 0 10u 0 1m {top} 3m {top} 3.01m {bottom} 3.04m {bottom} 3.05m 2.5 5m 2.5)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok)
foreach level 1.2 1.0
  alterparam bottom = $level
  reset
  tran 0.2u 5m 0 1u uic

  let released = -1
  meas tran released find v(vok) at=2.9m
  if released lt 0.8*top
    echo "ERROR: brownout, vok is not high at the top before the fall"
    quit 1
  end
  let vok_after = -1
  meas tran vok_after max v(vok) from=3.03m to=5m
  if vok_after lt 0
    echo "ERROR: brownout, no window after the fall"
    quit 1
  end
  let brownout_vok_max_v = vok_after
  print brownout_vok_max_v
end
.endc
.end
