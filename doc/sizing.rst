Sizing report
=============

Design
------

``python -m rumpa.sizing`` sizes the active-diode cell and the pump's six slave switches. It reads the locked specification
(``signoff/active_diode.limits.toml``) for the drop row's operating point and the corners, the design
targets (``design/targets.toml``) and the gm/ID tables, and writes ``design/sizes.toml``.
``rumpa.netlist`` turns the sizes into the schematics in ``cells/``. ``make design`` refreshes both
committed files, and the sign-off ``rebuilt`` check holds them to the copies that ``make`` builds
from scratch.

Every device is sized at the drop row's point, 220 mV peak and 1.2 V storage, and at the corner
where it has the least margin. The sizes file records that corner with each sized device. The
driver, the selector and the ``switch_p`` pass device are taken from the targets as they stand. The
pump's slaves and their start-up devices have their own sizes (Pump switches, Start-up devices),
and ``switch_p`` stays the library's hand-sized PMOS switch.

Equations
---------

.. list-table::
   :header-rows: 1

   * - Module
     - Function
     - Relation
   * - ``stages``
     - ``open_circuit``
     - equation (1) of the reference design, 2 n (V_peak - V_D)
   * -
     - ``stage_count``
     - the fewest n whose open-circuit output reaches the storage voltage: 4 for 1.5 V at 220 mV and a
       25 mV drop
   * -
     - ``output_current``, ``output_resistance``
     - (open-circuit output - storage) over the output resistance
   * -
     - ``precharge``
     - each of the eight switches adds an eighth of the held storage
   * - ``rectifier``
     - ``stage_efficiency``
     - V_rect / (V_rect + 2 V_D)
   * - ``comparator``
     - ``threshold_sigma``
     - Pelgrom with the kit's coefficients, 3.356 mV um for nfet_01v8 and 10.89 mV um for
       pfet_01v8_lvt
   * -
     - ``offset_sigma``
     - an input threshold step referred by gm over the source transconductance, a load current step
       by kT/q
   * -
     - ``ramp_delay_error``
     - the sensed voltage that the turn-off ramp passes while the output swings to the trip point,
       sqrt(2 C swing slope / gms)

The ladder solve of ``rumpa.sizing.ladder`` starts the ladder with eight ideal switches of one
resistance at the pre-charge, lets it settle for 60 cycles in ngspice and measures it over the next
10. It stops with an error if any node settles more than 2 mV from the pre-charge. With 450 ohm
switches at 220 mV and 1.2 V every node settles within those 2 mV
(``tests/test_ladder.py::test_solve_settles_on_the_precharge``), and the levels that
``benches/ladder.inc`` starts from are the pre-charge at 1.2 and 1.5 V storage
(``tests/test_equations.py::test_bench_precharge_matches_the_solve``).

Pass device
-----------

The sizer finds the switch resistance at which the lowest switch of the solved ladder peaks at the
25 mV target (DR-1): 556.0 ohm, with 7.74 uA of output current, a 45.0 uA peak and a turn-off slope
of 32.8 V/s. It divides the pass device's on-resistance times width at each corner, read from the
tables at 1.2 V of gate drive and 50 mV across, by that resistance.

.. list-table:: nfet_01v8_lvt, L 0.35 um, gate at 1.2 V
   :header-rows: 1

   * - Corner
     - R times W (ohm um)
     - On-resistance at 4.56 um (ohm)
   * - tt
     - 2241
     - 491
   * - ss_cold
     - 1841
     - 404
   * - ff_hot
     - 2534
     - 556

ff_hot has the highest resistance, so the device is 4.56 um wide in one finger. At ff_hot and 0.45 V
in reverse it leaks 0.0015% of its forward charge, far under the 1% bound (DR-3).

Comparator
----------

The bias branch runs from ``VDDC`` to ``VSS`` through the bias load, the resistor and the bias input,
and each input branch carries a copy of its current from a load of the bias load's size. The sizer
tries every input width (20, 30 and 40 um at L 4 um) with every load width (4 to 32 um at L 20 um).
For each it sets the bias resistor for 45 nA at tt and 1.5 V, then at each corner at 1.2 V finds the
bias current from the two gate-source voltages, the gm/ID of inputs and loads, the offset sigma and
the delay error. A candidate passes where 3 sigma plus the delay error stay under a tenth of the
25 mV peak drop at every corner and sigma stays under 0.8 mV (SR-2). The smallest gate area that
passes is chosen.

