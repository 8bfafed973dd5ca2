Disloc core ratios against their design values

* CORE AT CODE 00000, LOCKED
* Ports tied as the switches tie them in lockout: s3 to s0 shorted, with th and t4.
xcore vdd vss tap lo g e1 e2 r2t n1 n2 n2 n2 n2 n2 tap tap m3 m4 m5 m6 disloc_core

vsupply vdd 0 {vdd}
vground vss 0 0
iload g vss dc 0
iptat r2t vss dc 0
ifollower vss e1 dc 0
rreplica e2 vss 1g
bthermometer celsius 0 v=temper

.control
* Every vector is made before the first analysis, so that later plots still see it.

* DESIGN VALUES
* From circuits/disloc_core.spice by `python3 -m disloc_trim codes`: N at 00000 and
* (R1 + R_th)/R2 in lockout. The bracket's PTAT share is the core bench's at tt, and the
* pair's design difference is n_F V_T ln 8 with the emission coefficient of the schematic at tt.
let n_design = 1.260718
let k_design = 18.70006
let ptat_share = 0.430
let current = 100e-9
let vtap = 0
let vg_open = 0
let branch = 0
let r2 = 0
let pair = 0
let pair_design = 0

* DIVIDER
op
let vtap = v(tap)
let vg_open = v(g)

* SUPPLY BRANCH
alter iload dc = $&current
op
let branch = (vg_open - v(g))/current

* PTAT RESISTOR AND PAIR
* Q1 and the eight Q3 units carry the same current, as at the crossing.
alter iload dc = 0
alter iptat dc = -$&current
alter ifollower dc = $&current
op
let r2 = (v(r2t) - v(xcore.e3))/current
let pair = v(e1) - v(xcore.e3)
let pair_design = 1.0153*8.617333e-5*(v(celsius) + 273.15)*ln(8)

let failed = 0
if vtap <= 0 | branch <= 0 | r2 <= 0 | pair <= 0
  echo "error: the core gives no divider, branch resistance or PTAT pair"
  let failed = 1
end
if failed = 0
  let ratio_n = v(vdd)/vtap
  let ratio_k = branch/r2
  let ratio_pair = pair/pair_design
  let shift = ratio_n/n_design*(1 - ptat_share + ptat_share*ratio_k/k_design*ratio_pair) - 1
  let ratio_error_mv = 3000*abs(shift)
  let r2_kohm = r2/1000
  print ratio_n ratio_k ratio_pair r2_kohm ratio_error_mv
end
.endc
.end
