* four-stage pump with no load, its storage released from 1.5 V, VDDC on the storage
.param period=10m cstart=10u step=20u source=250 vstart=1.5 settle=40 window=10
.option method=gear

* The storage settles at the clamp's knee with the ladder's capacitors at the cold-start bench's 10 uF,
* ten times faster than at the application's 100 uF. Device voltages need the wake bench's tolerance
* (doc/cold_start.rst, Wake bench).
.option reltol=1e-4

* input source
vsrc in0 ref sin(0 {vpeak} {1/period})
rsrc in0 in {source}

* capacitors at the ideal-switch levels
cx1p in sx1p {cstart} ic={-vstart/8}
vx1p sx1p x1p 0
cx2p x1p sx2p {cstart} ic={-vstart/4}
vx2p sx2p x2p 0
cy1p ref sy1p {cstart} ic={-vstart/4}
vy1p sy1p y1p 0
cy2p y1p sy2p {cstart} ic={-vstart/4}
vy2p sy2p vst 0
cx1n in sx1n {cstart} ic={vstart/8}
vx1n sx1n x1n 0
cx2n x1n sx2n {cstart} ic={vstart/4}
vx2n sx2n x2n 0
cy1n ref sy1n {cstart} ic={vstart/4}
vy1n sy1n y1n 0
cy2n y1n sy2n {cstart} ic={vstart/4}
vy2n sy2n 0 0

* VDDC on the storage through a source that senses the control's current. Under uic the logic starts
* from zero, so the source takes the storage's level at first and lets VDDC rise over 40 us.
vstore vst vddc pwl(0 {vstart} 40u 0)
xdut x1p x2p x1n x2n y1p y1n ref vst vddc 0 clockb clockt pump

.tran {step} {(settle+2*window)*period} uic
.meas tran bench_period find par('period') at=1m
.meas tran bench_settle find par('settle') at=1m
.meas tran bench_window find par('window') at=1m
.control
run

* switch currents as the steady bench takes them, with the control's current in i(vstore)
let i_d4p = i(vstore) - i(vy2p)
let i_d3p = i_d4p - i(vx2p)
let i_d2p = i_d3p + i(vy2p) - i(vy1p)
let i_d1p = i_d2p + i(vx2p) - i(vx1p)
let i_d1n = i_d1p + i(vy1p) + i(vy1n) - i(vsrc)
let i_d2n = i_d1n + i(vx2n) - i(vx1n)
let i_d3n = i_d2n + i(vy2n) - i(vy1n)
let i_d4n = i_d3n - i(vx2n)
let vf_d1p = v(ref) - v(x1p)
let vf_d2p = v(x1p) - v(y1p)
let vf_d3p = v(y1p) - v(x2p)
let vf_d4p = v(x2p) - v(vst)
let vf_d1n = v(x1n) - v(ref)
let vf_d2n = v(y1n) - v(x1n)
let vf_d3n = v(x2n) - v(y1n)
let vf_d4n = -v(x2n)
settype notype i_d1p i_d2p i_d3p i_d4p i_d1n i_d2n i_d3n i_d4n
settype notype vf_d1p vf_d2p vf_d3p vf_d4p vf_d1n vf_d2n vf_d3n vf_d4n

* every vector, since the device voltages need every node of the pump
write clamp.raw
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
