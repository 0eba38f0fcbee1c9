* power of the four-stage pump with VDDC held apart from the storage, with the input running and at zero
.include benches/ladder.inc
.include benches/precharge.inc
.param settle=40 window=40 prerun=30 step=20u

* the supply ramps up as in the steady bench, from which the run would stall
vddc vddc 0 pwl(0 0 40u {vdd})
xdut x1p x2p x1n x2n y1p y1n ref vst vddc 0 clockb clockt pump

.tran {step} {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
.control
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
settype notype pvddc istore
write power_active.raw pvddc istore

* At zero input the idle ladder leaks the held storage back through D4P, so the storage source's
* power counts with the control's (SR-3).
alter @vsrc[sin] = [ 0 0 100 ]
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
let pstore = -v(vst) * i(vstore)
settype notype pvddc istore pstore
write power_quiet.raw pvddc istore pstore
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
