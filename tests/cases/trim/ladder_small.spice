* Small divider for the trim tests, with the ports of the real core
.subckt other_cell a b
xr1 a b b sky130_fd_pr__res_xhigh_po w=1.41 l=10
.ends other_cell

.subckt disloc_core vdd vss tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n3 n4 n5 n6
+ m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6

* HYSTERESIS
xrh1 vdd h1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=93.6
XRH2 H1 N1 VSS SKY130_FD_PR__RES_XHIGH_PO W=1.41 L=93.6

* TRIM STEPS
xr16a n1 s16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=267
xr16b s16 n2 vss sky130_fd_pr__res_xhigh_po
+ w = 1.41 l = 267
xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=267 ; eight steps
xr4 n4 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=133.5
xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=66.7 $ two steps
xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=66.7 m=2 mult=2

* FIXED PART
xrt1 n6 t1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=254
xrt2 t1 tap vss sky130_fd_pr__res_xhigh_po w=1.41 l=254
xra tap tap2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=449
xrb1 tap2 b1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2000
xrb2 b1 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=2000

* MAIN BRANCH
xm1 tap m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=225
xm2 m1 m2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=643
xm3 m2 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=322
xm4 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=161
xm5 m4 m5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=80.4
xm6a m5 m6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40.2
xm6b m6 r1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=2330
xm6c r1 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=2330

* FLAG BRANCH
xk1 tap2 k1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=342
xk2 k1 k2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=850
xk3 k2 k3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=425
xk4 k3 k4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=212.6
xk5 k4 k5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=106.3
xk6a k5 k6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=53.2
xk6b k6 gb vss sky130_fd_pr__res_xhigh_po w=1.41 l=4390

* BIAS
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2t e2 r2t vss sky130_fd_pr__res_xhigh_po w=1.41 l=374
xr2tb e2b r2tb vss sky130_fd_pr__res_xhigh_po w=1.41 l=374
xmn tap g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias vdd pb vss sky130_fd_pr__res_xhigh_po w=1.41 l=500
xmp pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends disloc_core
