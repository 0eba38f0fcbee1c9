* active diode in the D4N place of the ladder, steady state
.include benches/ladder.inc
.include benches/smooth.inc
.include benches/precharge.inc
.param settle=10 window=20 prerun_tenth=15 prerun_third=10 step=150u
vddc vddc 0 {vdd}

* D3N smooth, sensed D4N cell
b3n x2n y1n i={(v(x2n,y1n)+sqrt(v(x2n,y1n)*v(x2n,y1n)+eps*eps))/(2*ron)}
vsense_d4n 0 a_d4n 0
xdut a_d4n x2n vddc 0 ph inh active_diode

.tran {step} {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
.control
run
let i_d4n = i(vsense_d4n)
let vf_d4n = v(a_d4n) - v(x2n)
let istore = i(vstore)
let phase = v(ph) / v(vddc)
settype notype i_d4n vf_d4n istore phase
write conduction.raw i_d4n vf_d4n istore phase
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
