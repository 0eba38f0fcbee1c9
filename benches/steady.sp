* four-stage pump, steady state with the storage held
.include benches/ladder.inc
.include benches/precharge.inc
.param settle=5 window=20 prerun_tenth=0 prerun_third=60 step=20u

.include benches/held.inc

.control
run

* positive side from the storage
let i_d4p = i(vstore) - i(vy2p)
let i_d3p = i_d4p - i(vx2p)
let i_d2p = i_d3p + i(vy2p) - i(vy1p)
let i_d1p = i_d2p + i(vx2p) - i(vx1p)

* negative side from the reference, where the source joins the two columns
let i_d1n = i_d1p + i(vy1p) + i(vy1n) - i(vsrc)
let i_d2n = i_d1n + i(vx2n) - i(vx1n)
let i_d3n = i_d2n + i(vy2n) - i(vy1n)
let i_d4n = i_d3n - i(vx2n)

* forward voltages
let vf_d1p = v(ref) - v(x1p)
let vf_d2p = v(x1p) - v(y1p)
let vf_d3p = v(y1p) - v(x2p)
let vf_d4p = v(x2p) - v(vst)
let vf_d1n = v(x1n) - v(ref)
let vf_d2n = v(y1n) - v(x1n)
let vf_d3n = v(x2n) - v(y1n)
let vf_d4n = -v(x2n)

let istore = i(vstore)

* power into the held storage with VDDC tied to it, and power into the matched load
let pharvest = v(vst) * i(vstore) + v(vddc) * i(vddc)
let pmatched = v(match) * v(match) / match_ohms
let phase = v(clockb) / v(vddc)
let phase_t = v(clockt) / v(vddc)
settype notype i_d1p i_d2p i_d3p i_d4p i_d1n i_d2n i_d3n i_d4n
settype notype vf_d1p vf_d2p vf_d3p vf_d4p vf_d1n vf_d2n vf_d3n vf_d4n istore phase phase_t pharvest pmatched
write steady.raw i_d1p i_d2p i_d3p i_d4p i_d1n i_d2n i_d3n i_d4n vf_d1p vf_d2p vf_d3p vf_d4p vf_d1n vf_d2n vf_d3n vf_d4n istore phase phase_t pharvest pmatched
rusage time
* batch mode runs the deck's .tran once more after this block unless it quits
quit
.endc
