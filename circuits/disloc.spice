.subckt disloc vdd vss trim4 trim3 trim2 trim1 trim0 vok

xcore vdd vss tap lo g e1 e2 r2t n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6 disloc_core
xsense vdd vss g e1 e2 r2t d share disloc_sense
xswitch vdd vss n1 n2 n3 n4 n5 n6 tap m1 m2 m3 m4 m5 m6 trim4 trim3 trim2 trim1 trim0 lock hold disloc_switch
xbuffer vdd vss d share g vok lock hold disloc_buffer

* ESTIMATED WIRE LOADS
* tap, lo and g run mostly inside the drawn core, whose extraction carries them.
cwd d vss 5f
cwl lock vss 20f
cwh hold vss 20f

.ends disloc
