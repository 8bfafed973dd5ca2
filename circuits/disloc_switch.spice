.subckt disloc_switch vdd vss n1 n2 n3 n4 n5 n6 tap m1 m2 m3 m4 m5 m6 tap2 k1 k2 k3 k4 k5 k6 trim4 trim3 trim2 trim1 trim0 lock hold bod

* PIN INPUTS
xpin4 trim4 t4n t4p hold vdd vss disloc_switch_pin
xpin3 trim3 t3n t3p hold vdd vss disloc_switch_pin
xpin2 trim2 t2n t2p hold vdd vss disloc_switch_pin
xpin1 trim1 t1n t1p hold vdd vss disloc_switch_pin
xpin0 trim0 t0n t0p hold vdd vss disloc_switch_pin

* LOCK INVERTER
xnl lockn lock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl lockn lock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP SWITCHES
* 20/0.5 stays under 2 % of a 49.3k step at 2.9 V, with the sources within 1 V of vdd.
xswh vdd lock n1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; shorts the hysteresis segment once released
xsw4 n1 t4n n2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; on when trim4 = 1
xsw3 n2 t3p n3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; on when trim3 = 0
xsw2 n3 t2p n4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1 n4 t1p n5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0 n5 t0p n6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TWIN SWITCHES
* The twins are 60/0.5 to stay under 2 % of the 59.5k twin step, because their sources sit
* at the tap near 2.3 V with body effect from the vdd well.
xtwh tap lockn m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; on in lockout
xtw4 m1 t4p m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; on when trim4 = 0
xtw3 m2 t3n m3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; on when trim3 = 1
xtw2 m3 t2n m4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xtw1 m4 t1n m5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xtw0 m5 t0n m6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* FLAG BRANCH SWITCHES
* The flag's branch sits at tap2, near 2.2 V at V_BO, so these see about the gate drive of the
* twin switches above against a 78.6k twin step.
xswf tap2 bod k1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; shorts the flag's hysteresis segment once released
xuw4 k1 t4p k2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; on when trim4 = 0
xuw3 k2 t3n k3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; on when trim3 = 1
xuw2 k3 t2n k4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xuw1 k4 t1n k5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xuw0 k5 t0n k6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends disloc_switch

.subckt disloc_switch_pin pin inverted buffered hold vdd vss
xmk pin inverted vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; keeper, up to 7 uA while a driver pulls the pin through its trip

* HOLD PULL-DOWN
* The series gate sense comes from an inverter of its own, not from inverted, which carries the
* switch gates and lags a fast ramp. An open pin coupled up by the ramp would otherwise pass its
* trip with the pull-down still off.
xgp sense pin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; keeps up with a 10 us ramp
xgn sense pin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; trip 0.1 to 0.3 vdd above that of inverted
xhg pin sense middle vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhk middle hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; gate loads hold, keep the size

* INVERTERS
xni inverted pin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi inverted pin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb buffered inverted vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb buffered inverted vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends disloc_switch_pin
