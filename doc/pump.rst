Four-stage pump
===============

Design
------

The pump is the four-stage full-wave Cockcroft-Walton ladder of the reference design (An Active Diode
Full-Wave Charge Pump, Section II.B) with eight pass devices. Two of them are ``active_diode`` cells,
D4N between ``VSS`` and ``IN2N`` and D3N between ``IN2N`` and ``Y1N``. Each cell's ``INH`` takes the
other cell's ``PH``, so neither phase turns on while the other conducts. The six slaves follow the
phase of the cell that senses them. An NMOS slave's gate is driven from ``PH`` through two
inverters and a PMOS slave's through one. ``CLKB`` and ``CLKT`` are buffered copies of the phases.
The schematic is ``cells/pump.spice``, written by ``rumpa.netlist`` from
``rumpa/netlist/templates/pump.spice.j2`` and the sizes. Each slave has a start-up device beside its
pass device, which carries the ladder while the drivers have no supply (``doc/cold_start.rst``). The
storage clamp is not built yet.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``IN1P``, ``IN2P``, ``IN1N``, ``IN2N``
     - inout
     - pump-column nodes X1P, X2P, X1N, X2N, one external capacitor each
   * - ``Y1P``, ``Y1N``
     - inout
     - storage-column nodes, one external capacitor each
   * - ``REF``
     - inout
     - AC reference, the harvester's second terminal
   * - ``VSTORE``
     - inout
     - output and storage node
   * - ``VDDC``
     - input
     - supply of the cells and the slave drivers
   * - ``VSS``
     - ground
     - lowest pump node and substrate
   * - ``CLKB``, ``CLKT``
     - output
     - buffered phases

.. list-table:: Positions, sized by ``python -m rumpa.sizing`` (``doc/sizing.rst``, Pump switches)
   :header-rows: 1

   * - Position
     - Anode to cathode
     - Phase
     - Device
     - W / L (um)
     - Sized at
   * - D4N
     - ``VSS`` to ``IN2N``
     - b, sensed
     - ``active_diode``, nfet_01v8_lvt
     - 4.56 / 0.35
     - ff_hot
   * - D3N
     - ``IN2N`` to ``Y1N``
     - t, sensed
     - ``active_diode``, nfet_01v8_lvt
     - 4.56 / 0.35
     - ff_hot
   * - D2N
     - ``Y1N`` to ``IN1N``
     - b
     - nfet_01v8_lvt
     - 8.41 / 0.35
     - ff_hot
   * - D1N
     - ``IN1N`` to ``REF``
     - t
     - nfet_01v8_lvt
     - 85.68 / 2
     - ff_hot
   * - D1P
     - ``REF`` to ``IN1P``
     - b
     - nfet_01v8_lvt
     - 267.57 / 4
     - ff_hot
   * - D2P
     - ``IN1P`` to ``Y1P``
     - t
     - pfet_01v8_lvt
     - 15.96 / 0.35
     - ff_hot
   * - D3P
     - ``Y1P`` to ``IN2P``
     - b
     - pfet_01v8_lvt
     - 218.68 / 2
     - ff_hot
   * - D4P
     - ``IN2P`` to ``VSTORE``
     - t
     - pfet_01v8_lvt
     - 12.555 / 0.5
     - ff_hot

Each NMOS slave has its p-well on its anode and the two-transistor selector of ``switch_n`` on its
deep n-well. Each PMOS slave has its n-well on its cathode. A slave's start-up device shares its well
and has its gate on the same terminal as its body.

Steady bench
------------

``benches/steady.sp`` holds the storage at the row's ``vdd`` and feeds ``VDDC`` from a source of its
own at the same level. The ladder of ``benches/ladder.inc`` has 100 uF capacitors, each with a
zero-volt source that senses its current, and the deck derives every switch's current by Kirchhoff's
law, down the positive column from the storage source and down the negative column from the
reference. The currents of D3N and D4N therefore include their comparators' input branches, as the
cell's own bench does at its anode. ``rumpa.measure steady`` reports the drop and reverse share of
every position by name and the worst of each, and fails unless the storage charge per cycle of the
two windows agrees within 1%.

The capacitors start from a 30-cycle run at a tenth of the capacitance (``benches/precharge.inc``).
The bench then settles for 40 cycles and measures over two windows of 40 cycles, at a print step of
20 us. The supply ramps up over 40 us at the start of each run.

