Four-stage pump
===============

Design
------

The pump is the four-stage full-wave Cockcroft-Walton ladder of the reference design (An Active Diode
Full-Wave Charge Pump, Section II.B) with eight pass devices, which conduct in two phases. Phase b,
near the input's negative peak, is sensed by D4N and carries D2N, D1P and D3P. Phase t, near the
input's positive peak, is sensed by D3N and carries D1N, D2P and D4P. The two sensed switches are
``active_diode`` cells, D4N between ``VSS`` and ``IN2N`` and D3N between ``IN2N`` and ``Y1N``. Each
cell's ``INH`` takes the other cell's ``PH``, so neither phase turns on while the other conducts. An
NMOS slave's gate is driven from its phase's ``PH`` through two inverters and a PMOS slave's through
one. ``CLKB`` and ``CLKT`` are buffered copies of phases b and t. The schematic is
``cells/pump.spice``, written by ``rumpa.netlist`` from ``rumpa/netlist/templates/pump.spice.j2`` and
the sizes. Each slave has a start-up device beside its pass device, which carries the ladder while
the drivers have no supply (``doc/cold_start.rst``). The storage clamp is a cell of its own and not
yet placed in the pump (``doc/pump.rst``, Storage clamp), so the pump misses the
``storage_clamp`` and ``device_voltage`` rows. In the cold-start run at ff_hot and 350 mV the
storage, and with it ``VDDC``, reached 2.63 V (``doc/cold_start.rst``, Study).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``IN1P``, ``IN2P``, ``IN1N``, ``IN2N``
     - inout
     - pump-column nodes, one external capacitor each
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

Storage clamp
-------------

The clamp, ``cells/clamp.spice``, hangs on ``VDDC`` between ``VDDC`` and ``VSS``, so in the
application, where ``VDDC`` is joined to ``VSTORE``, it holds the storage, and in the benches that
hold ``VDDC`` apart its current counts with the control's. A divider of high-sheet poly from
``VDDC`` to ``VSS``, 40 Mohm end to end, gives two taps about 0.40 of ``VDDC``. The upper tap drives
a regular-Vt NMOS and the lower one an LVT NMOS of the same size, which form a differential pair with
a PMOS mirror load and a tail whose gate is on the lower tap. The pair balances where the taps differ
by the gate-voltage difference of the two flavours at equal current, near 0.12 V, which moves far
less over the corners than either threshold. Above that point an inverter turns on the shunt, an
nfet_01v8 of 4 / 0.5 um from ``VDDC`` to ``VSS``, which sinks the pump's whole output.

.. list-table:: Clamp devices, ``design/sizes.toml``
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
   * - divider ``top``, ``middle``, ``bottom``
     - res_xhigh_po
     - 0.35 / 3059.235, 389.27, 1974.625
   * - pair ``high``, ``low``
     - nfet_01v8, nfet_01v8_lvt
     - 10 / 4 each
   * - ``tail``
     - nfet_01v8
     - 0.42 / 8
   * - ``mirror``
     - pfet_01v8
     - 2 / 4, twice
   * - inverter
     - pfet_01v8, nfet_01v8
     - 1 / 1 each
   * - ``shunt``
     - nfet_01v8
     - 4 / 0.5

``rumpa.sizing.clamp`` fixes the devices from ``design/targets.toml`` and moves the gap between the
taps until the clamp sinks 3 uA at 1.635 V at tt, by a DC sweep of the netlisted clamp in ngspice at
each step. It then fails unless the knee stays under 1.69 V at every corner, which leaves the largest
drop at 400 mV, about 0.11 V, under the 1.8 V device limit, and the clamp draws no more than its
80 nA share of the power budget at 1.5 V at every corner.

.. list-table:: Knee and current at 1.5 V, the sizer's sweeps of ``make design`` at this change
   :header-rows: 1

   * - Corner
     - Knee, 3 uA (V)
     - Current at 1.5 V (nA)
   * - tt
     - 1.635
     - 50.1
   * - ss_cold
     - 1.667
     - 39.2
   * - ff_hot
     - 1.654
     - 78.1

