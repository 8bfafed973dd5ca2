.subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok bod
xcore vdd vss tap tap2 g e1 e2 r2t gb e1b e2b r2tb n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 k1 k2 k3 k4 k5 k6 disloc_core
xsense vdd vss g e1 e2 r2t d share disloc_sense
xsenseb vdd vss gb e1b e2b r2tb db shareb disloc_sense
xbuffer vdd vss d share g vok lock hold disloc_buffer
xflag vdd vss vok vokb bod disloc_flag
cwd d vss 5f
.ends disloc
