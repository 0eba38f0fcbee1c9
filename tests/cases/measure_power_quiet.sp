* supply and storage into resistors with the input at zero, written as an ascii raw file
.param period=1m settle=2 window=2
.param vdd=1.5 r_load=10k vstore=1.2 r_store=40k
.param tstop='(settle+2*window)*period'

vddc vddc 0 {vdd}
rload vddc 0 {r_load}
vstore store 0 {vstore}
rstore store 0 {r_store}

.tran 1u {tstop} 0 {period/100}
.control
run
let pvddc = -v(vddc)*i(vddc)
let pstore = -v(store)*i(vstore)
let istore = i(vstore)
set filetype=ascii
write power_quiet.raw istore pvddc pstore
.endc
.end