.. list-table:: Settle check at 220 mV and 1.2 V, on the schematic
   :header-rows: 1

   * - Corner
     - drop_mv, 40-cycle settle
     - drop_mv, 230-cycle settle
     - reverse_pct, 40 / 230
     - Storage charge, 40 / 230
   * - tt
     - 27.781 mV
     - 27.708 mV
     - 0.219% / 0.174%
     - 77.24 / 77.23 nC
   * - ss_cold
     - 29.198 mV
     - 29.204 mV
     - 0.0066% / 0.0064%
     - 73.15 / 73.14 nC

The 230-cycle runs start at the ideal-switch levels with no prerun, six of the time constants that
their storage charge per cycle fell with at ss_cold (42 cycles). The drop of every position agrees
within 1%. The reverse share at tt, D1P's, is 0.045 points lower after the long settle, 26% of the
figure and 0.9% of the limit. From the ideal-switch levels the storage charge was 1.8% off its final
value after 40 cycles at ss_cold; after the prerun it was 0.13% off.

Results
-------

``signoff sim signoff/pump.toml steady --schematic --samples 0 --at vpeak=0.22,0.4 --at vdd=1.2``
gave the following figures. Every position meets the 40 mV drop row at 220 mV and the 5% reverse
row at both inputs at every corner.

.. list-table:: Drop (mV) and reverse share (%) at 1.2 V storage, schematic
   :header-rows: 1

   * - Position
     - tt 220 mV
     - ss_cold 220 mV
     - ff_hot 220 mV
     - tt 400 mV
     - ss_cold 400 mV
     - ff_hot 400 mV
   * - D1P
     - 12.3 / 0.23
     - 13.7 / 0.003
     - 11.9 / 1.25
     - 39.9 / 2.58
     - 40.7 / 0.92
     - 39.6 / 4.16
   * - D2P
     - 24.3 / 0.005
     - 29.2 / 0.003
     - 22.4 / 0.89
     - 82.7 / 0.58
     - 93.5 / 0.100
     - 77.2 / 1.40
   * - D3P
     - 14.5 / 0.004
     - 20.4 / 0.001
     - 13.0 / 1.82
     - 51.4 / 0.046
     - 72.1 / 0.0004
     - 46.1 / 1.87
   * - D4P
     - 26.2 / 0.004
     - 26.5 / 0.000
     - 26.2 / 1.24
     - 89.4 / 0.16
     - 91.0 / 0.26
     - 88.4 / 0.41
   * - D1N
     - 21.9 / 0.060
     - 28.3 / 0.006
     - 20.3 / 0.64
     - 80.2 / 0.86
     - 110.3 / 0.002
     - 72.9 / 2.50
   * - D2N
     - 15.2 / 0.007
     - 14.0 / 0.006
     - 15.9 / 0.21
     - 50.0 / 0.047
     - 46.7 / 0.007
     - 52.3 / 0.19
   * - D3N
     - 27.8 / 0.004
     - 26.4 / 0.007
     - 28.5 / 0.004
     - 98.8 / 0.0009
     - 100.4 / 0.002
     - 99.3 / 0.001
   * - D4N
     - 15.7 / 0.0010
     - 13.8 / 0.005
     - 16.3 / 0.0008
     - 56.6 / 0.0002
     - 48.5 / 0.004
     - 61.5 / 0.0003

The drop row is set at 220 mV only; the drops at 400 mV are printed for reference. ``signoff run
signoff/pump.toml`` repeated these rows and ran the ten mismatch samples at tt, 220 mV and 1.2 V:
28.08 mV and 0.554% at worst.

.. list-table:: Time of one run, one core, schematic
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ff_hot
   * - 220 mV, 1.2 V
     - 97 s
     - 273 s
     - 65 s
   * - 400 mV, 1.2 V
     - 263 s
     - 440 s
     - 147 s
   * - 350 mV, 1.5 V (efficiency rows)
     - 393 s
     - 649 s
     - 167 s

Each run is 150 cycles: 30 at a tenth of the capacitance, 40 settle and two windows of 40. The times
are the wall time of each run in the ``signoff run signoff/pump.toml`` of the cold-start issue on
eight cores, with a CI run sharing the machine for its second half, so they read high. Without that
load the same rows of the design before the start-up devices took 67 to 526 s. The whole run,
cold-start bench included, took 85 processor minutes and 29 minutes on eight cores, over the pump's
share of the CI budget (issue of pump power and CI timing).

Power and efficiency
--------------------

