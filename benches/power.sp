* power of the active diode in the D4N place of the ladder, with the input running and at zero
.include benches/ladder.inc
.param settle=240 window=40
vddc vddc 0 {vdd}
.tran 150u {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
.control
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
settype notype pvddc istore
write power_active.raw pvddc istore
alter @vsrc[sin] = [ 0 0 100 ]
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
settype notype pvddc istore
write power_quiet.raw pvddc istore
.endc
