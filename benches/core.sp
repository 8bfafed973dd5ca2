Disloc composite diodes, crossing current and both static thresholds

* COMPOSITE DIODES
* Kit devices at the sizes of disloc_sense and disloc_core, fed with one swept current.
iref vdd g1s dc 100n
vsense g1s g1 0
xmn1 g1 g1 e1 e1 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
fcopy vdd g3 vsense 1
xmn3 g3 g3 r2t r2t sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6
xr2a r2t r2m vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr2b r2m e3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xq3a vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3c vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3d vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3e vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3f vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3g vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3h vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* MACRO WITH ITS STATES TIED
* The core, both senses and the switches, with lock, hold and bod tied, so that a DC sweep of the
* supply gives a static threshold at each sense. d and db cross 2.0 V near the buffer's trip.
* Every composite diode is raised by vf_shift, which stands in for the resistors' temperature
* coefficient below.
.param vf_shift = 0
.subckt bench_macro vdd vss trim4 trim3 trim2 trim1 trim0 lock bod d db
xcore vdd vss tap tap2 gc e1c e2c r2tc gbc e1bc e2bc r2tbc n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6 disloc_core
vbranch gc g 0
vbranchb gbc gb 0
vshift1 e1 e1c {vf_shift}
vshift2 e2 e2c {vf_shift}
vshift3 r2t r2tc {vf_shift}
vshift1b e1b e1bc {vf_shift}
vshift2b e2b e2bc {vf_shift}
vshift3b r2tb r2tbc {vf_shift}
xsense vdd vss g e1 e2 r2t d vdd disloc_sense
xsenseb vdd vss gb e1b e2b r2tb db vdd disloc_sense
xswitch vdd vss n1 n2 n3 n4 n5 n6 tap m1 m2 m3 m4 m5 m6 tap2 k1 k2 k3 k4 k5 k6 trim4 trim3 trim2 trim1 trim0 lock vss bod disloc_switch
cd d vss 20f
cdb db vss 20f
.ends bench_macro

* rise: lockout, flag asserted; fall: released, flag released; back: released, flag asserted
xrise vdd vss vss vss vss vss vss vdd vdd drise dbrise bench_macro
xrisem16 vdd vss vdd vss vss vss vss vdd vdd drisem16 dbrisem16 bench_macro
xrisep15 vdd vss vss vdd vdd vdd vdd vdd vdd drisep15 dbrisep15 bench_macro
xfall vdd vss vss vss vss vss vss vss vss dfall dbfall bench_macro
xfallm16 vdd vss vdd vss vss vss vss vss vss dfallm16 dbfallm16 bench_macro
xfallp15 vdd vss vss vdd vdd vdd vdd vss vss dfallp15 dbfallp15 bench_macro
xback vdd vss vss vss vss vss vss vss vdd dback dbback bench_macro

vsupply vdd 0 {vdd}
vground vss 0 0

.control
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 85
* Every vector is made before the first analysis, so that later plots still see it.
let vf = vector(3)
let vth = vector(4)
let vth_m16 = vector(4)
let vth_p15 = vector(4)
let vbo = vector(4)
let vbo_m16 = vector(4)
let vbo_p15 = vector(4)
let pass = 0
let card = 0
let shift = 0
let vrise = -1
let vrisem16 = -1
let vrisep15 = -1
let vbofall = -1
let vbofallm16 = -1
let vbofallp15 = -1
let vfall = -1
let vborise = -1
let load_main_a = -1
let load_flag_a = -1
let shift_kit = vector(3)
let shift_combined = vector(3)
let failures = 0

* COMPOSITE DIODES AT THEIR CROSSING
let index = 0
while index < 3
  let t = temps[index]
  option temp=$&t
  dc iref 40n 240n 2n
  let diff = v(g1) - v(g3)
  let ic = -1
  let vfc = -1
  meas dc ic when diff=0
  meas dc vfc find v(g1) when diff=0
  let ihigh = ic*1.2
  let ilow = ic/1.2
  let dt = t - 25
  let ikit = ic*(1 - 1.47e-3*2 + 2.7e-6*4)/(1 - 1.47e-3*dt + 2.7e-6*dt*dt)
  let icombined = ic*(1 - 2.47e-3*2 + 2.7e-6*4)/(1 - 2.47e-3*dt + 2.7e-6*dt*dt)
  let vfhigh = -1
  let vflow = -1
  let vfkit = -1
  let vfcombined = -1
  meas dc vfhigh find v(g1) at=$&ihigh
  meas dc vflow find v(g1) at=$&ilow
  meas dc vfkit find v(g1) at=$&ikit
  meas dc vfcombined find v(g1) at=$&icombined
  if ic < 0 | vfc < 0 | vfhigh < 0 | vflow < 0 | vfkit < 0 | vfcombined < 0
    echo "error: no crossing of the composite diodes at $&t C"
    let failures = failures + 1
  else
    let vf[index] = vfc
    let shift_kit[index] = vfkit - vfc
    let shift_combined[index] = vfcombined - vfc
    let ic_na = ic*1e9
    let vf_v = vfc
    let dvf_dlni_mv = 1000*(vfhigh - vflow)/(2*ln(1.2))
    print ic_na vf_v dvf_dlni_mv
  end
  let index = index + 1
end

