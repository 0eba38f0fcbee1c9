# Sizes for the layout tests: the small switches, and a comparator and driver sized apart from the
# design so that the generators are seen to follow the file (an input pair of 2 um units, shorter
# loads, a narrower bias input, a longer wait input, a shorter bias resistor). The slaves are small,
# and the start-up devices of D2P and D4P still fold into three rows.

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

[comparator.anode_input]
model = "nfet_01v8"
w = 22.0
l = 2.0

[comparator.cathode_input]
model = "nfet_01v8"
w = 20.0
l = 2.0

[comparator.load]
model = "pfet_01v8_lvt"
w = 8.0
l = 10.0

[comparator.bias_load]
model = "pfet_01v8_lvt"
w = 8.0
l = 10.0

[comparator.bias_input]
model = "nfet_01v8"
w = 12.0
l = 2.0

[comparator.hysteresis_load]
model = "pfet_01v8_lvt"
w = 2.0
l = 10.0

[comparator.hysteresis_switch]
model = "pfet_01v8"
w = 1.0
l = 0.5

[comparator.wait_load]
model = "pfet_01v8_lvt"
w = 2.0
l = 10.0

[comparator.wait_input]
model = "nfet_01v8"
w = 3.0
l = 12.0

[comparator.bias]
model = "res_xhigh_po"
w = 0.35
l = 500.0

[driver.sense_n]
model = "nfet_01v8"
w = 0.42
l = 4.0

[driver.sense_p]
model = "pfet_01v8"
w = 0.42
l = 4.0

[driver.logic_n]
model = "nfet_01v8"
w = 0.42
l = 0.35

[driver.logic_p]
model = "pfet_01v8"
w = 0.84
l = 0.35

[driver.gate_n]
model = "nfet_01v8"
w = 1.0
l = 0.35

[driver.gate_p]
model = "pfet_01v8"
w = 2.0
l = 0.35

[pump.d2n]
model = "nfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 1

[pump.d2p]
model = "pfet_01v8_lvt"
w = 4.0
l = 0.35
fingers = 2

[pump.d4p]
model = "pfet_01v8_lvt"
w = 3.0
l = 0.5
fingers = 1

[startup.d2n]
model = "nfet_01v8_lvt"
w = 24.0
l = 0.35
fingers = 12

[startup.d2p]
model = "pfet_01v8_lvt"
w = 30.0
l = 4.0
fingers = 10

[startup.d4p]
model = "pfet_01v8_lvt"
w = 30.0
l = 4.0
fingers = 10
