* pre-charge from runs at a tenth and a third of the capacitance
* Each stage hands on every node's mean over its last cycle plus the node's offset from that mean at
* the cycle boundary, scaled with the capacitance, since the boundary values alone leave the full
* ladder's slowest mode off for forty cycles. With prerun_tenth = 0 the first stage is skipped.
.csparam prerun_tenth_stop={prerun_tenth*period}
.csparam prerun_third_stop={prerun_third*period}
.csparam prerun_period={period}
.csparam prerun_step={step}
.csparam full_c={c}

.control
let tenth_stop = $&prerun_tenth_stop
if tenth_stop > 0
  * tenth of the capacitance
  let stage_c = $&full_c / 10
  foreach name cx1p cx2p cy1p cy2p cx1n cx2n cy1n cy2n
    alter $name c = $&stage_c
  end
  tran $&prerun_step $&prerun_tenth_stop uic

  * levels for a third
  let last = length(time) - 1
  let cycle_start = $&prerun_tenth_stop - $&prerun_period
  foreach node in ref x1p x2p y1p vst x1n x2n y1n
    meas tran mean_$node avg v($node) from=$&cycle_start to=$&prerun_tenth_stop
    let start_$node = mean_$node + (v($node)[last] - mean_$node) * 3 / 10
  end
  alter cx1p ic = $&start_in - $&start_x1p
  alter cx2p ic = $&start_x1p - $&start_x2p
  alter cy1p ic = $&start_ref - $&start_y1p
  alter cy2p ic = $&start_y1p - $&start_vst
  alter cx1n ic = $&start_in - $&start_x1n
  alter cx2n ic = $&start_x1n - $&start_x2n
  alter cy1n ic = $&start_ref - $&start_y1n
  alter cy2n ic = $&start_y1n
end

* third of the capacitance
let stage_c = $&full_c / 3
foreach name cx1p cx2p cy1p cy2p cx1n cx2n cy1n cy2n
  alter $name c = $&stage_c
end
tran $&prerun_step $&prerun_third_stop uic

* levels for the full ladder
let last = length(time) - 1
let cycle_start = $&prerun_third_stop - $&prerun_period
foreach node in ref x1p x2p y1p vst x1n x2n y1n
  meas tran mean_$node avg v($node) from=$&cycle_start to=$&prerun_third_stop
  let start_$node = mean_$node + (v($node)[last] - mean_$node) / 3
end

* full capacitance
foreach name cx1p cx2p cy1p cy2p cx1n cx2n cy1n cy2n
  alter $name c = $&full_c
end
alter cx1p ic = $&start_in - $&start_x1p
alter cx2p ic = $&start_x1p - $&start_x2p
alter cy1p ic = $&start_ref - $&start_y1p
alter cy2p ic = $&start_y1p - $&start_vst
alter cx1n ic = $&start_in - $&start_x1n
alter cx2n ic = $&start_x1n - $&start_x2n
alter cy1n ic = $&start_ref - $&start_y1n
alter cy2n ic = $&start_y1n
.endc
