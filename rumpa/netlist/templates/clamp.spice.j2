{{ banner }}

.subckt clamp VDDC VSS
* divider
xtop VDDC high VSS {{ resistor(s.clamp.top) }}
xmiddle high low VSS {{ resistor(s.clamp.middle) }}
xbottom low VSS VSS {{ resistor(s.clamp.bottom) }}

* The pair balances where the taps differ by the gate-voltage difference of a regular and an LVT
* NMOS at equal current, which holds within a few millivolts over the corners, unlike either
* threshold alone.
xtail common low VSS VSS {{ device(s.clamp.tail) }}
xhigh out high common VSS {{ device(s.clamp.high) }}
xlow mirror low common VSS {{ device(s.clamp.low) }}
xmirror mirror mirror VDDC VDDC {{ device(s.clamp.mirror) }}
xmirrored out mirror VDDC VDDC {{ device(s.clamp.mirror) }}

* inverter and shunt
xinverterp gate out VDDC VDDC {{ device(s.clamp.inverter_p) }}
xinvertern gate out VSS VSS {{ device(s.clamp.inverter_n) }}
xshunt VDDC gate VSS VSS {{ device(s.clamp.shunt) }}
.ends clamp
