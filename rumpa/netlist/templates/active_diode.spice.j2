{{ banner }}

* Common-gate comparator. OUT falls when the anode INA rises above the cathode INK by the turn-on
* threshold and rises again when the forward voltage falls back to the turn-off threshold. The
* anode input is wider than the cathode input, which sets the early turn-off; the hysteresis load
* is switched out while HYS is high.
.subckt comparator INA INK HYS OUT VDDC VSS
xload bias bias VDDC VDDC {{ device(s.comparator.load) }}
xbias bias gate VSS {{ resistor(s.comparator.bias) }}
xanode gate gate INA VSS {{ device(s.comparator.anode_input) }}
xcathode OUT gate INK VSS {{ device(s.comparator.cathode_input) }}
xmirror OUT bias VDDC VDDC {{ device(s.comparator.load) }}
xhysteresis extra bias VDDC VDDC {{ device(s.comparator.hysteresis_load) }}
xrelease OUT HYS extra VDDC {{ device(s.comparator.hysteresis_switch) }}
.ends comparator

* Gate driver. G goes high when the comparator reports forward bias and INH is low, so the two
* phases never conduct together. PH follows G through two inverters. ON, the sense inverter's
* output, closes the comparator's hysteresis loop before the fast edges of G and PH arrive, which
* the wiring couples back onto the comparator's output.
.subckt driver OUT INH G PH ON VDDC VSS
xsensep ON OUT VDDC VDDC {{ device(s.driver.sense_p) }}
xsensen ON OUT VSS VSS {{ device(s.driver.sense_n) }}
xrestorep off ON VDDC VDDC {{ device(s.driver.logic_p) }}
xrestoren off ON VSS VSS {{ device(s.driver.logic_n) }}
xgatep1 stack off VDDC VDDC {{ device(s.driver.gate_p) }}
xgatep2 G INH stack VDDC {{ device(s.driver.gate_p) }}
xgaten1 G off VSS VSS {{ device(s.driver.gate_n) }}
xgaten2 G INH VSS VSS {{ device(s.driver.gate_n) }}
xphasep1 gate_b G VDDC VDDC {{ device(s.driver.logic_p) }}
xphasen1 gate_b G VSS VSS {{ device(s.driver.logic_n) }}
xphasep2 PH gate_b VDDC VDDC {{ device(s.driver.logic_p) }}
xphasen2 PH gate_b VSS VSS {{ device(s.driver.logic_n) }}
.ends driver

.subckt active_diode A K VDDC VSS PH INH
xswitch A K G VSS switch_n
xcomparator A K on sense VDDC VSS comparator
xdriver sense INH G PH on VDDC VSS driver
.ends active_diode
