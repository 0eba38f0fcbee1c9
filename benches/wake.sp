* four-stage pump waking with VDDC on the storage, from the ladder levels of a storage under the comparators' release
.param period=10m cstart=10u step=20u source=250 vstart=0.7 wake_level=1.2

* The window scales with the capacitance as the cold-start bench's does (doc/cold_start.rst, Window).
.param capacitance_scale={100u/cstart} cycles={2000/capacitance_scale}
.option method=gear

* At the default reltol of 1e-3 the run at ff_hot and 350 mV put a comparator node of D4N at -2.86 V
* for 0.1 us as D4N's gate fell, 4.01 V across a device. At 1e-4 that node stays within the rails and
* the greatest device voltage reads 1.39 V, so this bench keeps the tighter tolerance.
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

* No .meas runs after a stop, so the control block prints what rumpa.measure wake needs.
.csparam bench_cycles={cycles}
.csparam bench_period={period}
.csparam bench_level={wake_level}
.csparam bench_scale={capacitance_scale}
.tran {step} {cycles*period} uic
.control
stop when v(vst) > $&bench_level
run
print bench_cycles
print bench_period
print bench_level
print bench_scale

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
write wake.raw
rusage time
quit
.endc
