* active diode in the D4N place at the ladder's ceiling, from the ideal-switch levels
.include benches/ladder.inc
.include benches/smooth.inc
.param settle=10 window=40
vddc vddc 0 {vdd}

* D3N smooth, D4N the cell
b3n x2n y1n i={(v(x2n,y1n)+sqrt(v(x2n,y1n)*v(x2n,y1n)+eps*eps))/(2*ron)}
xdut 0 x2n vddc 0 ph inh active_diode

.tran 150u {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
.control
run
let vf_d4n = -v(x2n)
let gate = v(xdut.g) / v(vddc)
settype notype vf_d4n gate
write ceiling.raw vf_d4n gate
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
