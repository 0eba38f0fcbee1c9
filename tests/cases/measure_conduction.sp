* two resistors as pass devices carrying half-wave currents, one with a reverse part
.param period=1m settle=2 window=2 amplitude=1m
.param r_half=40 r_leaky=20 leak=0.03
.param tstop='(settle+2*window)*period'
.func wave() {sin(2*pi*time/period)}

bhalf 0 a_half i={amplitude*max(wave(), 0)}
vsense_half a_half k_half 0
rhalf k_half 0 {r_half}

bleaky 0 a_leaky i={amplitude*(max(wave(), 0) + leak*min(wave(), 0))}
vsense_leaky a_leaky k_leaky 0
rleaky k_leaky 0 {r_leaky}

bstore 0 charge i={amplitude*max(wave(), 0)}
vstore charge 0 0

.tran 1u {tstop} 0 {period/1000}
.meas tran bench_period param='period'
.meas tran bench_settle param='settle'
.meas tran bench_window param='window'
.control
run
let i_half = i(vsense_half)
let vf_half = v(a_half)
let i_leaky = i(vsense_leaky)
let vf_leaky = v(a_leaky)
let istore = i(vstore)
write conduction.raw i_half vf_half i_leaky vf_leaky istore
.endc
.end
