Disloc current drawn by trim pins driven high on a slow supply ramp

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc
cload vok vss 1p
cbod bod vss 1p

* SUPPLY
* 0 V to the corner supply in 100 ms, then 5 ms at the top. The ramp passes through the
* hold's whole range, and it is slow enough that the pins' own capacitance carries only a few
* pA, so every current read is a static one.
.param ramp = 100m
vsource supply 0 pwl(0 0 10u 0 {10u + ramp} {vdd} {ramp + 5m} {vdd})
rsource supply vdd 10
vground vss 0 0

.csparam time_stop={ramp + 5m}

* PIN DRIVERS
* Every pin is driven from the supply through 1 kOhm, with its own meter.
vmeter4 supply drive4 0
vmeter3 supply drive3 0
vmeter2 supply drive2 0
vmeter1 supply drive1 0
vmeter0 supply drive0 0
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

.control
set width=200
save v(vdd) i(vmeter4) i(vmeter3) i(vmeter2) i(vmeter1) i(vmeter0)
tran 50u $&time_stop 0 100u uic

* HIGHEST CURRENT OF ANY ONE PIN
* A meter's current is positive into the macro. The figure is the highest of the five, and the
* supply at which it was drawn is printed beside it.
let worst = -1
let worst_supply = -1
let supply_level = v(vdd)
foreach pin 4 3 2 1 0
  let pin_peak = -1
  meas tran pin_peak max i(vmeter{$pin}) from=10u to=$&time_stop
  if pin_peak lt 0
    echo "ERROR: pin_current_max_ua, no maximum for trim$pin"
    quit 1
  end
  let peak_ua = pin_peak*1e6
  echo "trim$pin: $&peak_ua uA"
  if pin_peak gt worst
    let worst = pin_peak
    let current = i(vmeter{$pin})
    let at_peak = (current ge vecmax(current))*supply_level
    let worst_supply = vecmax(at_peak)
  end
end

let pin_current_max_ua = worst*1e6
let pin_current_worst_v = worst_supply
print pin_current_max_ua pin_current_worst_v
.endc
.end
