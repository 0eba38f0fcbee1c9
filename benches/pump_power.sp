* power of the four-stage pump with VDDC held apart from the storage, with the input running and at zero
.include benches/ladder.inc
.include benches/precharge.inc
.param settle=5 window=20 prerun_tenth=0 prerun_third=60 step=20u

* The power runs are steady runs of the same circuit, so that the active half is exactly the steady
* bench's run at the same point.
.include benches/held.inc

.control
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
settype notype pvddc istore
write power_active.raw pvddc istore

* At zero input the idle ladder leaks the held storage back through D4P, so the storage source's
* power counts with the control's (SR-3).
alter @vsrc[sin] = [ 0 0 100 ]
run
let pvddc = -v(vddc) * i(vddc)
let istore = i(vstore)
let pstore = -v(vst) * i(vstore)
settype notype pvddc istore pstore
write power_quiet.raw pvddc istore pstore
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
