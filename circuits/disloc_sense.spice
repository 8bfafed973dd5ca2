.subckt disloc_sense vdd vss g e1 e2 r2t d share

* FOLLOWERS
* Each sits in its own isolated p-well with bulk on source, because body effect would add
* about 0.3 V to the composite diode and leave no room for the trim range.
* All three are equal, so their gate-source voltages cancel at the crossing.
xmn1 g g e1 e1 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6   ; diode, 800 um2 for 10 mV sigma at vdd
xmn2 mirror g e2 e2 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6   ; replica of the supply branch
xmn3 d g r2t r2t sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; PTAT branch, pulls d down

* FLOOR
* In lockout d would sink onto r2t, and MN3's current would then follow the mirror's. xmf keeps d
* above r2t, so the PTAT branch carries its own current even while the mirror is still slewing.
* xmfp cuts the floor while vdd is within about a volt of g, where the buffer trips with d only a
* few hundred millivolts up.
xmf floor g d r2t sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; ten times MN3's W/L
xmfp floor g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WELL JUNCTIONS
* Each p-well is the 40 x 20.58 um diffusion grown by 0.34 um (difftap.9), 40.68 x 21.26 um. The
* deep n-well runs 1.03 um past it under the n-well ring (nwell.6), 42.74 x 23.32 um = 996.70 um2,
* and the ring ends 0.4 um further out (nwell.5), 2 (43.54 + 24.12) = 135.32 um of sidewall.
* MN3's well also holds xmf, whose gate and drain add 0.79 um beyond MN3's drain: 40.68 x 22.05 um,
* 42.74 x 24.11 um = 1030.46 um2 of deep n-well and 2 (43.54 + 24.91) = 136.90 um of ring.
xdw1 e1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=864.86 perim=123.88
xdw2 e2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=864.86 perim=123.88
xdw3 r2t vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=897.00 perim=125.46
xds1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=996.70 perim=135.32
xds2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=996.70 perim=135.32
xds3 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1030.46 perim=136.90

* MIRROR
* Each side is five w=5 l=20 in series, one 5/100 device of 500 um2 in strong inversion
* (0.4 V overdrive at 0.1 uA), for 0.3 % current mismatch.
xmp1 vdd mirror mirror vdd disloc_sense_stack
xmp2 vdd mirror d vdd disloc_sense_stack

* BLOCKER
* Feeds MN2 from vdd while vdd is within about a volt of g, so the mirror carries no current.
* After a fast fall g stays high, and without xmb the mirror node would drop under e2, MN2 would
* drain e2, and the mirror would surge into d when the supply returns. Off once vdd - g > 1.2 V.
xmb vdd g mirror vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SHARE
xmp3 share mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; copy of I2, W/L of the 5/100 stack

.ends disloc_sense

.subckt disloc_sense_stack top gate bottom well
xp1 top gate p1 well sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp2 p1 gate p2 well sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp3 p2 gate p3 well sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp4 p3 gate p4 well sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
xp5 p4 gate bottom well sky130_fd_pr__pfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends disloc_sense_stack
