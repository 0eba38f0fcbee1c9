* supply into a resistor with the input running and the storage charged by a half-wave current
.param period=1m settle=2 window=2 amplitude=1m
.param vdd=1.5 r_load=10k
.param tstop='(settle+2*window)*period'

vddc vddc 0 {vdd}
rload vddc 0 {r_load}
bstore 0 charge i={amplitude*max(sin(2*pi*time/period), 0)}
vstore charge 0 0

.tran 1u {tstop} 0 {period/1000}
.meas tran bench_period param='period'
.meas tran bench_settle param='settle'
.meas tran bench_window param='window'
.control
run
let pvddc = -v(vddc)*i(vddc)
let istore = i(vstore)
write power_active.raw istore pvddc
.endc
.end
