* the pump with VDDC and the storage held, and its source's matched load
* Both phases' logic starts from zero under uic, so the supply ramps up over two steps. From a step
* the run stalls in its first 50 us.
vddc vddc 0 pwl(0 0 40u {vdd})
xdut x1p x2p x1n x2n y1p y1n ref vst vddc 0 clockb clockt pump

* matched load, the efficiency's reference
vmatch match0 0 sin(0 {vpeak} {1/period})
rmatchsource match0 match {source}
rmatch match 0 {source}
.csparam match_ohms={source}

.tran {step} {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
