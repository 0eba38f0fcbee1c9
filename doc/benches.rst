Benches
=======

Design
------

Every bench is an ngspice deck under ``benches/`` that the sign-off runs at each corner and point of
the rows that read it. The steady-state benches share the ladder of ``benches/ladder.inc``: the
250 ohm source at 100 Hz, eight 100 uF capacitors, each with a zero-volt source that senses its
current, and the storage held by a source at the row's ``vdd``. The cell's benches put the
``active_diode`` in the D4N place and smooth resistive switches in the other seven, and the pump's
benches take the whole pump (``benches/held.inc``).

A steady run has three parts.

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - pre-charge
     - ``benches/precharge.inc`` runs the ladder at a tenth of its capacitance and then at a third,
       or at a third alone, and starts each stage from the last one's levels (below)
   * - settle
     - the full ladder runs ``settle`` cycles from those levels
   * - windows
     - two windows of ``window`` cycles each, over which ``rumpa.measure`` integrates every figure

``rumpa.measure`` fails the run unless the two windows agree (Window agreement). Each deck ends with
``rusage time``, so its log records the run's analysis time.

Pre-charge
~~~~~~~~~~

The full ladder leaves the ideal-switch levels of ``benches/ladder.inc`` with a time constant of
about 40 cycles, so the capacitors start from the levels that faster ladders settle to. Each stage
hands on every node's mean over its last cycle, plus the node's offset from that mean at the cycle
boundary scaled down with the capacitance. Starting from the boundary values alone, as the benches
did before, leaves the full ladder's slowest mode a few tenths of a percent off. That mode moves the
reverse share of the slave with the least margin most of all. At ff_hot, 400 mV and 1.5 V storage,
from the boundary values of 30 cycles at a tenth of the capacitance, D1P's reverse share of single
cycles fell from 11.5% at cycle 10 to 7.2% at cycle 29 and 5.7% at cycle 49. From 60 cycles at a
third it lay between 5.5 and 6.2% from cycle 5 on. Both runs are ``signoff sim signoff/pump.toml
steady --schematic --samples 0 --corner ff_hot --at vpeak=0.4 --at vdd=1.5 --at settle=0 --at
window=25``, at 39fe15e and at this change, read by ``python -m rumpa.measure.decay`` on the run's
folder, which prints the time points, storage charge, worst drop and worst reverse share of every
cycle.

The pump's benches skip the stage at a tenth (``prerun_tenth = 0``) and run 60 cycles at a third.
With ten times the ripple of the full ladder the sensed switch turns on again several times at the
end of every phase there, and at ss_cold and 400 mV that stage took 455 of a run's 462 s
(``doc/pump.rst``, Phase-end chatter). In a sign-off run with 40 cycles at a third, the storage
charge at ff_hot, 220 mV and 1.5 V, the pump's slowest point to settle, still rose by about 0.4%
from one window to the next, and the efficiency of the two windows differed by 0.402% against the
limit of 0.383%. The cell's benches keep both stages, since their ladder has smooth switches in the
other places and the stage costs them little.

Window agreement
~~~~~~~~~~~~~~~~

Two windows of a run that still settles with time constant tau differ by its remaining error times
(1 - a) / a, with a = exp(-window / tau). ``rumpa.measure`` therefore holds the spread between the
windows to 1% times the ratio of a / (1 - a) at 40 cycles to the same at the run's window, with tau
of 42 cycles, the slowest that the pump's storage charge fell with. The limit is 1% for windows of
40 cycles, 0.383% for 20 and 0.169% for 10 (DR-25). The storage charge per cycle, the efficiency and
the quiescent power are held to it.

Short forms
-----------

The counts are cut to what the measured fall of the pre-charge error allows at each bench's
slowest-settling point. The long form is the benches as they stood at 39fe15e.

.. list-table:: Cycle counts of the pre-charge stages, the settle and the windows
   :header-rows: 1

   * - Bench
     - Long form
     - Short form
     - Cycles, long / short
   * - ``steady``, ``power`` (pump, 20 us step)
     - 30 at a tenth, 40 settle, 2 x 40
     - 60 at a third, 5 settle, 2 x 20
     - 150 / 105
   * - ``conduction``, ``conduction_d3n`` (cell, 150 us step)
     - 80 at a tenth, 40 settle, 2 x 40
     - 15 at a tenth, 10 at a third, 10 settle, 2 x 20
     - 200 / 75
   * - ``power`` (cell)
     - 80 at a tenth, 40 settle, 2 x 40
     - 15 at a tenth, 10 at a third, 10 settle, 2 x 40
     - 200 / 115
   * - ``coldstart``
     - 200 cycles
     - ends once the storage passes 0.5 V
     - 200 / 26 to 200

