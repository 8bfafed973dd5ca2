.subckt disloc_flag vdd vss vok vokb bod

* FLAG
* bod is asserted while either path is in lockout. The pull-ups alone hold it at the supply from
* about 1 V, where both paths keep their outputs low.
xpa bod vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 1 pF load and the flag switch
xpb bod vokb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna bod vok middle vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb middle vokb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends disloc_flag
