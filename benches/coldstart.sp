* four-stage pump, cold start from discharged capacitors with VDDC on the storage
.param period=10m cstart=10u step=20u start_level=0.5

* The charge that the ladder needs scales with its capacitance, so the 2000 cycles of the 20 s window at
* 100 uF shrink to 200 at 10 uF (doc/cold_start.rst, Window).
.param capacitance_scale={100u/cstart} cycles={2000/capacitance_scale}
.option method=gear

* input source
vsrc in0 ref sin(0 {vpeak} {1/period})
rsrc in0 in 250

* capacitors, discharged
cx1p in x1p {cstart} ic=0
cx2p x1p x2p {cstart} ic=0
cy1p ref y1p {cstart} ic=0
cy2p y1p vst {cstart} ic=0
cx1n in x1n {cstart} ic=0
cx2n x1n x2n {cstart} ic=0
cy1n ref y1n {cstart} ic=0
cy2n y1n 0 {cstart} ic=0

xdut x1p x2p x1n x2n y1p y1n ref vst vst 0 clockb clockt pump

* No .meas runs after a stop, so the control block prints what rumpa.measure coldstart needs.
.csparam bench_cycles={cycles}
.csparam bench_period={period}
.csparam bench_level={start_level}
.csparam bench_scale={capacitance_scale}
.tran {step} {cycles*period} uic
.control
stop when v(vst) > $&bench_level
run
print bench_cycles
print bench_period
print bench_level
print bench_scale
write coldstart.raw v(vst) v(ref) v(x1p) v(x2p) v(y1p) v(x1n) v(x2n) v(y1n) v(xdut.xd4n.xswitch.w) v(xdut.xd3n.xswitch.w) v(xdut.xd2n.w) v(xdut.xd1n.w) v(xdut.xd1p.w)
rusage time
quit
.endc
