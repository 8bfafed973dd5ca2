.subckt disloc_core vdd vss tap lo g e1 e2 r2t n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6

* All resistors are res_xhigh_po at w=1.41 (2 kOhm/sq, 1.354 um effective width), so only
* ratios set the threshold. One trim step is 49.3 kOhm, 0.62 % of the 7.9 MOhm divider, so code
* 01111 still brings a part at 2.75 V up to 3.00 V after the curvature of R_th takes its share.

* TOP RESISTOR
xrh vdd n1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=165.84   ; 245k, 106 mV hysteresis at tt with the buffer's own share
xs4 n1 n2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=533.98    ; 16 steps, in while trim4 = 0
xs3 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=266.98    ; 8 steps
xs2 n3 n4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=133.47    ; 4 steps
xs1 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=66.72     ; 2 steps
xs0 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.34     ; 1 step
xrt n6 tap vss sky130_fd_pr__res_xhigh_po w=1.41 l=422.67   ; 624.4k, centres the rising threshold at tt

* BOTTOM RESISTOR
* 6.26M in all, so the 7.9 MOhm divider draws 0.45 uA at 3.6 V. The low-supply hold reads lo.
xrb tap lo vss sky130_fd_pr__res_xhigh_po w=1.41 l=1803.31
xrl lo vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=2433.74  ; lo at 0.45 of vdd

* R1 WITH TWIN SEGMENTS
* Each twin is 0.632 of its top segment and is switched the other way. The factor is the
* least-squares slope of R_th against the top resistance over the 32 codes in lockout, so R1 + R_th
* is 10.27 MOhm at codes 10000 and 01111 and 10.32 MOhm at 00000, since R_th is curved in the code.
* The trim procedure predicts every code with R1 + R_th of its own.
xth tap m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=104.82   ; twin of xrh
xt4 m1 m2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=337.54    ; twin of xs4
xt3 m2 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=168.75    ; twin of xs3
xt2 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=84.36     ; twin of xs2
xt1 m4 m5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=42.16     ; twin of xs1
xt0 m5 m6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=21.07     ; twin of xs0
xr1 m6 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=5783.07    ; (R1 + R_th)/R2 = 18.66 nulls the bracket slope with tc1 = -1.47e-3/K

* PTAT BRANCH
xr2 r2t e3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=374.42   ; 553k, crossing current 98.7 nA at 27 C

* PNP UNITS
* W3p40L3p40 throughout because it matches to 0.22 % in saturation current.
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3a vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3c vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3d vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3e vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3f vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3g vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3h vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends disloc_core
