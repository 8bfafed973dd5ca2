.subckt disloc_core vdd vss tap lo g e1 e2 r2t n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6

* Written by scripts/core_units.py from its unit table. Every resistor is res_xhigh_po at
* w=1.41 (2 kOhm/sq), built from the units that layout/disloc_core.tcl draws, so only ratios
* set the threshold and LVS compares unit for unit.

* DIVIDER AND SUPPLY BRANCH
* rh: hysteresis, shorted once released; 106 mV at tt
xrh_1 vdd n1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=166.85

* s4: 16 steps, in while trim4 = 0
xs4_1 n1 s4_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=266.98
xs4_2 s4_1 n2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=266.98

* s3: 8 steps
xs3_1 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=266.98

* s2: 4 steps
xs2_1 n3 n4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=133.48

* s1: 2 steps
xs1_1 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=66.74

* s0: 1 step
xs0_1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.37

* rt: centres the rising threshold at tt
xrt_1 n6 rt_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrt_2 rt_1 rt_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrt_3 rt_2 tap vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.37

* rb: R_bot above lo
xrb_1 tap rb_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_5 rb_4 rb_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_6 rb_5 rb_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_7 rb_6 rb_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_8 rb_7 rb_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_9 rb_8 rb_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_10 rb_9 lo vss sky130_fd_pr__res_xhigh_po w=1.41 l=133.48

* rl: lo at 0.45 of vdd
xrl_1 lo rl_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_2 rl_1 rl_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_3 rl_2 rl_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_4 rl_3 rl_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_5 rl_4 rl_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_6 rl_5 rl_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_7 rl_6 rl_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_8 rl_7 rl_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_9 rl_8 rl_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_10 rl_9 rl_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_11 rl_10 rl_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_12 rl_11 rl_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrl_13 rl_12 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

* th: twin of rh, in once released
xth_1 tap m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=106.25

* t4: twin of s4
xt4_1 m1 t4_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=170.02
xt4_2 t4_1 m2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=170.02

* t3: twin of s3
xt3_1 m2 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=170.02

* t2: twin of s2
xt2_1 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=85.0

* t1: twin of s1
xt1_1 m4 m5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=42.49

* t0: twin of s0
xt0_1 m5 m6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=21.24

* r1: (R1 + R_th)/R2 = 18.7 nulls the bracket slope with tc1 = -1.47e-3/K
xr1_1 m6 r1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_24 r1_23 r1_24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_25 r1_24 r1_25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_26 r1_25 r1_26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_27 r1_26 r1_27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_28 r1_27 r1_28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_29 r1_28 r1_29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_30 r1_29 r1_30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1_31 r1_30 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

* r2: 553k, crossing current near 99 nA at 27 C
xr2_1 r2t r2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr2_2 r2_1 e3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

* PNP UNITS
* W3p40L3p40 throughout because it matches to 0.22 % in saturation current.
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_1 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_2 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_4 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_5 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_6 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_7 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_8 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* DUMMIES
xdlong_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_3 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_4 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdeight_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=266.98
xdeight_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=266.98
xdhysteresis_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=166.85
xdhysteresis_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=166.85
xqd_1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_16 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_17 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_18 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_19 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_20 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends disloc_core