.. list-table:: Chosen comparator at 1.2 V
   :header-rows: 1

   * - Corner
     - Bias (nA)
     - Offset sigma (mV)
     - Delay error (mV)
     - Room left (mV)
   * - tt
     - 27.3
     - 0.530
     - 0.735
     - 0.17
   * - ss_cold
     - 10.2
     - 0.514
     - 0.946
     - 0.01
   * - ff_hot
     - 43.5
     - 0.534
     - 0.690
     - 0.21

The chosen sizes stand in the manual's sizes table (``doc/active_diode.rst``). The resistor's value
follows the kit's model, whose body is 56 nm narrower than drawn and
narrower again under 0.69 um, where current crowds; taking the drawn width would make the resistor
29% too long. ss_cold has the least room, because its bias current is lowest. The bias input's width
is a design target. A 12 um bias input would leave too little bias at ss_cold for 30 um inputs, and
the 40 um inputs that it asks for cost 84 um2 more gate than it saves.

The offset bench over 40 samples at tt and 1.5 V gave a sigma of 0.521 mV against the 0.530 mV
predicted at 1.2 V (``signoff sim signoff/active_diode.toml offset --schematic --samples 40``). The
delay error is checked only against a hand calculation of its formula
(``tests/test_equations.py::test_ramp_delay_error_by_hand``), and no test or check compares it with a
simulated delay.

Wait flag
---------

The wait input has a quarter of the bias input's width over a longer channel, and the wait load a
quarter of the bias load's width, so at small bias the wait input sinks less than the wait load
sources. Its gate is the resistor's drop higher than the bias input's, and the flag falls at the
bias current where the two currents meet. The sizer finds that current at each corner from the
tables: the bias input's gate voltage at the current, plus the current times the resistor, gives the
wait input's gate, whose ID/W at the chosen length must reach a quarter of the current over its
3 um. The release supply is then the two gate-source voltages plus the resistor's drop.

At the release current the comparator must still turn the switch off before the forward voltage
reverses: the delay error at the drop row's sensed slope, with the output swinging to half the
release supply, must stay within the early turn-off of kT/q ln 1.1 (2.46 mV at tt). The release
supply must also stay 0.1 V under the drop row's 1.2 V storage. The sizer takes the shortest wait
input of 4, 8, 12 and 16 um that meets both at every corner. At 4 um the flag falls on leakage. At
8 um it passes, with ss_cold closest to late.

.. list-table:: Delay error less the early turn-off at the release point of the 8 um wait input
   :header-rows: 1

   * - Corner
     - Margin (mV)
   * - tt
     - -1.00
   * - ss_cold
     - -0.21
   * - ff_hot
     - -1.79

The release current and supply at each corner, and their check against ngspice, stand in the manual
(``doc/active_diode.rst``, Wait flag).

At a supply below the drop row's the pass device is weaker and the sensed slope steeper, so the
delay error in volts grows. The reverse charge that a late turn-off passes, about C V / (gms R),
falls as the on-resistance R rises, which is why the check is made at the drop row's slope. The
low-supply rows of the sign-off hold the result at 0.6, 0.7 and 0.8 V.

Pump switches
-------------

Only the two active diodes decide when a phase ends, so each slave's on-resistance is held within a
band of the active diode that senses its phase (DR-12, ``doc/pump.rst``, Design). D4N's gate is
driven by the whole storage and D3N's by three quarters of it. Each slave's gate swings between
``VSS`` and ``VDDC`` against a source at a fixed share of the storage, so its drive is that share of
the storage. The sizer reads R times W at 50 mV across from the tables for every model and length of
the design targets and divides it by the sensed switch's resistance. The ratio must stay at or above
the band's lower edge at every corner at every storage of the storage range, in steps of 0.1 V, and
at or under its upper edge at every corner at the drop row's storage.
Each phase has a band of its own (``[pump_switches]`` of ``design/targets.toml``).

.. list-table:: Targets
   :header-rows: 1

   * - Entry
     - Value
   * - ``band``, phase b and phase t
     - 0.62 to 1.6 of the sensed switch's resistance
   * - ``storage_range``
     - 1.2 V, the drop row's storage alone
   * - ``wake_supplies``
     - 0.44, 0.6, 0.7, 0.8 and 1.0 V, reported only