The current at 1.5 V is the divider's 37.5 nA and the tail's, which follows the lower tap's
subthreshold current and is largest at ff_hot. The knee moves 2 mV between 1 uA and 30 uA, so the
storage settles within a few millivolts of it whatever the pump delivers.

The clamp bench, ``benches/clamp.sp`` with ``rumpa.measure clamp``, releases the storage from the
ideal-switch levels of 1.5 V at 400 mV with ``VDDC`` on the storage. It fails unless the storage stays
within 1 mV of its final level over both windows, and prints ``vstore_max_v``, ``vstore_final_v``,
``device_max_v`` and every position's reverse share over the windows. It is not in the sign-off yet.
Released from those levels, the ladder is far from its 400 mV steady state, and D4N turns on and off
tens of times at the end of each of its phases (Phase-end chatter). A copy of the deck at tt took
142 s of analysis for its first two cycles at the default tolerance, and ``signoff sim
signoff/pump.toml clamp --schematic --samples 0 --corner tt --at vpeak=0.4`` with the bench wired in
stopped with "timestep too small" 3.5 ms into the run at the 1e-4 that device voltages need.

The clamp is not placed in the pump. With it in, ``.ci/run`` at bda3e77 ended the cold start at tt
at 0.4988 V, short of the 0.5 V that ``cold_start_met_corners`` holds, against 0.50001 V without it.
Below its knee the clamp draws its divider's current, and where the pair is starved at 0.7 to 0.9 V
of ``VDDC`` the inverter leaves the shunt partly on, 12.9 uA at 0.698 V at ff_hot by a DC sweep
(``doc/crossings.rst``, Clamp at the crossings). The same sweeps put the knee at 1.090 V at ss_hot
and 1.884 V at ff_cold. The clamp stays out of the pump until its shunt is held off at low supply and
its knee holds at the crossings, and the rows ``storage_clamp`` and ``device_voltage`` stand on
``signoff/pending``.

Slave layout
------------

``python -m rumpa.layout`` draws the slaves of D2N, D2P and D4P as ``slave_d2n``, ``slave_d2p`` and
``slave_d4p`` from ``[pump.NAME]`` and ``[startup.NAME]`` (``slave`` in ``rumpa/layout/cells.py``).
Each slave lies in its own deep n-well with the rings of ``switch_n`` or ``switch_p``, and its
start-up device shares the pass device's well. The start-up device keeps its sized fingers and is
folded into the fewest odd number of rows that keeps the middle of every row within the 15 um
latch-up reach of the tap ring at its ends (LU.2, LU.3). The pass device takes one more row on top.
Neighbouring rows are turned against each other so that they share a drain or a source strap, and
the pass device's drain faces the top start-up row's. A met1 spine on the left joins the start-up
gates and sources, one on the right joins every drain, and met2 carries the pass source over the pass
gate to the left spine. An NMOS slave's selector sits above the right spine and takes its top as the
cathode. Pins ``A``, ``K``, ``G`` and ``VSS`` are labelled on metal in the top cell, ``A`` and ``K``
at the pass device.

The pass devices of D1N, D1P and D3P, 18, 54 and 44 fingers, are longer than one row, and the
generator refuses them until it folds the pass device as well.

.. list-table:: Slaves drawn, ``make layouts`` and ``signoff run signoff/slaves.toml --only drc,lvs``
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Start-up rows
   * - ``slave_d2n``
     - 32.4 by 41.6
     - 1349.2
     - 5, of 39 or 38 fingers
   * - ``slave_d2p``
     - 29.7 by 142.7
     - 4233.9
     - 23, of 6 or 5 fingers
   * - ``slave_d4p``
     - 29.7 by 142.9
     - 4239.7
     - 23, of 6 or 5 fingers

``signoff/slaves.toml`` checks the three cells against their subcircuits in ``cells/pump.spice``:
the kit's KLayout deck and Magic's full rules find no violation, and LVS matches every device with
its size. ``make check-layout-rules`` and ``make check-antennas`` pass on them. The layout rule
script counts one pass device in each deep n-well, since the start-up device's gate is on its own
source and so it is no pass device by the script's rule.

