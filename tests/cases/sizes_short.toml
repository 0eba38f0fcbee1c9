# The pass device is shorter than the 0.35 um that the layouts allow.

[switch_n.pass]
model = "nfet_01v8_lvt"
w = 6.0
l = 0.3
fingers = 2

[switch_n.selector]
model = "pfet_01v8"
w = 1.0
l = 0.5

[switch_p.pass]
model = "pfet_01v8"
w = 100.0
l = 0.35
fingers = 10
