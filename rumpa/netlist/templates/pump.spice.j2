{{ banner }}
{% for name in ["d2n", "d1n", "d1p", "d2p", "d3p", "d4p"] %}{% set pass = s.pump[name] %}

* {{ name | upper }} slave switch
.subckt slave_{{ name }} A K G VSS
{% if pass.model.startswith("nfet") %}xpass K G A A {{ device(pass) }}
xstart K A A A {{ device(s.startup[name]) }}
xsela W K A W {{ device(s.switch_n.selector) }}
xselk W A K W {{ device(s.switch_n.selector) }}
{% else %}xpass A G K K {{ device(pass) }}
xstart A K K K {{ device(s.startup[name]) }}
{% endif %}.ends slave_{{ name }}
{% endfor %}

* gate of an NMOS slave, high with its phase
.subckt gate_follower PH G VDDC VSS
xfirstp inverse PH VDDC VDDC {{ device(s.driver.logic_p) }}
xfirstn inverse PH VSS VSS {{ device(s.driver.logic_n) }}
xsecondp G inverse VDDC VDDC {{ device(s.driver.gate_p) }}
xsecondn G inverse VSS VSS {{ device(s.driver.gate_n) }}
.ends gate_follower

* gate of a PMOS slave, low with its phase
.subckt gate_inverter PH G VDDC VSS
xp G PH VDDC VDDC {{ device(s.driver.gate_p) }}
xn G PH VSS VSS {{ device(s.driver.gate_n) }}
.ends gate_inverter

.subckt pump IN1P IN2P IN1N IN2N Y1P Y1N REF VSTORE VDDC VSS CLKB CLKT
* sensed switches, each held off while the other phase conducts
xd4n VSS IN2N VDDC VSS phase_b phase_t active_diode
xd3n IN2N Y1N VDDC VSS phase_t phase_b active_diode

* slaves and their gates
{% for name, anode, cathode, phase in [("d2n", "Y1N", "IN1N", "b"), ("d1n", "IN1N", "REF", "t"), ("d1p", "REF", "IN1P", "b"), ("d2p", "IN1P", "Y1P", "t"), ("d3p", "Y1P", "IN2P", "b"), ("d4p", "IN2P", "VSTORE", "t")] %}xgate_{{ name }} phase_{{ phase }} gate_{{ name }} VDDC VSS {{ "gate_follower" if s.pump[name].model.startswith("nfet") else "gate_inverter" }}
x{{ name }} {{ anode }} {{ cathode }} gate_{{ name }} VSS slave_{{ name }}
{% endfor %}
* phases for observation
xclockb phase_b CLKB VDDC VSS gate_follower
xclockt phase_t CLKT VDDC VSS gate_follower
.ends pump
