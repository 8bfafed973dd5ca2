Disloc supply current from 0 V to 4.4 V and back

.include $ROOT/circuits/disloc.spice
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok bod disloc

* SUPPLY
* 2 V/s each way, slow enough that the current is the static one except at the output edges.
* The start at 0 V avoids a false state of R2 that ngspice can find at the first step.
vsource supply 0 pwl(0 0 10u 0 2.21 4.4 4.41 0)
rsource supply vdd 10
vground vss 0 0

.include $ROOT/benches/code00000.sp

.control
save v(vdd) v(vok) i(vsource)
tran 1m 4.41 0 1m uic

let current_ua = -i(vsource)*1e6
set wr_singlescale
set wr_vecnames
wrdata supply_current.txt v(vdd) current_ua v(vok)

let supply_current_3v6_ua = -1
let supply_current_4v4_ua = -1
meas tran current_3v6 find current_ua when v(vdd)=3.6 rise=1
meas tran current_4v4 find current_ua at=2.21
let supply_current_3v6_ua = current_3v6
let supply_current_4v4_ua = current_4v4
if supply_current_3v6_ua lt 0
  echo "ERROR: supply, no current read at 3.6 V"
  quit 1
end
print supply_current_3v6_ua supply_current_4v4_ua
.endc
.end
