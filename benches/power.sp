* power of the active diode in the D4N place of the ladder, with the input running and at zero
.include benches/ladder.inc
.include benches/smooth.inc
.include benches/precharge.inc
.param settle=10 window=40 prerun_tenth=15 prerun_third=10 step=150u
vddc vddc 0 {vdd}

* D3N smooth, D4N the cell
b3n x2n y1n i={(v(x2n,y1n)+sqrt(v(x2n,y1n)*v(x2n,y1n)+eps*eps))/(2*ron)}
xdut 0 x2n vddc 0 ph inh active_diode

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
alter @vsrc[sin] = [ 0 0 100 ]
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
settype notype pvddc istore
write power_quiet.raw pvddc istore
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
