Disloc quiescent current at 3.6 V

.include $ROOT/circuits/disloc.spice

* MACRO AT CODE 00000
xdut vdd vss trim4 trim3 trim2 trim1 trim0 vok disloc
vmeter supply vdd 0
.include $ROOT/benches/code00000.sp

* SECOND MACRO WITH OPEN TRIM PINS
xopen vddopen vss open4 open3 open2 open1 open0 vokopen disloc
vmeteropen supply vddopen 0
cloadopen vokopen vss 1p

* SUPPLY
vsource source 0 pwl(0 0 10u 0 1m 3.6)
rsource source supply 10
vground vss 0 0

.control
save i(vmeter) i(vmeteropen) v(vok) v(vokopen)
tran 10u 30m 0 50u uic
meas tran vok_level avg v(vok) from=25m to=30m
meas tran vok_open_level avg v(vokopen) from=25m to=30m
meas tran current avg i(vmeter) from=20m to=30m
meas tran current_open avg i(vmeteropen) from=20m to=30m
let iq_ua = current*1e6
let iq_open_pins_ua = current_open*1e6
let vok_settled_v = vok_level
let vok_open_pins_v = vok_open_level
print iq_ua iq_open_pins_ua vok_settled_v vok_open_pins_v
.endc
.end