* STATIC THRESHOLDS
* ngspice holds res_xhigh_po at its 27 C value. Scaling every resistor by k is the same as
* reading each composite diode at 1/k of its current, so every diode is raised by V_F(I_c/k) -
* V_F(I_c) from the sweep above, with k = (1 + tc1 (T - 25) + tc2 (T - 25)^2) over its value at
* 27 C, with the per-device card's tc1 of -1.47e-3/K, which R1 and R1' null, and tc2 = 2.7e-6/K^2.
* A fourth pass at 27 C adds 10 mV to every diode, and its sensitivity gives the thresholds for
* the combined card's -2.47e-3/K without three more passes.
while pass < 4
  let card = floor(pass/3)
  let t = temps[pass - 2*card]
  let shift = shift_kit[pass - 3*card]*(1 - card) + (shift_kit[1] + 0.01)*card
  alterparam vf_shift = $&shift
  reset
  option temp=$&t
  dc vsupply 2.5 3.8 2m
  let vrise = -1
  let vrisem16 = -1
  let vrisep15 = -1
  let vbofall = -1
  let vbofallm16 = -1
  let vbofallp15 = -1
  meas dc vrise when v(drise)=2.0
  meas dc vrisem16 when v(drisem16)=2.0
  meas dc vrisep15 when v(drisep15)=2.0
  meas dc vbofall when v(dbfall)=2.0
  meas dc vbofallm16 when v(dbfallm16)=2.0
  meas dc vbofallp15 when v(dbfallp15)=2.0
  if vrise < 0 | vrisem16 < 0 | vrisep15 < 0 | vbofall < 0 | vbofallm16 < 0 | vbofallp15 < 0
    echo "error: a sense does not cross 2.0 V from 2.5 to 3.8 V at $&t C"
    let failures = failures + 1
  end
  let vth[pass] = vrise
  let vth_m16[pass] = vrisem16
  let vth_p15[pass] = vrisep15
  let vbo[pass] = vbofall
  let vbo_m16[pass] = vbofallm16
  let vbo_p15[pass] = vbofallp15
  if card = 0
    let vth_rise_static_v = vrise
    let vbo_fall_static_v = vbofall
    print vth_rise_static_v vbo_fall_static_v
  end

  * LOADS AND THE OTHER STATES
  if card = 0 & t = 27
    let vfall = -1
    let vborise = -1
    let load_main_a = -1
    let load_flag_a = -1
    meas dc vfall when v(dfall)=2.0
    meas dc vborise when v(dbback)=2.0
    meas dc load_main_a find i(v.xrise.vbranchb) when v(drise)=2.0
    meas dc load_flag_a find i(v.xfall.vbranch) when v(dbfall)=2.0
    if vfall < 0 | vborise < 0 | load_main_a < 0 | load_flag_a < 0
      echo "error: no balance for the falling threshold, the flag's release or a load at 27 C"
      let failures = failures + 1
    end
    let hysteresis_static_v = vrise - vfall
    let flag_hysteresis_static_v = vborise - vbofall
    let load_main_na = load_main_a*1e9
    let load_flag_na = load_flag_a*1e9
    let vth_m16_v = vrisem16
    let vth_p15_v = vrisep15
    let vbo_m16_v = vbofallm16
    let vbo_p15_v = vbofallp15
    print hysteresis_static_v flag_hysteresis_static_v load_main_na load_flag_na
    print vth_m16_v vth_p15_v vbo_m16_v vbo_p15_v
  end
  let pass = pass + 1
end

* SLOPES
* load_main_na is the flag's branch current at the rising threshold, load_flag_na the main
* branch's at V_BO; both sit in the trim procedure's prediction.
if failures > 0
  echo "error: $&failures measurements failed, no slopes printed"
else
  let vf_slope_mv_per_k = 1000*(vf[2] - vf[0])/85
  let vth_slope_mv_per_k = 1000*(vth[2] - vth[0])/85
  let vth_slope_m16_mv_per_k = 1000*(vth_m16[2] - vth_m16[0])/85
  let vth_slope_p15_mv_per_k = 1000*(vth_p15[2] - vth_p15[0])/85
  let vbo_slope_mv_per_k = 1000*(vbo[2] - vbo[0])/85
  let vbo_slope_m16_mv_per_k = 1000*(vbo_m16[2] - vbo_m16[0])/85
  let vbo_slope_p15_mv_per_k = 1000*(vbo_p15[2] - vbo_p15[0])/85
  let vth_per_shift = (vth[3] - vth[1])/0.01
  let vbo_per_shift = (vbo[3] - vbo[1])/0.01
  let vth_slope_combined_tc_mv_per_k = vth_slope_mv_per_k + 1000*vth_per_shift*(shift_combined[2] - shift_kit[2] - shift_combined[0] + shift_kit[0])/85
  let vbo_slope_combined_tc_mv_per_k = vbo_slope_mv_per_k + 1000*vbo_per_shift*(shift_combined[2] - shift_kit[2] - shift_combined[0] + shift_kit[0])/85
  print vf_slope_mv_per_k vth_slope_mv_per_k vth_slope_m16_mv_per_k vth_slope_p15_mv_per_k
  print vbo_slope_mv_per_k vbo_slope_m16_mv_per_k vbo_slope_p15_mv_per_k
  print vth_slope_combined_tc_mv_per_k vbo_slope_combined_tc_mv_per_k
end
.endc
.end
