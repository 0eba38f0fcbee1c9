# Small switches for the layout tests: one finger on the NMOS pass device, two on the PMOS.

[switch_n.pass]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 1

[switch_n.selector]
model = "pfet_01v8"
w = 0.42
l = 0.35

[switch_p.pass]
model = "pfet_01v8"
w = 4.0
l = 0.35
fingers = 2
