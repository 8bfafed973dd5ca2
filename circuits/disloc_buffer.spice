.subckt disloc_buffer vdd vss d vok lock

* INPUT STAGE
* Only two small gates sit on d, about 6 fF. The PMOS puts the trip near vdd - |Vtp|, well
* above the 0.5 to 0.9 V low of d, and the long limiter keeps the crossing current near
* 1 uA while d moves slowly.
xpin x1 d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlima x1 vdd lim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlimb lim vdd nin vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnin nin d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Once released, the feed pair bypasses the limiter against the dip that d takes when the
* hysteresis switch closes, because I3 follows the tap before the slow mirror does. It
* acts only through xnin, so it cannot hold a release while d is low.
xfeeda x1 y feed vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfeedb feed y nin vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcap vss x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; 50 fF against the kick from y

* SECOND STAGE
* A Schmitt trigger, because x1 lingers near mid-supply while d crosses slowly, and the
* switch edges coupled back through lock made a plain inverter ring. Its hysteresis on x1
* is worth well under a millivolt at vdd.
xps1 ps x1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps2 y x1 ps vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xps3 vss y ps vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns1 ns x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns2 y x1 ns vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns3 vdd y ns vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DRIVERS
xnl lock y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl lock y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.5 pF of switch gates
xno vok lock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpo vok lock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 pF load

.ends disloc_buffer