The width puts the geometric middle of the least ratio over the range and the greatest at the drop
row's storage at the band's. A candidate fits where their spread is within the band's after the
width is snapped to the grid. Where a switch sits with its gate at its source while reverse biased
(D3P, D4P), its off-state charge at ff must also stay under 1% of the forward charge (DR-3, DR-13):
the sizer integrates W times ID/W at zero gate voltage over the reverse voltage that the ideal-switch
ladder solve puts across it in one cycle, and divides by the solve's charge per cycle. The smallest
gate area that fits is chosen.

.. list-table:: Slave switches, ratio of R to the sensed switch's R at 1.2 V (``python -m rumpa.sizing``, ``sizer.report["pump"]``)
   :header-rows: 1

   * - Position
     - Model
     - W / L (um)
     - tt
     - ss_cold
     - ff_hot
     - Off-state charge at ff
   * - D2N
     - nfet_01v8_lvt
     - 8.41 / 0.35
     - 0.975
     - 1.100
     - 0.900
     -
   * - D1N
     - nfet_01v8_lvt
     - 85.68 / 2
     - 0.842
     - 1.453
     - 0.683
     -
   * - D1P
     - nfet_01v8_lvt
     - 267.57 / 4
     - 0.857
     - 1.466
     - 0.676
     -
   * - D2P
     - pfet_01v8_lvt
     - 15.96 / 0.35
     - 0.886
     - 1.355
     - 0.732
     -
   * - D3P
     - pfet_01v8_lvt
     - 218.68 / 2
     - 0.842
     - 1.579
     - 0.627
     - 0.70%
   * - D4P
     - pfet_01v8_lvt
     - 12.555 / 0.5
     - 0.959
     - 1.112
     - 0.892
     - 0.65%

A longer channel narrows the spread over the corners: at D1P it is 3.51 at L 1 um, 2.60 at 2 um and
2.17 at 4 um, so D1N takes L 2 um and D1P L 4 um. A PMOS at D1P fits at no length, so D1P is an NMOS.
pfet_01v8 fits at no position. At D3P the pfet_01v8_lvt of L 0.35 um fits the band but leaks 11.6%,
and D3P takes L 2 um at 0.70%.

Band over the storage range
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A slave's ratio falls as the storage rises, most at half drive, since its drive gains on the sensed
switch's (DR-18). By the tables D1P falls from 0.68 at 1.2 V to 0.44 at 1.7 V at ff_hot, and D1N to
0.51, D3P to 0.47. At ff_hot, 400 mV and 1.65 V storage D1P conducted backwards by 6.81%
(``doc/pump.rst``), the locked rows at 1.5 and 1.65 V fail, and they stay on ``signoff/pending``.

The range was tried up to the clamp's knee, 1.7 V, with bands of 0.62 to 2.5 for phase b and 0.55 to
1.6 for phase t. The upper edge of phase b can be higher because D4N's own drop is about half of
D3N's (13.8 against 26.5 mV at ss_cold, 220 mV and 1.2 V). The lower edges came from
``signoff sim signoff/pump.toml steady --schematic --corner ff_hot --at vpeak=0.4 --at vdd=1.65`` on
copies of the schematic with one width changed: D1P at 0.73 of D4N's resistance took 0.55%, D3P at
0.47 5.1%, D1N at 0.57 of D3N's 2.9%. The sizer then chose D2N 6.13 / 0.35, D1N 78.32 / 2, D1P
172.55 / 4, D2P 16.94 / 0.35, D3P 151.435 / 2 and D4P 13.335 / 0.5 um, with D3P held at L 2 um, since
at L 0.7 um the passive pump carried too little through it and the cold start at tt reached 0.486 V.
``signoff run signoff/pump.toml`` on that schematic met every steady row: the reverse share at worst
2.16% at 1.2 V, 4.29% at 1.5 V and 3.60% at 1.65 V, the drop 29.5 mV, the efficiency 58.2%, and the
cold start at tt reached 0.5 V at 19.2 s of the 20 s window.

It also left the phase-b slaves at 2.27 to 2.28 of D4N's resistance at ss_cold, where they lag D4N at
the end of the phase, and the phase-end chatter (``doc/pump.rst``) then struck in every cycle at
ss_cold, 220 and 400 mV, and in some mismatch samples at tt. The pump's sign-off took 104 processor
minutes against 42, and its runs at ss_cold and 400 mV up to 612 s, which puts CI over its
60 minutes on two cores. The committed range therefore stops at 1.2 V, and the rows at 1.5 and
1.65 V wait for a drive that tracks the sensed switch, or for an end to the chatter, either of which
would let the band hold to the knee without the lag.

Wake supplies
~~~~~~~~~~~~~

