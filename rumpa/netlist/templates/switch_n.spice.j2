{{ banner }}
* NMOS pass device in its own deep n-well. The p-well is the anode; the deep n-well W follows the
* higher of anode and cathode through the two-PMOS selector.
.subckt switch_n A K G VSS
xpass K G A A {{ device(s.switch_n.pass) }}
xsela W K A W {{ device(s.switch_n.selector) }}
xselk W A K W {{ device(s.switch_n.selector) }}
.ends switch_n
