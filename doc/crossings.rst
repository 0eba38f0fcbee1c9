Crossings study
===============

Design
------

The locked corners of both blocks are tt, ss_cold and ff_hot (``signoff/*.limits.toml``). The
specification's ranges allow more crossings than these three. The storage runs from 1.2 V to the
clamp's knee, the temperature from -40 to 85 C and the input from 220 to 400 mV peak, and the source
is 250 ohm nominal. The study runs each block's shortest steady-state bench once at each crossing
that the locked corners leave out, outside the sign-off and outside CI. It covers the process
corners sf and fs, the temperatures crossed with the process, the passives set against the
transistors, the storage and supply extremes, the source resistance and the input between the two
input rows.

The active diode runs the ``conduction`` bench on the project's RC netlist of the cell
(``build/extracted/active_diode.spice``, ``doc/active_diode.rst``, RC extraction). Each case gives
one run, whose drop and reverse share of D4N are read at 220 mV and 1.2 V storage unless the case
sets another point. The pump has no layout, so it runs the ``steady`` bench on its schematic. Each
case gives two runs at the case's storage, one at 220 mV for the drop and the reverse share and one
at 400 mV for the reverse share. The figures are the worst over the eight positions, and the tables
name the position that gave them.

The limits are those of the locked rows, a drop of at most 40 mV and a reverse share of at most 5%.
The drop rows are set at 220 mV alone, so the drop at another input is printed for reference and
judged against no limit.

Cases
~~~~~

The extra corners stand in ``signoff/crossings_active_diode.toml`` and
``signoff/crossings_pump.toml``. Each includes the block's own configuration and adds six corners,
so that the benches, cells and netlists are the sign-off's. ``make signoff`` and ``.ci/run`` do not
read them. Where a case keeps a locked corner, the study names that corner.

.. list-table:: Cases of the study
   :header-rows: 1

   * - Case
     - Corner
     - Process, temperature, passives
     - Storage and ``VDDC`` (V)
     - Input (mV), source (ohm)
   * - sf at 27 C
     - ``sf``
     - sf, 27 C, nominal
     - 1.2
     - 220 and 400, 250
   * - fs at 27 C
     - ``fs``
     - fs, 27 C, nominal
     - 1.2
     - 220 and 400, 250
   * - slow and cold at the top of the storage range
     - ``ss_cold``
     - ss, -40 C, high
     - 1.65
     - 220 and 400, 250
   * - fast and hot at the bottom of the storage range
     - ``ff_hot``
     - ff, 85 C, low
     - 1.2
     - 220 and 400, 250
   * - fast and hot at the wake supplies
     - ``ff_hot``
     - ff, 85 C, low
     - 0.6 and 0.8
     - 220 and 400, 250
   * - ss at 85 C
     - ``ss_hot``
     - ss, 85 C, high
     - 1.2
     - 220 and 400, 250
   * - ff at -40 C
     - ``ff_cold``
     - ff, -40 C, low
     - 1.2
     - 220 and 400, 250
   * - slow transistors with low passives
     - ``ss_cold_rc_low``
     - ss, -40 C, low
     - 1.2
     - 220 and 400, 250
   * - fast transistors with high passives
     - ``ff_hot_rc_high``
     - ff, 85 C, high
     - 1.2
     - 220 and 400, 250
   * - source of 200 ohm
     - ``tt``
     - tt, 27 C, nominal
     - 1.2
     - 220 and 400, 200
   * - source of 300 ohm
     - ``tt``
     - tt, 27 C, nominal
     - 1.2
     - 220 and 400, 300
   * - input between the two input rows
     - ``tt``
     - tt, 27 C, nominal
     - 1.2
     - 300, 250

The top of the storage range is 1.65 V, the highest storage that the locked rows use, since the
clamp's knee lies between 1.635 and 1.667 V over the corners (``doc/pump.rst``, Storage clamp). The
wake supplies are the 0.6 and 0.8 V of the low-supply rows, where at ff_hot the comparators decide
(``doc/active_diode.rst``, Wait flag). The source and the 300 mV cases run at tt. The cell takes
one point a case, 220 mV in every case but the last, which is the point of its drop row.

Counts
~~~~~~

Every run takes the short form of its bench (``doc/benches.rst``, Short forms) except where a locked
row at the same storage keeps longer counts.

.. list-table:: Counts of the study's runs
   :header-rows: 1

   * - Block and point
     - Counts
     - Row that sets them
   * - cell, 1.2 V
     - 15 at a tenth, 10 at a third, 10 settle, 2 x 20
     - ``forward_drop``, ``reverse_charge``
   * - cell, 1.65 V
     - 15 at a tenth, 10 at a third, 10 settle, 2 x 40
     - ``clean_switching_1v5``, since at high storage the turn-on falls on the step grid
   * - cell, 0.6 and 0.8 V
     - 80 at a tenth, 10 at a third, 40 settle, 2 x 40
     - ``low_supply_reverse_charge``
   * - pump, 1.2 and 1.65 V
     - 60 at a third, 5 settle, 2 x 20
     - ``forward_drop``, ``reverse_charge``, ``reverse_charge_1v65``
   * - pump, 0.6 and 0.8 V
     - 80 at a tenth, 60 at a third, 40 settle, 2 x 40
     - ``wake_reverse_charge``

Commands
--------

Each run is one ``signoff sim`` of one corner and one point, with its output in a folder of its own
under ``build/crossings/``. The study ran from the project's root on 7d0305e with the two
configurations of this change, after ``make layouts extract``, with ``PDK_ROOT=/opt/pdk`` and
``PDK=sky130A``. At most five runs went at a time, held to five cores by ``taskset``, with one
ngspice thread each. The run of the cell at sf and 220 mV was

.. code-block:: sh

   taskset -c 2-6 signoff sim signoff/crossings_active_diode.toml conduction -j 1 --corner sf \
     --samples 0 --at vpeak=0.22 --at vdd=1.2 --at prerun_tenth=15 --at prerun_third=10 \
     --at settle=10 --at window=20 --out build/crossings/cell_sf

and the run of the pump at sf and 400 mV was

.. code-block:: sh

   taskset -c 2-6 signoff sim signoff/crossings_pump.toml steady -j 1 --corner sf --samples 0 \
     --schematic --at vpeak=0.4 --at vdd=1.2 --at prerun_tenth=0 --at prerun_third=60 \
     --at settle=5 --at window=20 --out build/crossings/pump_sf_400

The other runs change ``--corner``, ``vpeak``, ``vdd``, the counts of the table above and the
folder, and the source cases add ``--at source=200`` or ``--at source=300``. The source parameter
of ``benches/ladder.inc`` sets both the harvester's resistance and the pump's matched load. Every
count is given in each command. Without them ``signoff sim`` keeps the counts of each row that reads
the bench, and runs once for every distinct set. The bench prints the figures of every position, and
the printed ``drop_mv`` and ``reverse_pct`` are the worst of them. ``signoff sim`` also judges every
row of the configuration at the given point, and the rows whose own point differs are no verdict of
the study.

Results
-------

Every case of the cell gave a value, and every one at 1.2 and 1.65 V storage met both limits. Of
the pump's 25 runs, 23 gave a value. The two runs of slow and cold at 1.65 V stopped in ngspice and
gave none, which is a failure of the case. At 1.2 V storage the pump met both limits in every other
case. At the wake supplies both blocks exceed the drop limit, and the pump exceeds the reverse limit
at both inputs. The clamp, swept alone at the same corners, puts its knee under 1.5 V at ss_hot and
fs and over 1.69 V at sf and ff_cold (Clamp at the crossings).

.. list-table:: Figures of every case against the limits, ``build/crossings/RUN``
   :header-rows: 1

   * - Case
     - Block and point
     - Drop (mV), at most 40
     - Reverse share (%), at most 5
     - Verdict
     - Run
   * - sf at 27 C
     - cell, 220 mV, 1.2 V
     - 19.37
     - 0.191
     - met
     - ``cell_sf``
   * -
     - pump, 220 mV, 1.2 V
     - 29.99 (D4P)
     - 0.451 (D1P)
     - met
     - ``pump_sf_220``
   * -
     - pump, 400 mV, 1.2 V
     - 99.45 (D4P), reference
     - 2.34 (D1P)
     - met
     - ``pump_sf_400``
   * - fs at 27 C
     - cell, 220 mV, 1.2 V
     - 20.88
     - 0.306
     - met
     - ``cell_fs``
   * -
     - pump, 220 mV, 1.2 V
     - 29.50 (D3N)
     - 0.728 (D3P)
     - met
     - ``pump_fs_220``
   * -
     - pump, 400 mV, 1.2 V
     - 104.51 (D3N), reference
     - 2.55 (D2P)
     - met
     - ``pump_fs_400``
   * - ss_cold at 1.65 V
     - cell, 220 mV, 1.65 V
     - 5.17
     - 4.48
     - met
     - ``cell_sscold_1v65``
   * -
     - pump, 220 mV, 1.65 V
     - no value
     - no value
     - failed, time step too small
     - ``pump_sscold_1v65_220``
   * -
     - pump, 400 mV, 1.65 V
     - no value
     - no value
     - failed, time step too small
     - ``pump_sscold_1v65_400``
   * - ff_hot at 1.2 V
     - cell, 220 mV, 1.2 V
     - 21.81
     - 0.454
     - met
     - ``cell_ffhot_1v2``
   * -
     - pump, 220 mV, 1.2 V
     - 28.25 (D3N)
     - 1.75 (D3P)
     - met
     - ``pump_ffhot_1v2_220``
   * -
     - pump, 400 mV, 1.2 V
     - 99.35 (D3N), reference
     - 4.10 (D1P)
     - met
     - ``pump_ffhot_1v2_400``
   * - ff_hot at 0.6 V
     - cell, 220 mV, 0.6 V
     - 106.34
     - 0.0275
     - drop missed
     - ``cell_ffhot_0v6``
   * -
     - pump, 220 mV, 0.6 V
     - 166.07 (D3N)
     - 33.69 (D2P)
     - both missed
     - ``pump_ffhot_0v6_220``
   * -
     - pump, 400 mV, 0.6 V
     - 300.48 (D3N), reference
     - 20.12 (D2P)
     - reverse missed
     - ``pump_ffhot_0v6_400``
   * - ff_hot at 0.8 V
     - cell, 220 mV, 0.8 V
     - 56.75
     - 0.0790
     - drop missed
     - ``cell_ffhot_0v8``
   * -
     - pump, 220 mV, 0.8 V
     - 91.38 (D3N)
     - 10.12 (D2P)
     - both missed
     - ``pump_ffhot_0v8_220``
   * -
     - pump, 400 mV, 0.8 V
     - 210.37 (D3N), reference
     - 10.79 (D2P)
     - reverse missed
     - ``pump_ffhot_0v8_400``
   * - ss at 85 C
     - cell, 220 mV, 1.2 V
     - 24.03
     - 0.261
     - met
     - ``cell_sshot``
   * -
     - pump, 220 mV, 1.2 V
     - 32.08 (D3N)
     - 0.942 (D1P)
     - met
     - ``pump_sshot_220``
   * -
     - pump, 400 mV, 1.2 V
     - 113.66 (D3N), reference
     - 4.37 (D1P)
     - met
     - ``pump_sshot_400``
   * - ff at -40 C
     - cell, 220 mV, 1.2 V
     - 16.32
     - 0.210
     - met
     - ``cell_ffcold``
   * -
     - pump, 220 mV, 1.2 V
     - 22.45 (D4P)
     - 0.0042 (D3N)
     - met
     - ``pump_ffcold_220``
   * -
     - pump, 400 mV, 1.2 V
     - 81.70 (D3N), reference
     - 1.08 (D1P)
     - met
     - ``pump_ffcold_400``
   * - ss, -40 C, passives low
     - cell, 220 mV, 1.2 V
     - 17.80
     - 0.101
     - met
     - ``cell_ssrclow``
   * -
     - pump, 220 mV, 1.2 V
     - 29.13 (D2P)
     - 0.0062 (D3N)
     - met
     - ``pump_ssrclow_220``
   * -
     - pump, 400 mV, 1.2 V
     - 110.64 (D1N), reference
     - 0.913 (D1P)
     - met
     - ``pump_ssrclow_400``
   * - ff, 85 C, passives high
     - cell, 220 mV, 1.2 V
     - 22.01
     - 0.357
     - met
     - ``cell_ffrchigh``
   * -
     - pump, 220 mV, 1.2 V
     - 28.24 (D3N)
     - 1.82 (D3P)
     - met
     - ``pump_ffrchigh_220``
   * -
     - pump, 400 mV, 1.2 V
     - 99.35 (D3N), reference
     - 4.20 (D1P)
     - met
     - ``pump_ffrchigh_400``
   * - source of 200 ohm
     - cell, 220 mV, 1.2 V
     - 23.23
     - 0.213
     - met
     - ``cell_src200``
   * -
     - pump, 220 mV, 1.2 V
     - 31.55 (D3N)
     - 0.287 (D1P)
     - met
     - ``pump_src200_220``
   * -
     - pump, 400 mV, 1.2 V
     - 113.24 (D3N), reference
     - 2.94 (D1P)
     - met
     - ``pump_src200_400``
   * - source of 300 ohm
     - cell, 220 mV, 1.2 V
     - 17.96
     - 0.283
     - met
     - ``cell_src300``
   * -
     - pump, 220 mV, 1.2 V
     - 24.58 (D3N)
     - 0.0781 (D1P)
     - met
     - ``pump_src300_220``
   * -
     - pump, 400 mV, 1.2 V
     - 87.68 (D3N), reference
     - 2.20 (D1P)
     - met
     - ``pump_src300_400``
   * - 300 mV
     - cell, 300 mV, 1.2 V
     - 41.50, reference
     - 0.0798
     - met
     - ``cell_300mv``
   * -
     - pump, 300 mV, 1.2 V
     - 59.06 (D3N), reference
     - 1.33 (D1P)
     - met
     - ``pump_300mv``

At 1.2 V storage the largest reverse share of the pump is D1P's at 400 mV, 4.37% at ss_hot and 4.20%
at ff_hot_rc_high against 4.10% at the locked ff_hot. The largest drop at 220 mV is D3N's 32.08 mV at
ss_hot, and a source of 200 ohm gives 31.55 mV at tt. The cell's largest drop at 220 mV and 1.2 V is
24.03 mV at ss_hot. The passives set against the transistors move neither block by much. At
ff_hot_rc_high the pump's figures lie within 0.11 points and 0.01 mV of ff_hot's, and the cell's drop
is 0.2 mV higher.

At ss_cold and 1.65 V the cell's reverse share, 4.48%, is the closest of the cell's cases to its
limit, and the switch did not turn on exactly once in 31 of the 80 cycles, with 6.92 nC of storage
charge a cycle against about 82 nC at 1.2 V. That point lies near the ladder's ceiling at 220 mV,
where the switch may idle in a cycle (``ceiling_reverse_conduction``), and no row counts those
cycles at 1.65 V.

Cases that fail
---------------

Apart from the known miss of ``wake_reverse_charge``, none of the failures below stands as a row or
an item of ``signoff/pending`` at this change.

Slow and cold at 1.65 V
~~~~~~~~~~~~~~~~~~~~~~~

Both pump runs at ss_cold and 1.65 V gave no value. At 400 mV ngspice stopped on a time step too
small at node ``in0``, the harvester's side of the source resistor, 29.0 ms into the pre-charge at a
third of the capacitance and again 87.6 ms into the full ladder. At 220 mV it stopped 7.2 ms into
the pre-charge and 442 ms into the full ladder, 8 ms short of its end, after 643 s of analysis. The
full ladder of that run had taken 119 537 time points, some 2700 a cycle, where four other runs of
the study took 23 596 to 30 528 for all 45 cycles. The cause is not found.

The same point was run once more on the sign-off's own configuration at each locked corner, with the
command of ``pump_sscold_1v65_400`` on ``signoff/pump.toml`` and its corner changed.

.. list-table:: Pump at 400 mV and 1.65 V on ``signoff/pump.toml``
   :header-rows: 1

   * - Corner
     - Reverse share (%)
     - Run
   * - tt
     - 6.71 (D1P)
     - ``pump_tt_1v65_400_locked``
   * - ss_cold
     - no value, stopped at the same two times
     - ``pump_sscold_1v65_400_locked``
   * - ff_hot
     - 6.81 (D1P)
     - ``pump_ff_hot_1v65_400_locked``

That point is the ss_cold point of the locked row ``reverse_charge_1v65``. At 7d0305e the pump held the
clamp on ``VDDC``, whose knee at ss_cold, 1.667 V, lies just above the 1.65 V that the bench holds,
and before the clamp the same point gave 6.33% (``doc/pump.rst``). The clamp has since left the pump
(``doc/pump.rst``, Storage clamp), and the point was not run again in this study. At tt and ff_hot
the row's known miss stands, 6.71% and 6.81% against 5%.

Fast and hot at the wake supplies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot with ``VDDC`` and the storage at 0.6 and 0.8 V the comparators decide, and both blocks
drive their pass gates to ``VDDC``. The cell's drop is 106.34 and 56.75 mV, and the pump's worst
drop, D3N's, 166.07 and 91.38 mV at 220 mV. The locked drop rows are set at 1.2 V storage alone, so
no row reads these drops. The pump's reverse share at 220 mV, D2P's 33.69% and 10.12%, is the known
miss of ``wake_reverse_charge``, which ``signoff/pending`` gives as 33.7% and 10.2%. At 400 mV D2P
conducts backwards by 20.12% and 10.79%, a point that no row reads, since the wake rows are set at
220 mV. The cell's reverse share stays under 0.08% at both supplies.

Clamp at the crossings
~~~~~~~~~~~~~~~~~~~~~~

The steady bench holds ``VDDC`` apart from the storage, so the clamp's current flows from the
``VDDC`` source and moves neither the drop nor the reverse share. It does move the printed
efficiency, which pays the control from the storage. At ss_hot that efficiency was -1172% at
220 mV and -310% at 400 mV, since ``VDDC`` delivered about 292 uW at 1.2 V in both runs, against
0.11 to 0.37 uW at sf, ff_hot and ss_cold_rc_low at 220 mV. The clamp was therefore swept alone at
every corner of the study. Each deck takes the model lines of a steady run at that corner,
``run.sp`` up to its ``.temp`` line, adds ``cells/clamp.spice`` between a source and ``VSS``, and
sweeps the source from 0.6 to 2.0 V in 2 mV steps (``dc``, ``wrdata`` of the source's current).
The knee is the sizer's 3 uA point (``doc/pump.rst``, Storage clamp), taken where the current
first reaches 3 uA above 0.95 V, so that the hump at low supplies described below is left out.

.. list-table:: Clamp knee and current by DC sweep of ``cells/clamp.spice``
   :header-rows: 1

   * - Corner
     - Knee, 3 uA (V)
     - Current at 1.2 V (uA)
     - Current at 1.5 V (uA)
   * - tt
     - 1.636
     - 0.031
     - 0.050
   * - ss_cold
     - 1.668
     - 0.026
     - 0.034
   * - ff_hot
     - 1.656
     - 0.041
     - 0.085
   * - sf
     - 1.706
     - 0.033
     - 0.066
   * - fs
     - 1.498
     - 0.030
     - 499
   * - ss_hot
     - 1.090
     - 243
     - 484
   * - ff_cold
     - 1.884
     - 0.036
     - 0.051
   * - ss_cold_rc_low
     - 1.668
     - 0.035
     - 0.046
   * - ff_hot_rc_high
     - 1.656
     - 0.032
     - 0.073

At the three locked corners the sweep gives the sizer's knees within 2 mV. At four crossings the
knee leaves the range between the 1.5 V storage of the locked rows and the sizer's bound of
1.69 V. In the application, where ``VDDC`` is the storage, the clamp would hold the storage
at about 1.09 V at ss_hot, under the 1.2 V of every locked row, and at about 1.50 V at fs. At sf the
knee is 1.706 V, and at ff_cold 1.884 V, over the 1.8 V device limit of ``storage_clamp``. The same
sweeps show a hump of current at low supplies, over 3 uA between 0.6 and 0.87 V at tt, sf, ss_hot,
ff_hot and ff_cold, at most 74 uA at 0.868 V at sf and 12.9 uA at 0.698 V at ff_hot. No bench of
the study runs the clamp with ``VDDC`` on the storage, so these are the clamp's own figures, not the
pump's.

Run time
--------

The cell's 13 runs took 75 s of analysis in all, 4 to 14 s each. The pump's 25 runs took 3147 s. A
run at 1.2 V took 50 to 61 s at tt, fs, ss_hot, ff_hot and ff_hot_rc_high, 88 and 95 s at sf, and
144 to 268 s at ff_cold and ss_cold_rc_low. The wake supplies with their long counts took 139 to
257 s. The failed runs at ss_cold and 1.65 V took 643 s at 220 mV and 56 s at 400 mV. The times
are ngspice's ``rusage`` in each run's ``run.log``. ngspice reports elapsed time there, and other
work shared the machine's other cores (``doc/benches.rst``, Time table).
