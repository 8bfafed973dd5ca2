* Small divider for the trim tests, with the ports of the real core
.subckt other_cell a b
xr1 a b b sky130_fd_pr__res_xhigh_po w=1.41 l=10
.ends other_cell

.subckt disloc_core vdd vss tap lo g e1 e2 r2t n1 n2 n3 n4 n5 n6
+ m1 m2 m3 m4 m5 m6

* HYSTERESIS
xrh1 vdd h1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=30
XRH2 H1 N1 VSS SKY130_FD_PR__RES_XHIGH_PO W=1.41 L=30

* TRIM STEPS
xr16a n1 s16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=160
xr16b s16 n2 vss sky130_fd_pr__res_xhigh_po
+ w = 1.41 l = 160
xr8 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=160 ; eight steps
xr4 n4 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=80
xr2 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40 $ two steps
xr1 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=40 m=2 mult=2

* FIXED PART
xrt1 n6 t1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=882
xrt2 t1 tap vss sky130_fd_pr__res_xhigh_po w=1.41 l=882
xrb1 tap lo vss sky130_fd_pr__res_xhigh_po w=1.41 l=400
xrb2 lo vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=532

* TWIN CHAIN
xm1 tap m1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=5.5
xm2 m1 m2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=29
xm3 m2 m3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
xm4 m3 m4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.3
xm5 m4 m5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=3.7
xm6a m5 m6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=1.9
xm6b m6 g vss sky130_fd_pr__res_xhigh_po w=1.41 l=5000

* BIAS
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2t e2 r2t vss sky130_fd_pr__res_xhigh_po w=1.41 l=50
xmn tap g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias vdd pb vss sky130_fd_pr__res_xhigh_po w=1.41 l=500
xmp pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends disloc_core
