Disloc composite diodes, crossing current and bracket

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

* THE PROJECT'S CORE AT CODE 00000, LOCKED
* The hysteresis switch is held in lockout from the bench, so a static sweep gives the rising
* threshold. A second core with nothing on its tap reads 1/N from the same resistor corner.
xcore vdd vss tap lo g ce1 ce2 cr2t n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 disloc_core
xsense vdd vss g ce1 ce2 cr2t d share disloc_sense
vshare share vdd 0
xswitch vdd vss n1 n2 n3 n4 n5 n6 tap m1 m2 m3 m4 m5 m6 t4 t3 t2 t1 t0 lock hold disloc_switch
xref vdd vss rtap rlo rg re1 re2 rr2t r1 r2 r3 r4 r5 r6 rm1 rm2 rm3 rm4 rm5 rm6 disloc_core
xrefswitch vdd vss r1 r2 r3 r4 r5 r6 rtap rm1 rm2 rm3 rm4 rm5 rm6 t4 t3 t2 t1 t0 lock hold disloc_switch
cd d vss 20f
rt4 t4 vss 1k
rt3 t3 vss 1k
rt2 t2 vss 1k
rt1 t1 vss 1k
rt0 t0 vss 1k
rlock lock vdd 1k
rhold hold vss 1k

* LONE RESISTOR
iprobe vdd rp dc 1u
xrp rp vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=100

vsupply vdd 0 {vdd}
vground vss 0 0

.control
let temps = vector(3)
let temps[0] = 0
let temps[1] = 27
let temps[2] = 85
let vf = vector(3)
let bracket = vector(3)
let bracket_kit = vector(3)
let bracket_combined = vector(3)
let res = vector(3)
let vf_kit = vector(3)
let vf_combined = vector(3)
let failures = vector(2)
let index = 0
while index < 3
  let t = temps[index]
  option temp=$&t
  let failures[1] = 0

  * COMPOSITE DIODE AT THE CROSSING
  dc iref 20n 300n 0.5n
  let diff = v(g1) - v(g3)
  let ic = -1
  let vfc = -1
  meas dc ic when diff=0
  meas dc vfc find v(g1) when diff=0
  if ic < 0 | vfc < 0
    echo "error: no crossing of the composite diodes at $&t C"
    let failures[0] = failures[0] + 1
    let failures[1] = 1
    let ic = 100e-9
  end

  * KIT COEFFICIENTS BY HAND
  * ngspice holds res_xhigh_po at its 27 C value, so every resistor, R2 with the rest, would be
  * (1 + tc1 (T - 25) + tc2 (T - 25)^2)/(1 + 2 tc1 + 4 tc2) times larger on silicon, with the
  * cards' tnom of 25 C and tc2 = 2.7e-6/K^2. Ratios stay, and only the crossing current moves,
  * so V_F is read again at the current scaled back by that factor.
  let dt = t - 25
  let kit_factor = (1 - 1.47e-3*dt + 2.7e-6*dt*dt)/(1 - 1.47e-3*2 + 2.7e-6*4)
  let combined_factor = (1 - 2.47e-3*dt + 2.7e-6*dt*dt)/(1 - 2.47e-3*2 + 2.7e-6*4)
  let ikit = ic/kit_factor
  let icombined = ic/combined_factor
  let ihigh = ic*1.2
  let ilow = ic/1.2
  let vfkit = -1
  let vfcombined = -1
  let vfhigh = -1
  let vflow = -1
  meas dc vfkit find v(g1) at=$&ikit
  meas dc vfcombined find v(g1) at=$&icombined
  meas dc vfhigh find v(g1) at=$&ihigh
  meas dc vflow find v(g1) at=$&ilow
  let vf[index] = vfc
  let vf_kit[index] = vfkit
  let vf_combined[index] = vfcombined
  if vfkit < 0 | vfcombined < 0 | vfhigh < 0 | vflow < 0
    echo "error: composite diode current out of the sweep at $&t C"
    let failures[0] = failures[0] + 1
    let failures[1] = 1
  end
  if failures[1] = 0
    let ic_na = ic*1e9
    let vf_v = vfc
    let dvf_dlni_mv = 1000*(vfhigh - vflow)/(2*ln(1.2))
    print ic_na vf_v dvf_dlni_mv
  end

  * STATIC THRESHOLD AND BRACKET
  dc vsupply 2.5 3.6 1m
  let vth = -1
  let ratio = -1
  meas dc vth when v(d)=1.5
  let divider = v(rtap)/v(vdd)
  meas dc ratio find divider when v(d)=1.5
  let bracket[index] = vth*ratio
  let bracket_kit[index] = vth*ratio + vf_kit[index] - vf[index]
  let bracket_combined[index] = vth*ratio + vf_combined[index] - vf[index]
  if vth < 0 | ratio < 0
    echo "error: d never crosses 1.5 V from 2.5 to 3.6 V at $&t C"
    let failures[0] = failures[0] + 1
  else
    let bracket_v = vth*ratio
    let vth_static_v = vth
    print vth_static_v bracket_v
  end

  op
  let res[index] = v(rp)/1u
  let res_kohm = res[index]/1000
  print res_kohm
  let index = index + 1
end

* SLOPES, SHARE AND ROOM
* bracket_slope_mv_per_k carries the per-device card's tc1 of -1.47e-3/K and tc2, which R1
* nulls. The combined card's -2.47e-3/K and the simulator's own (none) are printed beside it.
let failed = failures[0]
if failed > 0
  echo "error: $&failed measurements failed, no figures printed"
else
  let vf_slope_mv_per_k = 1000*(vf[2] - vf[0])/85
  let bracket_slope_mv_per_k = 1000*(bracket_kit[2] - bracket_kit[0])/85
  let bracket_slope_combined_tc_mv_per_k = 1000*(bracket_combined[2] - bracket_combined[0])/85
  let bracket_slope_simulated_mv_per_k = 1000*(bracket[2] - bracket[0])/85
  let ptat_share = (bracket[1] - vf[1])/bracket[1]
  let res_tc1_per_k = (res[2] - res[0])/(res[1]*85)
  let bracket_room_v = 2.6 - vecmax(bracket)
  print vf_slope_mv_per_k bracket_slope_mv_per_k bracket_slope_combined_tc_mv_per_k bracket_slope_simulated_mv_per_k
  print ptat_share res_tc1_per_k bracket_room_v
end
.endc
.end
