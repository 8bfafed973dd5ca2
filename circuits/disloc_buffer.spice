.subckt disloc_buffer vdd vss d share g vok lock hold

* LOW-SUPPLY HOLD
* share carries a copy of the mirror current I2 against a sink set by g. At picoamp sense
* currents the sink wins, because MN2 has a pnp under it and the sink does not, so the hold is
* engaged; it lets go once the mirror carries more than the sink.
xsink1 share g sink1 vss disloc_buffer_stack
xsink2 sink1 g sink2 vss disloc_buffer_stack
xsink3 sink2 g sink3 vss disloc_buffer_stack
xsink4 sink3 g vss vss disloc_buffer_stack
xhsw sink1 hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; sink 4x while engaged
xcready share vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3   ; holds share at vss through a ramp, under 1 V
xhip hold share vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin hold share vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CLAMPS
* d is clamped two diodes up, clear of the sense's floor
xclamp d hold clamp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 um long, picoamps at 85 C
xclampd clamp clamp clamp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xclampe clamp2 clamp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhy y hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; beats xs1p and xs2p at 1 V

* INPUT STAGE
* Released, xbyp opens and the stage current, at most the limiter's, drops about 0.2 V across
* xrs, so d must fall that much further before x1 rises again. Regeneration at d, static.
xrs vdd top vss sky130_fd_pr__res_xhigh_po w=0.35 l=350   ; 2 MOhm
xbyp top y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 ps d top vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 x1 d ps vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlima x1 g lim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; crossing current near 100 nA
xlimb lim g nin vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnin nin d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND STAGE
* A Schmitt trigger, because x1 lingers near mid-supply while d crosses slowly.
xs1p sp x1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2p y x1 sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3p vss y sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1n sn x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2n y x1 sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3n vdd y sn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DRIVERS
xnl lock y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl lock y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.5 pF of switch gates
xno vok lock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo vok lock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 pF load

.ends disloc_buffer

* 5 x 0.42/20, the longest the kit's card allows
.subckt disloc_buffer_stack top gate bottom vss
xn1 top gate n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 n1 gate n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 n2 gate n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4 n3 gate n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn5 n4 gate bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends disloc_buffer_stack
