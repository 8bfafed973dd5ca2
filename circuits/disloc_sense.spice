.subckt disloc_sense vdd vss g e1 e2 r2t d

* FOLLOWERS
* Each sits in its own isolated p-well with bulk on source, because body effect would add
* about 0.3 V to the composite diode and leave no room for the trim range.
* All three are equal, so their gate-source voltages cancel at the crossing.
xmn1 g g e1 e1 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6   ; diode, 800 um2 for 10 mV sigma at vdd
xmn2 mirror g e2 e2 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6   ; replica of the supply branch
xmn3 d g r2t r2t sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; PTAT branch, pulls d down

* MIRROR
* Five w=5 l=20 in series act as one 5/100 device, 500 um2 in strong inversion
* (0.4 V overdrive at 0.1 uA), for 0.3 % current mismatch.
xmp1a vdd mirror p1a vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp1b p1a mirror p1b vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp1c p1b mirror p1c vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp1d p1c mirror p1d vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp1e p1d mirror mirror vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp2a vdd mirror p2a vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp2b p2a mirror p2b vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp2c p2b mirror p2c vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp2d p2c mirror p2d vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmp2e p2d mirror d vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6

.ends disloc_sense