Some rows set their own counts in their ``at``, which gives them runs of their own.

.. list-table:: Rows that keep longer counts
   :header-rows: 1

   * - Row
     - Counts
     - Reason
   * - ``clean_switching_1v5``, ``storage_charge_1v5`` and ``clean_switching_400mv`` (cell)
     - ``window = 40``
     - a count row needs long windows, since an event every 30 cycles can fall outside two
       windows of 20 (DR-25); the storage charge row shares the switching row's runs
   * - ``low_supply_reverse_charge`` (cell)
     - ``prerun_tenth = 80``, ``settle = 40``, ``window = 40``
     - a waiting comparator leaves D4N a passive diode whose ladder settles far more slowly; with
       the short form the windows' storage charge differed by 3.6 to 5.1% at tt and 0.6 V and at
       ss_cold and 0.6 to 0.8 V

The pump's benches take windows of 20 cycles, not 10. At ff_hot, 220 mV and 1.5 V storage, near the
ladder's ceiling, the storage charge of single cycles scatters by 0.25% (one standard deviation), and
two windows of 10 cycles from cycle 5 differed by 0.29% against the limit of 0.169%, two windows of
20 by 0.09%. The cell's power bench keeps windows of 40 cycles. At its 150 us step the turn-on at
1.5 V storage falls on the step grid, the storage charge of single cycles scatters by 2.1%, and two
windows of 20 cycles differed by 0.39% on average and 0.74% at worst against the limit of 0.383%.
These come from the same study runs, at ff_hot, 220 mV and 1.5 V on the pump and at tt, 220 mV and
1.5 V on the cell's ``conduction`` bench.

``signoff`` shares runs only between rows of the same bench, so ``power.active_uw`` cannot be taken
from the steady runs at the same points. The pump's power deck includes the same circuit as the
steady deck, so its run with the input on is the steady run at that point, and its zero-input half
follows it.

Comparison with the long form
-----------------------------

Each short form was compared once with the long form at every corner, point and sample of the rows,
on every figure that its post script prints. The long form is the sign-off of 39fe15e with the lock
of this change (``signoff run signoff/pump.toml`` and ``signoff run signoff/active_diode.toml``), the
short form the same runs at this change, and ``python -m rumpa.checks.short_forms compare`` wrote
``benches/short_forms/pump.csv`` and ``benches/short_forms/active_diode.csv``, one line for each
figure of each run.

.. list-table:: Long form less short form, least and greatest over every compared run
   :header-rows: 1

   * - Bench and figure
     - Least
     - Greatest
   * - pump ``steady.drop_mv``
     - -0.322 mV (ss_cold, 400 mV, 1.2 V)
     - 0.267 mV (ff_hot, 220 mV, 1.2 V)
   * - pump ``steady.reverse_pct``
     - -0.105 points (ss_cold, 400 mV, 1.65 V)
     - 0.140 points (tt, 220 mV, 1.2 V, sample 8)
   * - pump ``steady.efficiency_pct``
     - -0.026 points (ss_cold, 220 mV, 1.2 V)
     - 0.046 points (ff_hot, 220 mV, 1.5 V)
   * - pump ``steady.storage_nc_per_cycle``
     - -0.062 nC (ss_cold, 400 mV, 1.2 V)
     - 0.215 nC (ff_hot, 400 mV, 1.5 V)
   * - pump ``power.active_uw``
     - -0.0001 uW (ff_hot, 400 mV)
     - 0.0471 uW (ss_cold, 220 mV)
   * - pump ``power.quiescent_uw``
     - -0.0125 uW (ff_hot, 400 mV)
     - 0.0014 uW (tt, 400 mV)
   * - cell ``conduction.drop_mv``
     - -0.219 mV (tt, 400 mV, 1.2 V)
     - 1.532 mV (ss_cold, 0.6 V, the passive diode)
   * - cell ``conduction.reverse_pct``
     - -0.027 points (tt, 1.5 V, sample 2)
     - 0.0024 points (tt, 1.2 V, sample 13)
   * - cell ``conduction.storage_nc_per_cycle``
     - -0.059 nC (ff_hot, 0.6 V)
     - 0.229 nC (ss_cold, 0.6 V)
   * - cell ``conduction_d3n.drop_mv``
     - -0.043 mV (ss_cold)
     - 0.215 mV (tt)
   * - cell ``power.active_uw`` and ``quiescent_uw``
     - -0.0003 uW (ff_hot, 400 mV)
     - 0.00003 uW (tt, 400 mV)

