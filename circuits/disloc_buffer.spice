.subckt disloc_buffer vdd vss d lo g vok lock hold

* LOW-SUPPLY HOLD
* The pull-up on hold is a PMOS mirror fed from an NMOS stack with its gates on g, and the
* detector is an NMOS with its gate on lo. At low supply g follows the tap at 0.78 of vdd
* and the pull-up wins. Once the supply branch conducts, g stops near V_F while lo keeps
* rising, and the detector takes over. Both sides are NMOS, so their threshold shifts cancel.
xhmd href href vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhmo hold href vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE STACK
* 44 x 0.42/20 keeps the pull-up and its reference under 15 nA each at 4.4 V. While the
* hold is engaged xhsw shorts the lower 22, which doubles the pull-up, gives the hold
* its own hysteresis and lets go of the extra current at the release.
xhr1 href g hr1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr2 hr1 g hr2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr3 hr2 g hr3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr4 hr3 g hr4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr5 hr4 g hr5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr6 hr5 g hr6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr7 hr6 g hr7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr8 hr7 g hr8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr9 hr8 g hr9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr10 hr9 g hr10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr11 hr10 g hr11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr12 hr11 g hr12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr13 hr12 g hr13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr14 hr13 g hr14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr15 hr14 g hr15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr16 hr15 g hr16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr17 hr16 g hr17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr18 hr17 g hr18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr19 hr18 g hr19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr20 hr19 g hr20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr21 hr20 g hr21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr22 hr21 g hr22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr23 hr22 g hr23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr24 hr23 g hr24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr25 hr24 g hr25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr26 hr25 g hr26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr27 hr26 g hr27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr28 hr27 g hr28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr29 hr28 g hr29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr30 hr29 g hr30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr31 hr30 g hr31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr32 hr31 g hr32 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr33 hr32 g hr33 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr34 hr33 g hr34 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr35 hr34 g hr35 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr36 hr35 g hr36 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr37 hr36 g hr37 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr38 hr37 g hr38 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr39 hr38 g hr39 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr40 hr39 g hr40 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr41 hr40 g hr41 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr42 hr41 g hr42 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr43 hr42 g hr43 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhr44 hr43 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhsw hr22 hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DETECTOR AND HOLD CAPACITOR
* The reference is only picoamps below 1 V, so xhc carries hold up with a fast ramp until
* the mirror takes over.
xhd hold lo vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhc vdd hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 0.6 pF in accumulation

* DELAYED HOLD
* The clamps follow hdel, which rises with hold at once and falls a few hundred microseconds
* after it. On a fast ramp hold lets go while g is still rising, and a clamp let go that early
* allows the channel charge of MN3 to lift d above vdd into a false release. hdel discharges
* into hr11, so its current is a share of the reference and grows only as g settles. Once hdel
* passes mid-supply, xdk pulls it to vss and xds opens, so nothing is drawn afterwards.
* hr22 would not do, because xhsw still grounds it while hold falls through mid-supply.
xhbn hb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42    ; beats xhbp, so hb starts low on a fast ramp
xhbp hb hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdu hdel hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; re-engages within microseconds
xdd hdel hb ds vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xds ds hdb hr11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42      ; opens once latched, so hr11 keeps no path to vss
xdk ds hdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc vdd hdel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 0.15 ms after hold at ss_cold_low, 0.56 ms at 85 C
xdnn hdn hdel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long, hdel passes mid-supply slowly
xdnp hdn hdel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbn hdb hdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdbp hdb hdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FALL DETECTOR
* On a fast fall xhc and xdc pull hold and hdel below vss, and the pull-up then needs up to
* 1 ms to bring the hold back while the main path is undefined. xfc keeps the recent supply on
* fd, and once vdd falls about |Vtp| below it, xfh and xfe discharge fd into hold and hdel.
* fd has no leaker, so it draws no current at rest. On a slow fall it follows vdd through xfh
* and xfe, which adds about 0.1 nA to each at 0.1 V/ms and only helps the hold engage again.
* The wells sit on fd because fd is above vdd while the detector acts.
xfk fd fd vdd fd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; wide, so fd keeps up with a 10 us ramp
xfh hold vdd fd fd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfe hdel vdd fd fd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfc vss fd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6   ; 2.4 pF sets both above vdd on a 10 us fall to 1.0 V at sf and fs

* CLAMPS
* The clamp holds d at the level of a diode rather than at vss. Pulled to vss, d drags r2t
* and the channel of MN3 down with it, and their recharge at the release kicks g up by
* about 0.1 V, which lifts d into a false release. hdel also grounds y directly, so
* lock and vok stay in lockout while the input stage cannot read d.
xclamp d hdel clamp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 um long for picoamp leakage at 85 C
xclampd clamp clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; near 0.5 V at the mirror current
xhy y hdel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; beats the Schmitt pull-up

* INPUT STAGE
* Only two small gates sit on d, about 6 fF. The PMOS puts the trip near vdd - |Vtp|, well
* above the 0.5 to 0.9 V low of d. The limiter's gates sit on g rather than vdd, so near
* V_F they hold the crossing current near 100 nA at every supply while d moves slowly.
xpin x1 d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlima x1 g lim vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlimb lim g nin vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnin nin d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* For a short window after the release, the feed pair bypasses the limiter against the dip
* that d takes when the hysteresis switch closes, because I3 follows the tap before the slow
* mirror does. It acts only through xnin, so it cannot hold a release while d is low.
* The window must close again, because a feed pair left on sets the falling trip of d about
* 0.5 V under the rising one and draws microamps while d falls slowly towards it.
xfeeda x1 y feed vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfeedb feed window nin vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcap vss x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; 50 fF against the kick from y

* FEED WINDOW
* window is high through the lockout and falls once released is high. A copy of the limiter
* discharges it, so it closes 30 to 60 us after the release against a dip under 8 us.
* Both windows follow released, a copy of vok, rather than y. While d falls slowly x1 lingers
* near mid-supply and y sags, and a window that followed y reopened the feed pair there and
* moved the falling threshold down by up to 10 mV at some temperatures.
xwindowup window released vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; reopens within a microsecond of a lockout
xwindowdown window released wl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwindowlim1 wl g w1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 0.42/80 on g, half the limiter's current
xwindowlim2 w1 g w2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwindowlim3 w2 g w3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwindowlim4 w3 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwindowcap vss window vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 1.2 pF sets the window length

* PULL PAIR AND ITS WINDOW
* The same trip level both ways leaves the lockout exposed to the mirror image of the dip. When
* the hysteresis switch opens, I3 follows the tap down before the mirror does and d rises for
* a few microseconds. The pull pair holds x1 high against it until pullwindow has charged from
* a copy of the hold's reference, about 0.1 ms after the lockout at tt. It can only lengthen a
* lockout.
xpulla x1 y pull vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullb pull pullwindow vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullwindowdown pullwindow released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; long, so the pair stays off through the edge of y at a release
xpullwindowup pullwindow released pullsource vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullwindowmirror pullsource href vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; copy of xhmd, nanoamps
xpullwindowcap vss pullwindow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; 0.3 pF sets the window length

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
xreln released lock vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; vok's own copy for the windows
xrelp released lock vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends disloc_buffer
