.subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok
xcore vdd vss tap lo g e1 e2 r2t n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 disloc_core
xbuffer vdd vss d vok lock disloc_buffer
.ends disloc