The wiring adds resistance in series with the pass device. At tt, with ``G`` at 0.9 V, ``A`` at 0 V
and ``K`` at -10 mV, the reduced RC netlist of ``slave_d2n`` (``doc/benches.rst``, Time table)
conducts 19.3 uA, the same fingers with ideal wiring 22.8 uA and the schematic 23.5 uA, that is
518 ohm against 439 and 425. From pin ``A`` to either pass finger's source the netlist holds 95 ohm,
most of it in Magic's two links from the outer source column to the finger, 180 and 75 ohm, and from
``K`` to the shared drain 33 ohm. With the gate at 0 V the start-up device alone conducts within 2% of
its ideal wiring.

Steady bench
------------

``benches/steady.sp`` holds the storage at the row's ``vdd`` and feeds ``VDDC`` from a source of its
own at the same level (``benches/held.inc``). The ladder of ``benches/ladder.inc`` senses the current
of each capacitor with a zero-volt source, and the deck derives every switch's current by Kirchhoff's
law, down the positive column from the storage source and down the negative column from the
reference. The currents of D3N and D4N therefore include their comparators' input branches, as the
cell's own bench does at its anode. ``rumpa.measure steady`` reports the drop and reverse share of
every position by name and the worst of each, and fails unless the storage charge per cycle and the
efficiency of the two windows agree. The drop is the forward voltage weighted by the forward current,
that is the forward energy over the forward charge, as the datasheet defines it. It is lower than the
peak forward voltage, and the sizer's 25 mV target is a peak drop (``doc/sizing.rst``, Comparator).
``doc/benches.rst`` gives the pre-charge, the cycle counts and the window agreement, and Run time
gives the print step.

Results
-------

``signoff run signoff/pump.toml`` on the schematic gave the figures of this section and of Power and
efficiency. Every position meets the 40 mV drop row at 220 mV and the 5% reverse row at 1.2 V storage
at both inputs at every corner. The drop row is set at 220 mV alone, and the drops at 400 mV are
printed for reference.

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
     - 12.4 / 0.16
     - 13.8 / 0.002
     - 12.1 / 1.01
     - 39.9 / 2.60
     - 40.8 / 0.91
     - 39.7 / 4.15
   * - D2P
     - 24.4 / 0.005
     - 29.1 / 0.003
     - 22.5 / 0.84
     - 82.7 / 0.57
     - 93.5 / 0.096
     - 77.2 / 1.40
   * - D3P
     - 14.5 / 0.004
     - 20.3 / 0.001
     - 13.0 / 1.73
     - 51.4 / 0.047
     - 72.0 / 0.0004
     - 46.1 / 1.87
   * - D4P
     - 26.2 / 0.004
     - 26.4 / 0.0001
     - 26.3 / 1.24
     - 89.4 / 0.16
     - 91.1 / 0.24
     - 88.4 / 0.41
   * - D1N
     - 21.9 / 0.036
     - 28.1 / 0.006
     - 20.3 / 0.57
     - 80.1 / 0.87
     - 110.7 / 0.002
     - 72.8 / 2.54
   * - D2N
     - 15.2 / 0.007
     - 14.0 / 0.006
     - 15.9 / 0.21
     - 50.1 / 0.043
     - 46.8 / 0.005
     - 52.4 / 0.19
   * - D3N
     - 27.6 / 0.004
     - 26.5 / 0.007
     - 28.2 / 0.004
     - 98.8 / 0.0009
     - 100.2 / 0.003
     - 99.4 / 0.001
   * - D4N
     - 15.6 / 0.001
     - 13.8 / 0.005
     - 16.2 / 0.0006
     - 56.5 / 0.0002
     - 48.4 / 0.004
     - 61.4 / 0.0003

Over the ten mismatch samples at tt, 220 mV and 1.2 V the worst drop was 27.89 mV and the worst
reverse share 0.426%.

At 1.5 and 1.65 V storage D1P's loop reaches its current zero before D4N ends phase b, and D1P
conducts backwards by more than the 5% that the locked rows allow (Power and efficiency). Its margin
shrinks as its half drive gains on D4N's full drive with the storage (DR-18). At 1.65 V D1N reaches
4.99% at ss_cold. Sizes that hold the slaves' band up to the clamp's knee meet both rows, but the
phase-end chatter then doubles the run time (``doc/sizing.rst``, Band over the storage range).

