* supply current of the idle active diode, with the cathode held where the quiet ladder leaves it
vddc vddc 0 {vdd}
vinh inh 0 0
va a 0 0
vk k 0 {vdd/8}
xdut a k vddc 0 ph inh active_diode
.control
op
let idle_na = -1e9 * i(vddc)
let anode_na = -1e9 * i(va)
print idle_na anode_na
.endc
