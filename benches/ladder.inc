* four-stage full-wave ladder, storage held at vdd, capacitors at the ideal-switch levels
.param period=10m ron=450 eps=10u c=100u source=250

* Trapezoidal integration rings in the sensed anode current at steps of 20 us and reads the reverse
* share a third high, so the benches integrate with Gear's method.
.option method=gear

* source and storage
vstore vst 0 {vdd}
vsrc in0 ref sin(0 {vpeak} {1/period})
rsrc in0 in {source}
vinh inh 0 0

* capacitors, each with a zero-volt source that senses its current into the node it charges
cx1p in sx1p {c} ic={-vdd/8}
vx1p sx1p x1p 0
cx2p x1p sx2p {c} ic={-vdd/4}
vx2p sx2p x2p 0
cy1p ref sy1p {c} ic={-vdd/4}
vy1p sy1p y1p 0
cy2p y1p sy2p {c} ic={-vdd/4}
vy2p sy2p vst 0
cx1n in sx1n {c} ic={vdd/8}
vx1n sx1n x1n 0
cx2n x1n sx2n {c} ic={vdd/4}
vx2n sx2n x2n 0
cy1n ref sy1n {c} ic={vdd/4}
vy1n sy1n y1n 0
cy2n y1n sy2n {c} ic={vdd/4}
vy2n sy2n 0 0