Power and efficiency
--------------------

``benches/pump_power.sp`` holds ``VDDC`` and the storage apart at the row's ``vdd``, with the steady
bench's circuit and counts, and runs the ladder twice, with the input running and at zero. The first
run is the steady bench's run at the same point. ``active_uw`` is the mean power into ``VDDC`` over
its two windows. ``quiescent_uw`` adds the mean power that the storage source delivers into
``VSTORE`` at zero input, since the idle ladder leaks the held storage back (SR-3). ``rumpa.measure
power`` reports both, as for the cell. The active power figures are for a settled ladder on a held
storage, and the phase-end chatter while the storage charges adds to them (Phase-end chatter).

The steady bench also drives a copy of the source into a 250 ohm load. ``efficiency_pct`` is the mean
power into the held storage with ``VDDC`` tied to it, that is the storage source's power less the
control's, over the mean power into that matched load, both over the two windows (equation (2) of the
reference design, Section III.A).
``tests/test_measure.py::test_matched_load_against_peak_squared_over_eight_source_resistances`` runs
the bench's matched-load lines alone and holds their power to V_peak^2 / (8 R_s), 61.25 uW at 350 mV.

.. list-table:: Rows at 1.5 and 1.65 V storage, schematic, ``signoff run signoff/pump.toml``
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``reverse_pct``, 220 mV, 1.5 V
     - 0.34
     - 0.10
     - 4.04
     - 5 or less
   * - ``reverse_pct``, 350 mV, 1.5 V
     - 4.63
     - 3.56
     - 5.27
     - 5 or less
   * - ``reverse_pct``, 400 mV, 1.5 V
     - 5.20
     - 4.02
     - 5.88
     - 5 or less
   * - ``reverse_pct``, 400 mV, 1.65 V
     - 6.74
     - 6.33
     - 6.81
     - 5 or less
   * - ``active_uw``, 220 mV / 400 mV
     - 0.350 / 0.369
     - 0.182 / 0.191
     - 0.559 / 0.586
     - 1 or less
   * - ``quiescent_uw``, 220 mV / 400 mV
     - 0.281 / 0.281
     - 0.146 / 0.146
     - 0.559 / 0.557
     - 1 or less
   * - ``efficiency_pct``, 350 mV
     - 61.1
     - 62.8
     - 59.5
     - 35 or more, 50 as a stretch

Prediction and planted faults
-----------------------------

``make check-prediction-pump`` predicts the drop of every position at the drop row's point and tt,
each position's on-resistance at its own gate drive from the tables times the ladder's current
moment, with equation (1) fed the mean of the eight drops. It predicts the active power as the two
comparators' bias power and the gate charge of all eight pass devices at 100 Hz. It runs the steady
and power benches at the same point and holds the worst predicted drop and the power each within a
factor of 1.4 of ngspice's.

.. list-table:: Prediction at 220 mV, 1.2 V storage and tt, ``make check-prediction-pump``
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice
     - Factor
   * - worst drop (D3N in both)
     - 32.78 mV
     - 27.62 mV
     - 1.187
   * - active power
     - 0.1661 uW
     - 0.1732 uW
     - 1.043

