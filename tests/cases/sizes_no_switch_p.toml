# switch_p is missing.

[switch_n.pass]
model = "nfet_01v8_lvt"
w = 6.0
l = 0.35
fingers = 2

[switch_n.selector]
model = "pfet_01v8"
w = 1.0
l = 0.5
