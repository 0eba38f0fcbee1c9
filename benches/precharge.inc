* pre-charge from a run at a tenth of the capacitance
* With the cell held off, the full ladder takes several hundred cycles to leave the ideal-switch
* levels, so its capacitors start from the voltages that a ten times faster ladder settles to. The
* bench gives the prerun's cycle count and print step.
.csparam prerun_stop={prerun*period}
.csparam prerun_step={step}
.csparam prerun_c={c/10}
.csparam full_c={c}

.control
* tenth of the capacitance
foreach name cx1p cx2p cy1p cy2p cx1n cx2n cy1n cy2n
  alter $name c = $&prerun_c
end
tran $&prerun_step $&prerun_stop uic

* capacitor voltages at the last cycle boundary
let last = length(time) - 1
let start_x1p = v(in)[last] - v(x1p)[last]
let start_x2p = v(x1p)[last] - v(x2p)[last]
let start_y1p = v(ref)[last] - v(y1p)[last]
let start_y2p = v(y1p)[last] - v(vst)[last]
let start_x1n = v(in)[last] - v(x1n)[last]
let start_x2n = v(x1n)[last] - v(x2n)[last]
let start_y1n = v(ref)[last] - v(y1n)[last]
let start_y2n = v(y1n)[last]

* full capacitance from those voltages
foreach name cx1p cx2p cy1p cy2p cx1n cx2n cy1n cy2n
  alter $name c = $&full_c
end
alter cx1p ic = $&start_x1p
alter cx2p ic = $&start_x2p
alter cy1p ic = $&start_y1p
alter cy2p ic = $&start_y2p
alter cx1n ic = $&start_x1n
alter cx2n ic = $&start_x2n
alter cy1n ic = $&start_y1n
alter cy2n ic = $&start_y2n
.endc