The sizer also reports each slave's ratio at the wake supplies, with the storage at the same level
as ``VDDC`` (``sizer.report["pump"][NAME]["wake"]``). There no size can follow the sensed switch.
The phase-t slaves D2P and D4P keep their whole drive or three quarters of it against D3N's three
quarters of a smaller one, and fall to 0.36 of D3N's resistance at 0.8 V and to 0.01 at 0.44 V. The
half-drive slaves grow far weaker than their sensed switch instead. ``tracking_below`` gives the
highest wake supply at which a slave leaves its band: 1.0 V for D2P, 0.8 V for D4P and 0.6 V for
D3P. Such a slave's drive would have to track its sensed switch through a replica, which is not
built. The pump's rows ``wake_reverse_charge`` and ``wake_reverse_charge_tt`` hold the reverse charge
while the control wakes and stand on ``signoff/pending`` (``doc/cold_start.rst``, Held supplies).

Start-up devices
----------------

Each slave has a start-up device of its own type, a dynamic-threshold diode with its gate and body on
the slave's anode (NMOS) or cathode (PMOS) that carries the ladder while the drivers have no supply
(``doc/cold_start.rst``). ``[startup]`` in ``design/targets.toml`` gives its target, 450 kohm at tt
with 0.2 V from gate to source and 50 mV across. For each length of the pump's list the sizer takes
the width that meets the target, or the widest whose off-state charge at ff_hot stays under the 1%
bound of the slaves where that is narrower, with the reverse voltage of the solved ladder at its
position. Of the lengths that meet the target it keeps the one of least gate area, and where none
does, the one of least resistance.

.. list-table:: Start-up devices, ``python -m rumpa.sizing`` (``sizer.report["startup"]``)
   :header-rows: 1

   * - Position
     - Device
     - W / L (um)
     - Resistance at tt
     - Off-state charge at ff_hot
   * - D2N, D1N, D1P
     - nfet_01v8_lvt
     - 968.06 / 0.35
     - 450 kohm
     - 0.21%
   * - D2P, D3P, D4P
     - pfet_01v8_lvt
     - 682.945 / 4
     - 824 kohm, at the leakage bound
     - 1.00%

nfet_01v8_lvt meets the target at every length, with its leakage bound above 4600 um, and L 0.35 um
has the least gate area. pfet_01v8_lvt leaks far more: the bound allows 2.5 um at L 0.35 um, 132 um
at 1 um and 683 um at 4 um, for 1.73 Mohm, 1.12 Mohm and 824 kohm, so the PMOS start-up devices take
L 4 um and stay above the target. The slave's pass device and its start-up device each hold the 1%
bound on their own, since the leakage rule of DR-3 holds for each idling device.

Predictions against ngspice
---------------------------

The prediction takes the ladder's output resistance from the solve with 1 ohm switches (46.38 kohm,
12.07 uA into 1.2 V), the pulse shape from the solve with switches of the pass device's tt
resistance, and iterates equation (1) with the switch drop until current and drop agree. The power
is the bias branch, the anode branch and the wait load at the storage level, the mirror branch for
the conducting share of the cycle (26%), and the pass gate's charge at 100 Hz.
``make check-prediction-cell`` compares both with the ``conduction`` and ``power`` benches at tt,
220 mV and 1.2 V on the committed schematic, and fails outside a factor of 1.4.

.. list-table:: Prediction check at tt, 220 mV, 1.2 V
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice
     - Factor
   * - forward drop
     - 19.71 mV
     - 18.54 mV
     - 1.063
   * - active power
     - 0.0821 uW
     - 0.0864 uW
     - 1.053
   * - forward drop, stage-sign fault
     - 45.11 mV
     - 18.54 mV
     - 2.434

With the sign of the drop flipped in equation (1) (``tests/faults/stage_sign.patch``, the
``stage_sign`` fault of the sign-off run) the predicted current rises from 8.68 to 19.86 uA, and the
drop prediction falls outside the factor, so the check fails as it must. The comparison stays at
the drop row's point.

The power half cannot fail under that fault. The benches hold the storage, so the storage level and
the gate charge that the prediction takes from the operating point do not depend on equation (1),
and neither does the bias branch. The fault moves the predicted power by nothing, and the miss stands
on ``signoff/pending`` as ``rumpa:prediction_power``.

The numbers in this report come from ``python -m rumpa.sizing`` and ``make check-prediction-cell`` on
the tables of ``make tables``, and, for the fault, from the same check on a copy of the
repository with the patch applied.
