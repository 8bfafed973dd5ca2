Disloc power-up in 1 ms and a brown-out dip, at code 00000

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* 0 V to the corner supply in 1 ms, then a dip to 2.5 V (10 us down, 100 us there, 10 us up)
vsource supply 0 pwl(0 0 10u 0 1.01m {vdd} 2m {vdd} 2.01m 2.5 2.11m 2.5 2.12m {vdd} 3m {vdd})
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok) v(bod)
tran 0.2u 3m 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(vok) v(bod)

let above = v(vok) - 0.5*v(vdd)
let release_v = -1
let dip_low_us = -1
meas tran time_release when above=0 rise=1 td=10u
meas tran release_level find v(vdd) at=time_release
meas tran time_lock when above=0 fall=1 td=2m
meas tran time_back when above=0 rise=1 td=2m
let release_v = release_level
let dip_low_us = (time_back - time_lock)*1e6
if release_v lt 0
  echo "ERROR: waves, vok never rose on the power-up"
  quit 1
end
if dip_low_us le 0
  echo "ERROR: waves, no lockout and release around the dip"
  quit 1
end
print release_v dip_low_us
.endc
.end