Each fault is a patch under ``tests/faults/`` that the sign-off applies to a copy of the project,
aimed at a one-point project row where it fails at every point, so that it runs one simulation
(DR-24).

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``stage_sign``
     - flips the sign of the drop in equation (1)
     - ``make check-prediction-pump``, which prints ``prediction check failed`` (predicted worst drop
       99.59 mV against 27.62 mV, a factor of 3.61)
   * - ``slave_shrunk``
     - shrinks the D1N slave tenfold on its way out of the sizer
     - ``spec:forward_drop_tt``, the drop row at tt (D1N's drop 124.6 mV in ``signoff sim`` of a
       patched copy with the row's counts)
   * - ``comparator_swapped``
     - swaps the comparators' inputs in the active-diode template, in both cells of the pump
     - ``spec:reverse_charge_tt_400mv``, the reverse row at tt and 400 mV, where the storage gives
       charge back

Under ``slave_shrunk`` the ladder settles too slowly for the short form. Its two windows disagreed
by 0.95% against the 0.383% allowed, and with a pre-charge of 120 cycles at a third of the
capacitance and a settle of 20 cycles by 0.497% in ``make test`` at bf59c35, so the run gave no value
and a fault check counts no failure from it. ``forward_drop_tt`` therefore runs the long form, a
pre-charge of 80 cycles at a tenth of the capacitance, a settle of 40 and windows of 40. The
power half of the prediction does not move under ``stage_sign``, since the storage is held, and that
miss stands on ``signoff/pending`` as ``rumpa:prediction_power``.

Phase-end chatter
-----------------

When a phase turns off, its slaves stop the current of their loops through the 250 ohm source along
with the sensed switch. The sensed switch's forward voltage then jumps by that current times the
source resistance. Where a slave still carries current when the sensed switch turns off, the jump
can pass the sensed switch's turn-on threshold, and it turns on again. On a held storage the slaves
of phase b lag D4N at ss_cold because their resistance there sits near the top of their band
(``doc/sizing.rst``, Pump switches). Each extra turn-on conducts forward and recharges the slave
gates of its phase, which adds to the control power. In ``signoff run signoff/pump.toml`` phase b
did not turn on exactly once in 5 of the 40 cycles at ss_cold, 220 mV and 1.2 V and in all 40 at
ss_cold, 400 mV and 1.2 V. That count reads phase b only.

While the storage charges with ``VDDC`` on ``VSTORE``, phase b chatters at every corner. In runs of
the schematic from the ladder's ideal levels at 1.4 V, with 100 uF capacitors, no load and peaks of
350 and 400 mV, phase b turned on tens of times a cycle as the storage rose, and at tt and ss_cold
ngspice stopped inside the chatter on "timestep too small" with trapezoidal and Gear integration
alike. The pump's benches start from settled levels with the storage held by a source, so they do
not show this case.

The chatter's cost is run time. In the full ladder at ss_cold, 220 mV and 1.2 V a cycle took 608 time
points on average, 537 to 713, against the 500 that the 20 us print step sets (``python -m
rumpa.measure.decay`` on the run of ``signoff sim signoff/pump.toml steady --schematic --samples 0
--corner ss_cold --at vpeak=0.22 --at vdd=1.2 --at settle=0 --at window=25``). With ten times the
ripple, a pre-charge at a tenth of the capacitance was far worse. At ss_cold, 400 mV and 1.65 V that
stage took 455 of the run's 462 s (ngspice's ``rusage`` after each stage, on a copy of the run's deck
cut to three full-capacitance cycles), so the pump's benches skip it (``doc/benches.rst``,
Pre-charge).

The chatter is not ended. A blanking circuit that holds each phase off from its own turn-off until
the other phase has conducted has a second stable state whenever the comparator asks to conduct,
with the phase off and held or on and not held, and at a 20 us print step ngspice jumps between the
two. A delay on the rising edge of the slaves' drive must outlast the sensed switch's own second
pulse, which takes tens of megohms of high-sheet poly or tens of picofarads, each some thousands of
square micrometres, and delays every turn-on of the slaves as well. The cause, the slaves' lag at
ss_cold on a held storage and at every corner while the storage charges, is left to the slaves'
band over the supply and storage range.

Run time
--------

A ladder with both active diodes ran far slower than with one (DR-14). The causes were found on the
schematic at ss_cold and 220 mV.

.. list-table::
   :header-rows: 1

   * - Cause
     - Effect
     - Fix
   * - the phase-end chatter
     - 500 to 600 time points and about 14 Newton iterations each in the 0.1 ms after phase b ends,
       80% of a cycle's points in the first pump bench
     - not ended, and the pump's pre-charge skips the tenth of the capacitance, where it was worst
   * - ``ngspice -b`` runs a deck's ``.tran`` once more after its control block
     - every steady-state bench, the cell's too, simulated its main run twice
     - each bench quits at the end of its control block, which halves a run
   * - the 150 us print step of the cell's benches
     - in pump runs with a blanking circuit ngspice stepped over comparator decisions and ended a
       phase 14 us after it began
     - the pump's benches print every 20 us. In those runs steps of 20 and 50 us put the phase edges
       within 60 us of a 2 us run, and a step of 150 us did not.
