.subckt disloc_core vdd vss tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6

* Written by scripts/core_units.py from its unit table. Every resistor is res_xhigh_po at
* w=1.41 (2 kOhm/sq), built from the units that layout/disloc_core.tcl draws, so only ratios
* set the threshold and LVS compares unit for unit.

* DIVIDER AND SUPPLY BRANCHES
* rh: hysteresis, shorted once released
xrh_1 vdd n1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

* s4: 16 steps, in while trim4 = 0
xs4_1 n1 s4_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=316.8
xs4_2 s4_1 n2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=316.8

* s3: 8 steps
xs3_1 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=316.8

* s2: 4 steps
xs2_1 n3 n4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=158.39

* s1: 2 steps
xs1_1 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=79.18

* s0: 1 step
xs0_1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=39.57

* rt: centres the rising threshold at tt
xrt_1 n6 rt_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrt_2 rt_1 rt_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrt_3 rt_2 tap vss sky130_fd_pr__res_xhigh_po w=1.41 l=28.66

* ra: sets V_BO
xra_1 tap ra_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xra_2 ra_1 ra_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xra_3 ra_2 tap2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=73.74

* rb: R_b2
xrb_1 tap2 rb_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_5 rb_4 rb_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_6 rb_5 rb_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_7 rb_6 rb_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_8 rb_7 rb_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_9 rb_8 rb_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_10 rb_9 rb_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_11 rb_10 rb_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_12 rb_11 rb_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_13 rb_12 rb_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_14 rb_13 rb_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_15 rb_14 rb_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_16 rb_15 rb_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_17 rb_16 rb_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_18 rb_17 rb_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_19 rb_18 rb_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_20 rb_19 rb_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xrb_21 rb_20 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

* th: twin of rh, in once released
xth_1 tap m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=226.08

* t4: twin of s4
xt4_1 m1 t4_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27
xt4_2 t4_1 t4_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27
xt4_3 t4_2 t4_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27
xt4_4 t4_3 m2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27

* t3: twin of s3
xt3_1 m2 t3_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27
xt3_2 t3_1 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27

* t2: twin of s2
xt2_1 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=191.27

* t1: twin of s1
xt1_1 m4 m5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=95.62

* t0: twin of s0
xt0_1 m5 m6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=47.79

* r1: nulls the threshold's slope with tc1 = -1.47e-3/K and the flag's load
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
xr1_25 r1_24 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=70.46

* r2: 553k, crossing current near 99 nA at 27 C
xr2_1 r2t r2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr2_2 r2_1 e3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

* fh: flag hysteresis, shorted once the flag is released
xfh_1 tap2 fh_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=171.09
xfh_2 fh_1 k1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=171.09

* u4: twin of s4
xu4_1 k1 u4_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73
xu4_2 u4_1 u4_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73
xu4_3 u4_2 u4_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73
xu4_4 u4_3 k2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73

* u3: twin of s3
xu3_1 k2 u3_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73
xu3_2 u3_1 k3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73

* u2: twin of s2
xu2_1 k3 k4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=252.73

* u1: twin of s1
xu1_1 k4 k5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=126.35

* u0: twin of s0
xu0_1 k5 k6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=63.16

* r1b: nulls V_BO's slope with the main sense's load
xr1b_1 k6 r1b_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_4 r1b_3 r1b_4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_5 r1b_4 r1b_5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_6 r1b_5 r1b_6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_7 r1b_6 r1b_7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_8 r1b_7 r1b_8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_9 r1b_8 r1b_9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_10 r1b_9 r1b_10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_11 r1b_10 r1b_11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_12 r1b_11 r1b_12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_13 r1b_12 r1b_13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_14 r1b_13 r1b_14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_15 r1b_14 r1b_15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_16 r1b_15 r1b_16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_17 r1b_16 r1b_17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_18 r1b_17 r1b_18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_19 r1b_18 r1b_19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_20 r1b_19 r1b_20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_21 r1b_20 r1b_21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_22 r1b_21 r1b_22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr1b_23 r1b_22 gb vss sky130_fd_pr__res_xhigh_po w=1.41 l=123.2

* r2b: R2'
xr2b_1 r2tb r2b_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xr2b_2 r2b_1 e3b vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21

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
xq1b vss vss e1b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_1 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_2 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_3 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_4 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_5 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_6 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_7 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b_8 vss vss e3b sky130_fd_pr__pnp_05v5_W3p40L3p40

* DUMMIES
xdlong_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_3 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_4 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdlong_5 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=187.21
xdeight_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=316.8
xdeight_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=316.8
xdbranch_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=70.46
xdbranch_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=70.46
xdflag_twin_step_1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=63.16
xdflag_twin_step_2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=63.16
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
xqd_21 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_22 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends disloc_core
