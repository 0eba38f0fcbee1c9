* active diode in the D3N place of the ladder, steady state
.include benches/ladder.inc
.include benches/smooth.inc
.include benches/precharge.inc
.param settle=10 window=20 prerun_tenth=15 prerun_third=10 step=150u
vddc vddc 0 {vdd}

* D4N smooth, sensed D3N cell
b4n 0 x2n i={(v(0,x2n)+sqrt(v(0,x2n)*v(0,x2n)+eps*eps))/(2*ron)}
vsense_d3n x2n a_d3n 0
xdut a_d3n y1n vddc 0 ph inh active_diode

.tran {step} {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
.control
run
let i_d3n = i(vsense_d3n)
let vf_d3n = v(a_d3n) - v(y1n)
let istore = i(vstore)
let phase = v(ph) / v(vddc)
settype notype i_d3n vf_d3n istore phase
write conduction.raw i_d3n vf_d3n istore phase
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
