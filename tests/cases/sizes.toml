# Sizes for the netlist tests: a copy of the first hand estimate, and pump slaves near the first sized
# ones, kept fixed so that the tests do not follow the design.

[switch_n.pass]
model = "nfet_01v8_lvt"
w = 6.0
l = 0.35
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

[comparator.anode_input]
model = "nfet_01v8"
w = 22.0
l = 4.0

[comparator.cathode_input]
model = "nfet_01v8"
w = 20.0
l = 4.0

[comparator.load]
model = "pfet_01v8_lvt"
w = 4.0
l = 20.0

[comparator.bias_load]
model = "pfet_01v8_lvt"
w = 4.0
l = 20.0

[comparator.bias_input]
model = "nfet_01v8"
w = 24.0
l = 4.0

[comparator.hysteresis_load]
model = "pfet_01v8_lvt"
w = 1.0
l = 20.0

[comparator.hysteresis_switch]
model = "pfet_01v8"
w = 1.0
l = 0.5

[comparator.wait_load]
model = "pfet_01v8_lvt"
w = 1.0
l = 20.0

[comparator.wait_input]
model = "nfet_01v8"
w = 3.0
l = 8.0

[comparator.bias]
model = "res_xhigh_po"
w = 0.35
l = 3000.0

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
w = 8.0
l = 0.35

[pump.d1n]
model = "nfet_01v8_lvt"
w = 80.0
l = 2.0
fingers = 16

[pump.d1p]
model = "nfet_01v8_lvt"
w = 250.0
l = 4.0
fingers = 50

[pump.d2p]
model = "pfet_01v8_lvt"
w = 16.0
l = 0.35

[pump.d3p]
model = "pfet_01v8_lvt"
w = 200.0
l = 2.0
fingers = 40

[pump.d4p]
model = "pfet_01v8_lvt"
w = 12.5
l = 0.5

[startup.d2n]
model = "nfet_01v8_lvt"
w = 900.0
l = 0.35
fingers = 180

[startup.d1n]
model = "nfet_01v8_lvt"
w = 900.0
l = 0.35
fingers = 180

[startup.d1p]
model = "nfet_01v8_lvt"
w = 900.0
l = 0.35
fingers = 180

[startup.d2p]
model = "pfet_01v8_lvt"
w = 600.0
l = 4.0
fingers = 120

[startup.d3p]
model = "pfet_01v8_lvt"
w = 650.0
l = 4.0
fingers = 130

[startup.d4p]
model = "pfet_01v8_lvt"
w = 700.0
l = 4.0
fingers = 140

[clamp.high]
model = "nfet_01v8"
w = 10.0
l = 4.0

[clamp.low]
model = "nfet_01v8_lvt"
w = 10.0
l = 4.0

[clamp.tail]
model = "nfet_01v8"
w = 0.42
l = 8.0

[clamp.mirror]
model = "pfet_01v8"
w = 2.0
l = 4.0

[clamp.inverter_p]
model = "pfet_01v8"
w = 1.0
l = 1.0

[clamp.inverter_n]
model = "nfet_01v8"
w = 1.0
l = 1.0

[clamp.shunt]
model = "nfet_01v8"
w = 4.0
l = 0.5

[clamp.top]
model = "res_xhigh_po"
w = 0.35
l = 3059.235

[clamp.middle]
model = "res_xhigh_po"
w = 0.35
l = 389.27

[clamp.bottom]
model = "res_xhigh_po"
w = 0.35
l = 1974.625