``benches/pump_power.sp`` holds ``VDDC`` and the storage apart at the row's ``vdd`` and runs the
steady bench's ladder twice, with the input running and at zero. ``active_uw`` is the mean power into
``VDDC`` over the two windows. ``quiescent_uw`` adds the mean power that the storage source delivers
into ``VSTORE`` at zero input, since the idle ladder leaks the held storage back (SR-3).
``rumpa.measure power`` reports both, as for the cell.

The steady bench also drives a copy of the source into a 250 ohm load. ``efficiency_pct`` is the mean
power into the held storage with ``VDDC`` tied to it, that is the storage source's power less the
control's, over the mean power into that matched load, both over the two windows (equation (2) of
the reference design, Section III.A). A unit test runs the bench's matched-load lines alone and holds
their power to V_peak^2 / (8 R_s), 61.25 uW at 350 mV.

.. list-table:: Power and efficiency at 1.5 V storage, schematic, ``signoff sim`` of the ``power``
   and ``steady`` benches
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``active_uw``, 220 mV / 400 mV
     - 0.351 / 0.369
     - 0.229 / no value
     - 0.559 / 0.586
     - 1 or less
   * - ``quiescent_uw``, 220 mV / 400 mV
     - 0.281 / 0.283
     - 0.146 / no value
     - 0.558 / 0.544
     - 1 or less
   * - ``efficiency_pct``, 350 mV
     - 61.1
     - 62.8
     - 59.5
     - 35 or more, 50 as a stretch

A power run is two runs of 150 cycles each, as the steady bench counts them. One run of
``signoff sim`` took 115 and 441 s at tt (220 and 400 mV), 371 s at ss_cold (220 mV) and 111 and
224 s at ff_hot, on eight cores shared with other runs.

At ss_cold, 400 mV and 1.5 V ngspice stops the power bench with a time step too small, in the
tenth-capacitance prerun at print steps of 10 and 20 us and in the main run at 25 us, so that point
gives no value. The efficiency run at 350 mV and 1.5 V also printed every position's reverse share,
and D1P reached 5.27% at ff_hot and 4.63% at tt there, over the 5% that the locked row holds at 1.2 V
storage. That point lies outside the row and stands as ``rumpa:reverse_charge_1v5``.

Phase-end chatter
-----------------

When a phase turns off, its slaves stop the current of their loops through the 250 ohm source along
with the sensed switch. The sensed switch's forward voltage then jumps by that current times the
source resistance. At ss_cold and 220 mV D4N turned off at 1.7 mV with D1P still at 12 mV, and its
forward voltage jumped to 15.6 mV, above its turn-on threshold, so it turned on again in pulses some
25 us apart for about 0.1 ms. The steady bench counts the cycles in which phase b does not turn on
exactly once: 11 of 80 at ss_cold and 220 mV, 60 of 80 at ss_cold and 400 mV, none at tt and ff_hot.
Each extra turn-on conducts forward and charges the slave gates of its phase, about 4 pF, some
6 pJ at 1.2 V. Five pulses in every cycle would cost 3 nW at 100 Hz, so the pump keeps them.

A blanking circuit that held each phase off from its own turn-off until the other phase had
conducted was drawn and simulated. Any such hold is a second stable state whenever the comparator
asks to conduct: with the phase off and held, or with it on and not held. At a 20 us print step
ngspice jumped between the two inside one step, ending 2 of 60 conductions at ss_cold after a few
microseconds, with a latch or with capacitor nodes alike. At a 1 us step it switched cleanly, but
took 4.7 s a cycle. The blanking is therefore not in the pump.

Run time (DR-14)
----------------

A ladder with both active diodes ran far slower than with one for three reasons, found on the
schematic at ss_cold and 220 mV.

.. list-table::
   :header-rows: 1

   * - Cause
     - Effect
     - Fix
   * - the phase-end chatter above
     - 500 to 600 time points and about 14 Newton iterations each in the 0.1 ms after phase b ends,
       80% of a cycle's points
     - none; the pulses are the circuit's own
   * - ``ngspice -b`` runs a deck's ``.tran`` once more after its control block
     - every steady-state bench, the cell's too, simulated its main run twice
     - each bench quits at the end of its control block, which halved a run
   * - the 150 us print step of the cell's benches
     - in runs of the pump with the blanking circuit ngspice stepped over comparator decisions and
       ended a phase 14 us after it began
     - the pump bench prints every 20 us; in those runs the phase edges at 20 and 50 us agreed with
       a 2 us run within 60 us, and at 150 us they did not