The pump's active power differs most at ss_cold, 220 mV and 1.5 V because one cycle of the long
form's windows drew 3.95 uW from ``VDDC`` against 0.182 uW in every other cycle, and no cycle of the
short form's windows did. The irregular-cycle counts of the pump's steady bench are counts over two
windows, 80 cycles in the long form and 40 in the short, so they compare only as rates: 60 of 80
cycles and 40 of 40 at ss_cold, 400 mV and 1.2 V. No pump row reads them, and the cell's count rows
read the same in both forms at every run. The long form gave no value at two points where the short
form did: the power bench at ss_cold, 400 mV and 1.5 V and the steady bench at tt, 400 mV and 1.65
V, where ngspice stopped on a time step too small.

Margins
~~~~~~~

On a row with a maximum the short form may read lower than the long form, and on a row with a
minimum higher, so the comparison is one-sided. For every binding row of a bench with a short form,
``python -m rumpa.checks.short_forms goals`` takes the greatest difference on the passing side over
all compared runs of its figure, rounds it up to the fourth decimal, and writes a sign-off goal that
holds the row's worst figure, moved by that margin, within the row's limit. ``make margins`` writes
``build/margins/NAME.margins.toml``, each configuration includes its committed copy, and the sign-off
``rebuilt`` check holds the copy to the one just built. After a new comparison, copy the built files
over ``signoff/*.margins.toml``.

Run time
--------

Time table
~~~~~~~~~~

Every bench run records its analysis time with ``rusage time`` at the end of its deck, and
``python -m rumpa.measure.times build/signoff/active_diode build/signoff/pump`` adds them up by
bench and fault. ngspice reports elapsed time there, which equals the run's processor time only while
the run has a core to itself. The figures below come from ``make test`` at bf59c35 held to six cores
(``taskset -c 2-7``), with each run on a core of its own and lighter work on the other two. Recount
the table whenever a bench, row or fault is added.

.. list-table:: Sign-off runs, processor seconds on one core
   :header-rows: 1

   * - Block
     - Bench and points
     - Runs
     - Cycles a run
     - Seconds
     - Longest run
   * - cell
     - ``conduction``, every row and sample of the cell (220 and 400 mV at 1.2 V, 40 samples at 1.2 and at 1.5 V, windows of 40 at 400 mV, VDDC 0.6 to 0.8 V)
     - 98
     - 75 to 210
     - 595
     - 13
   * - cell
     - ``conduction_d3n``, ``ceiling``, ``power``
     - 12
     - 75, 90, 2 x 115
     - 76
     - 10
   * - cell
     - ``offset``, 40 samples
     - 40
     - one 100 ms ramp
     - 168
     - 5
   * - cell
     - faults ``pass_shrunk``, ``comparator_swapped`` and its two companions
     - 15
     - as their rows
     - 60
     - 6
   * - pump
     - ``steady``, 220 and 400 mV at 1.2 V, every corner, and ``forward_drop_tt``
     - 7
     - 85, 180
     - 521
     - 171
   * - pump
     - ``steady``, 10 mismatch samples at tt, 220 mV, 1.2 V
     - 10
     - 85
     - 527
     - 69
   * - pump
     - ``steady``, 220, 350 and 400 mV at 1.5 V, every corner
     - 9
     - 85
     - 624
     - 184
   * - pump
     - ``steady``, 400 mV at 1.65 V, every corner
     - 3
     - 85
     - 203
     - 106
   * - pump
     - ``steady``, VDDC 0.6 to 0.8 V where the comparators decide, long pre-charge
     - 4
     - 200
     - 623
     - 214
   * - pump
     - ``phases``, VDDC 0.6 to 0.8 V where the comparators wait
     - 5
     - 105
     - 253
     - 68
   * - pump
     - ``power``, 220 and 400 mV at 1.5 V, every corner
     - 6
     - 2 x 85
     - 529
     - 196
   * - pump
     - ``coldstart``, 220 and 350 mV, every corner
     - 6
     - 26 to 200
     - 362
     - 85
   * - pump
     - ``wake``, 220 and 350 mV, every corner
     - 6
     - 15 to 200
     - 1026
     - 256
   * - pump
     - faults ``slave_shrunk`` and ``comparator_swapped``
     - 2
     - as their rows
     - 108
     - 71
   * - all
     -
     - 223
     -
     - 5677
     - 256

The same run took 6332 processor seconds in all as ``time`` counts them, the virtual environment,
tables, unit tests, prediction, layout and antenna checks, DRC, LVS, extraction and the post scripts
included, and 1475 s on the six cores. The wake bench, at the tighter tolerance that its device
voltage needs (``doc/cold_start.rst``, Wake bench), is the largest new cost. The pump's prediction
check adds two runs of about 60 s, and again under the ``stage_sign`` fault. At 32b8657 the two
sign-off runs took 17.2 and 41.6 processor minutes, and at 39fe15e with today's lock 19.4 and 155.

The pump has no layout yet. On its extracted netlist each run will cost what its schematic run costs
times the ratio that the cell shows, 1.6 times on the project's RC netlist of the nets in series with
the pass devices and about 4.8 times on ``signoff``'s own RC extraction (``conduction`` at tt, 43 s
against 206 s for the same six runs). The pump's 2496 s on the schematic would so become about
4000 s, some 67 processor minutes, on a netlist reduced the same way, and some 200 on ``signoff``'s
own. The estimate leaves out what the wiring capacitance adds over the schematic, which the cell has
no schematic-only run to show. The pump layout should therefore start from the same reduction, the wiring resistance of the
eight pass devices' terminals and the capacitance of all nets.

The test extraction of one slave by that method, ``python -m rumpa.layout.extract
build/gds/slave_d2n.gds --cell slave_d2n --ports "A K G VSS" --nets "A K"``, shows that it cannot
serve the pump as it stands. A start-up device's source and drain are its pass device's ``A`` and
``K``, so a reduction by net keeps the wiring of every start-up finger.

.. list-table:: Reduced RC netlists, resistance of ``A`` and ``K``
   :header-rows: 1

   * - Cell
     - Resistors
     - Capacitors
     - Devices
     - Nodes
   * - ``active_diode``
     - 401
     - 424
     - 53
     - 288
   * - ``slave_d2n``
     - 3257
     - 2344
     - 198
     - 2439
   * - ``slave_d2p``
     - 7175
     - 4416
     - 141
     - 4823
   * - ``slave_d4p``
     - 7236
     - 4453
     - 140
     - 4861

A half-wave rectifier deck at tt, the 220 mV 100 Hz source through 250 ohm into ``A``, 10 uF and
10 kohm on ``K``, 100 ms at a 20 us step, took about 5200 time points on each netlist. On the RC
netlist of ``slave_d2n``, its gate pulsed to 0.9 V over the positive half-waves, ngspice spent 45.3 s
of analysis, against 0.12 s on its schematic and 4.2 s on its 198 fingers as separate devices with
ideal wiring. ``slave_d2p`` with its gate on its cathode, the start-up device alone conducting, took
36.3 s against 0.13 s. A slave's netlist so costs 7 to 9 ms at each time point. If the cost adds up
over the six slaves, they alone would add about 50 ms to each time point of a pump run, some 30 s to a
cycle of 600 points (``doc/pump.rst``, Phase-end chatter), and more where the larger pass devices of
D1N, D1P and D3P add fingers. The pump's reduction therefore has to keep the start-up devices'
wiring out of the resistance extraction.

CI on two cores
~~~~~~~~~~~~~~~

``.ci/run`` ran on a clean clone with an empty ``HOME``, held to two cores with ``taskset -c 0,1``
and a bare ``PATH``: ``env -i HOME=EMPTY PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk
PDK=sky130A taskset -c 0,1 bash .ci/run``, timed with ``/usr/bin/time``.

.. list-table:: CI on two cores
   :header-rows: 1

   * - Commit
     - Cell extraction
     - Wall time
     - Processor time
     - Exit
   * - 39fe15e, before the short forms (the run reported in the issue of bench cost)
     - capacitance only
     - 7541 s
     -
     - 0
   * - 32b8657, short forms
     - capacitance only
     - 1802 s
     - 3332 s user, 52 s system
     - 0
   * - 70c2c0f, the cell on its own RC netlist
     - project's RC netlist
     - 2334 s, with a pump sign-off sharing the machine's other cores
     - 3820 s user, 59 s system
     - 0
   * - 8093f7f, the sizer's band over a storage range
     - project's RC netlist
     - 2115 s, with other runs sharing the machine's other cores
     - 3911 s user, 60 s system
     - 0

At 32b8657 the pump's rows took 1260 s of the run and the cell's rows and faults 374 s, as
``signoff`` prints them; the rest, the virtual environment, the tables, 437 unit tests and the
prediction, layout and antenna checks, took about 170 s.
