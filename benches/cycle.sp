Disloc output states over a supply cycle

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok disloc

* SUPPLY
* 0 V to the corner supply in 20 ms, 5 ms at the top, back to 0 V in 20 ms
vsource supply 0 pwl(0 0 10u 0 20m {vdd} 25m {vdd} 45m 0)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok)
tran 5u 45m 0 20u uic

* CHECKPOINTS
* Low means under 0.2 V, high means over 80 % of the supply.
let errors = 0
foreach level 1.2 2.0 2.6
  meas tran time_check when v(vdd)=$level rise=1
  meas tran vok_check find v(vok) at=time_check
  if vok_check > 0.2
    echo "vok is not low at $level V rising"
    let errors = errors + 1
  end
end
foreach level 3.4
  meas tran time_check when v(vdd)=$level rise=1
  meas tran vok_check find v(vok) at=time_check
  if vok_check < 0.8*$level
    echo "vok is not high at $level V rising"
    let errors = errors + 1
  end
end
meas tran vok_top find v(vok) at=22.5m
meas tran vdd_top find v(vdd) at=22.5m
if vok_top < 0.8*vdd_top
  echo "vok is not high at the top"
  let errors = errors + 1
end
foreach level 3.3
  meas tran time_check when v(vdd)=$level fall=1
  meas tran vok_check find v(vok) at=time_check
  if vok_check < 0.8*$level
    echo "vok is not high at $level V falling"
    let errors = errors + 1
  end
end
foreach level 2.5 1.5
  meas tran time_check when v(vdd)=$level fall=1
  meas tran vok_check find v(vok) at=time_check
  if vok_check > 0.2
    echo "vok is not low at $level V falling"
    let errors = errors + 1
  end
end

* OUTPUT EDGES
* Crossings of half supply while the supply is above 1.2 V, two expected
let above = v(vok) - 0.5*v(vdd)
let supply_level = v(vdd)
let edges = 0
let points = length(above)
let index = 1
while index < points
  if supply_level[index] > 1.2
    if above[index]*above[index-1] < 0
      let edges = edges + 1
    end
  end
  let index = index + 1
end
let output_edges = edges
print output_edges
let state_errors = errors + abs(edges - 2)
print state_errors
.endc
.end
