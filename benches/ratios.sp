Disloc core ratios of both senses against their design values

* CORE AT CODE 00000, LOCKED
* Ports tied as the switches tie them in lockout with the flag asserted: s3 to s0 shorted, with
* th, t4 and u4.
xcore vdd vss tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n2 n2 n2 n2 tap tap m3 m4 m5 m6 k1 k1 k3 k4 k5 k6 disloc_core

vsupply vdd 0 {vdd}
vground vss 0 0
iload g vss dc 0
iloadb gb vss dc 0
iptat r2t vss dc 0
iptatb r2tb vss dc 0
ifollower vss e1 dc 0
ifollowerb vss e1b dc 0
rreplica e2 vss 1g
rreplicab e2b vss 1g
bthermometer celsius 0 v=temper

.control
* Every vector is made before the first analysis, so that later plots still see it.

* DESIGN VALUES
* Segment sums of disloc_trim.ladder.resistance over the units of circuits/disloc_core.spice, in
* this state. With R_top = rh + s4 + rt and R_total = R_top + ra + rb:
*   N = R_total/(ra + rb), (R1 + R_th)/R2 = (t3 + t2 + t1 + t0 + r1 + R_top || (ra + rb))/r2
*   N2 = R_total/rb, (R1' + R_th2)/R2' = (fh + u3 + u2 + u1 + u0 + r1b + (R_top + ra) || rb)/r2b
* The PTAT share of the bracket is taken as 0.43 for both senses. Each pair's design difference is
* n_F V_T ln 8 with the emission coefficient of the schematic at tt.
let n_design = 1.279449
let k_design = 16.65867
let n2_design = 1.425306
let k2_design = 17.90725
let ptat_share = 0.43
let current = 100e-9
let vtap = 0
let vtap2 = 0
let vg_open = 0
let vgb_open = 0
let branch = 0
let branch2 = 0
let r2 = 0
let r2b = 0
let pair = 0
let pair2 = 0
let pair_design = 0

* DIVIDER
op
let vtap = v(tap)
let vtap2 = v(tap2)
let vg_open = v(g)
let vgb_open = v(gb)

* SUPPLY BRANCHES
alter iload dc = $&current
op
let branch = (vg_open - v(g))/current
alter iload dc = 0
alter iloadb dc = $&current
op
let branch2 = (vgb_open - v(gb))/current

* PTAT RESISTORS AND PAIRS
* Q1 and the eight Q3 units carry the same current, as at the crossing, and so do Q1' and Q3'.
alter iloadb dc = 0
alter iptat dc = -$&current
alter iptatb dc = -$&current
alter ifollower dc = $&current
alter ifollowerb dc = $&current
op
let r2 = (v(r2t) - v(xcore.e3))/current
let r2b = (v(r2tb) - v(xcore.e3b))/current
let pair = v(e1) - v(xcore.e3)
let pair2 = v(e1b) - v(xcore.e3b)
let pair_design = 1.0153*8.617333e-5*(v(celsius) + 273.15)*ln(8)

let failed = 0
if vtap <= 0 | vtap2 <= 0 | branch <= 0 | branch2 <= 0 | r2 <= 0 | r2b <= 0 | pair <= 0 | pair2 <= 0
  echo "error: the core gives no divider, branch resistance or PTAT pair for one of the senses"
  let failed = 1
end
if failed = 0
  let ratio_n = v(vdd)/vtap
  let ratio_k = branch/r2
  let ratio_pair = pair/pair_design
  let ratio_n2 = v(vdd)/vtap2
  let ratio_k2 = branch2/r2b
  let ratio_pair2 = pair2/pair_design
  let shift = ratio_n/n_design*(1 - ptat_share + ptat_share*ratio_k/k_design*ratio_pair) - 1
  let shift2 = ratio_n2/n2_design*(1 - ptat_share + ptat_share*ratio_k2/k2_design*ratio_pair2) - 1

  * The rising threshold sits at 3.00 V, and the flag's shift is taken at V_BO, 3.32 V.
  let main_error_mv = 3000*abs(shift)
  let flag_error_mv = 3320*abs(shift2)
  let ratio_error_mv = main_error_mv
  if flag_error_mv > main_error_mv
    let ratio_error_mv = flag_error_mv
  end
  let r2_kohm = r2/1000
  let r2b_kohm = r2b/1000
  print ratio_n ratio_k ratio_pair r2_kohm main_error_mv
  print ratio_n2 ratio_k2 ratio_pair2 r2b_kohm flag_error_mv
  print ratio_error_mv
end
.endc
.end
