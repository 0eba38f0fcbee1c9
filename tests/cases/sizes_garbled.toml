[switch_n.pass]
model = "nfet_01v8_lvt"
w = 6.0 um
