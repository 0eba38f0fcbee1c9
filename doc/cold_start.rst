Cold start
==========

Design
------

The pump starts from discharged capacitors with ``VDDC`` joined to ``VSTORE``, so its drivers have
no supply until the ladder has charged the storage. Each of the six slaves has a start-up device
beside its pass device, of the same type and in the same well. Its gate and body sit on the slave's
anode for an NMOS slave and on its cathode for a PMOS slave, so it conducts as a dynamic-threshold
diode at any supply, and in reverse it idles with its gate at its source like the pass device of
D4P. The start-up devices need no release, and the active-diode cell keeps its six ports.

.. list-table:: Start-up devices, sized by ``python -m rumpa.sizing`` (``doc/sizing.rst``, Start-up devices)
   :header-rows: 1

   * - Position
     - Device
     - W / L (um)
     - Gate and body on
   * - D2N, D1N, D1P
     - nfet_01v8_lvt
     - 968.06 / 0.35
     - anode
   * - D2P, D3P, D4P
     - pfet_01v8_lvt
     - 682.945 / 4
     - cathode

The active diodes D4N and D3N have no start-up device, since the slaves' start-up devices alone meet
the row at tt (Results). A start-up device inside ``switch_n`` would change the signed-off cell's
layout, and the layout rule script allows each deep n-well one pass device. The cells' pass gates
rest at ``VSS`` while the drivers are unpowered, which for D4N is its anode.

A PMOS position takes a PMOS start-up device. An NMOS one there would need an isolated p-well on the
anode inside the PMOS slave's deep n-well on the cathode, a junction that the switch's own forward
voltage biases forward, with the substrate below it.

Cold-start bench
----------------

``benches/coldstart.sp`` drives the pump from the 250 ohm source with all eight capacitors at
10 uF and discharged, and ``VDDC`` on the storage node. The run ends once the storage passes the
row's level of 0.5 V, the parameter ``start_level``, through ngspice's ``stop when`` in the control
block, and otherwise runs the whole window. No ``.meas`` runs after a stop, so the control block
prints the window as ``bench_cycles`` and ``bench_period``, the level as ``bench_level`` and the
capacitance scale, 100 uF over ``cstart``, as ``bench_scale``.

``rumpa.measure coldstart`` reads these lines and prints ``vstore_v``, the storage voltage at the
run's last point, which is the stop point or the end of the window. A stopped run ends at the first
time point past the level, so ``vstore_v`` lies just above it. Where the storage reached the level,
the script also prints ``start_s``, the time of the first crossing interpolated between time points
and multiplied by the capacitance scale, which is the start time in the application's 100 uF window.
No deck line computes ``start_s``, since a failed measure that other lines use would void the run.
The script fails on a missing or garbled raw file, a missing or unparsed log line, and a run that
ended before the end of the window with the storage short of the level.

The script also prints the greatest forward bias of every well junction over the run as simulated,
from the node voltages, since the extracted netlist holds no well diodes. A run stopped at the level
does not see the wells after the stop.

.. list-table:: Well junctions of the ``well_forward_bias`` row
   :header-rows: 1

   * - Junction
     - Positions
     - Forward bias
   * - p-well on its deep n-well
     - D4N, D3N, D2N, D1N, D1P
     - anode less the max selector's output
   * - deep n-well on the substrate
     - D4N, D3N, D2N, D1N, D1P
     - ``VSS`` less the max selector's output
   * - n-well and deep n-well on the substrate
     - D2P, D3P, D4P
     - ``VSS`` less the cathode

A junction's forward current is its saturation current times exp(V / (kT/q)) less one, which at the
row's 100 mV and 85 C is about 24 times its saturation current, the order of the reverse leakage that
every well carries anyway. In the 350 mV case of DR-5 it is about 82 000 times.

Window
------

The charge that the ladder needs to reach a given storage level scales with its capacitance, so the
application's window of 2000 cycles at 100 uF becomes 200 cycles at 10 uF. The mapping was checked
with ``signoff sim`` of the cold-start bench at 350 mV on the schematic of the final design, once
with ``cstart=10u`` and once with ``cstart=100u`` (2000 cycles).

.. list-table:: Storage at the end of the window, 350 mV, schematic
   :header-rows: 1

   * - Corner
     - 10 uF, 200 cycles
     - 100 uF, 2000 cycles
     - Difference
   * - tt
     - 0.51887 V
     - 0.51932 V
     - 0.09%
   * - ss_cold
     - 0.078635 V
     - 0.078749 V
     - 0.14%

At 1 uF and 20 cycles the passive pump read 25% under its 100 uF figure at tt (0.143 V against
0.190 V), and 10 uF read 3.7% under it (0.183 V), so the bench uses 10 uF.

Results
-------

``signoff sim signoff/pump.toml coldstart --schematic --samples 0 --corner CORNER --at vpeak=0.35``
measured the 350 mV rows on the schematic at each corner, and the same command with ``--at
vpeak=0.22`` the 220 mV rows, each with one ngspice thread and timed with ``/usr/bin/time``. At tt
and ff_hot the 350 mV run stops at the level, and the other runs take the whole window. The worst
NMOS junction comes from the earlier ``signoff run signoff/pump.toml``, in which every run took the
whole window. The stopped run at tt and 350 mV reads 98.4 mV there.

.. list-table:: Cold-start figures, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ``cold_start``, 350 mV
     - 0.500 V
     - 0.0786 V
     - 0.500 V
     - 0.5 V or more
   * - start time ``start_s``, 350 mV
     - 17.7 s
     - not reached
     - 2.62 s
     - none
   * - ``cold_start_220mv`` (stretch), 220 mV
     - 0.0698 V
     - 0.00057 V
     - 0.409 V
     - 0.5 V or more
   * - ``well_forward_bias``, D3P deep n-well on the substrate, 350 mV / 220 mV
     - 326 / 219 mV
     - 347 / 220 mV
     - 292 / 216 mV
     - 100 mV or less
   * - worst NMOS junction, the D3N p-well, 350 mV / 220 mV, whole window
     - 98.6 / 83.7 mV
     - 94.9 / 74.5 mV
     - 44.7 / 38.7 mV
     - 100 mV or less
   * - cycles simulated, 350 mV / 220 mV
     - 177.3 / 200
     - 200 / 200
     - 26.2 / 200
     - none
   * - processor time, 350 mV / 220 mV
     - 58 / 56 s
     - 64 / 54 s
     - 10 / 57 s
     - none

A run that stops at the level does not show the storage beyond it. Run to the end of the window at
ff_hot and 350 mV, the pump woke and reached 2.63 V (Study, last row), above the 1.8 V device limit,
since the pump holds no clamp (``doc/pump.rst``, Storage clamp).

Well bias
~~~~~~~~~

D3P's n-well and deep n-well are its cathode ``IN2P``, which swings by the input peak around ``VSS``
while the ladder is discharged, so the ``well_forward_bias`` row fails there. The NMOS wells stay
within 100 mV because the max selectors follow the higher terminal. Their regular-Vt PMOS devices
are in weak inversion at these swings, and each deep n-well drifts 33 to 92 mV below ``VSS``.

Study
-----

Each configuration ran on the cold-start bench at 350 mV and 220 mV with ``signoff sim`` on a copy
of the pump schematic edited for the configuration. The runs of the first four rows used 1 uF and
20 cycles, before the window mapping above chose 10 uF. The last row is the design's own
configuration, from the earlier ``signoff run signoff/pump.toml`` in which every run took the whole
window.

.. list-table:: Storage at the end of the window (V), 350 mV / 220 mV, schematic
   :header-rows: 1

   * - Configuration
     - tt
     - ss_cold
     - ff_hot
   * - passive, gates left to the unpowered drivers
     - 0.143 / 0.0267
     - 0.0091 / 0.00008
     - 0.416 / 0.160
   * - each pass gate wired to its anode (NMOS) or cathode (PMOS), no driver
     - 0.224 / 0.0235
     - 0.0171 / 0.00009
     - 0.626 / 0.181
   * - pull devices on each pass gate, a PMOS with its gate at ``VSS`` and an NMOS with its gate at
       ``VSS``, 1 / 0.35 um nfet_01v8_lvt and pfet_01v8_lvt, not released
     - 0.135 / 0.0206
     - 0.0124 / 0.00012
     - 0.513 / 0.141
   * - start-up devices of 100 / 0.35 um beside all eight pass devices, PMOS at the PMOS positions
     - 0.585 / 0.137
     - 0.0656 / 0.00104
     - not run
   * - sized start-up devices beside the six slaves, 10 uF
     - 0.519 / 0.0698
     - 0.0786 / 0.00057
     - 2.63 / 0.409

Pull devices did no better than the passive pump at tt and little better at ss_cold. The pass devices
are sized for the drop at full drive, D4N at 4.56 um and D2N at 8.41 um, so even wired as
dynamic-threshold diodes they carry too little at a few hundred millivolts, and a pull device that
works from the input swing alone moves a pass gate only in subthreshold. The start-up devices add
the conduction that the window needs.

Attempts at ss_cold
-------------------

The row asks for 0.5 V from 350 mV in the window at every corner. At ss_cold it is out of reach.
Each attempt has a record of its own under ``doc/cold_start_attempts/``, with the change, the
capacitance, the command and the figure. The project row ``cold_start_met_corners`` holds the same
figure at tt and ff_hot, so that those corners keep gating once the locked row names the records.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Storage at the end of the window
   * - 1
     - pull devices on each pass gate (Study, third row)
     - 0.0124 V at 1 uF
   * - 2
     - start-up devices of 100 / 0.35 um beside all eight pass devices
     - 0.0656 V at 1 uF
   * - 3
     - start-up devices sized to 450 kohm at tt and 0.2 V, within the leakage bound
     - 0.0786 V at 10 uF, 0.0787 V at 100 uF

The behavioural probe that rated the cold-start risk before design work, with phase detectors that
decide at any supply, reached 0.48 V only after 1 s at 1 uF at ss_cold, five windows. By the gm/ID
tables (L 0.35 um, 50 mV across, body at the source), 1 nA per um takes 0.396 V of gate voltage on
nfet_01v8_lvt at ss_cold against 0.278 V at tt, and 0.358 V on pfet_01v8_lvt against 0.091 V, while
a 350 mV input shared by the stages of a discharged ladder leaves each switch less than that. The
best attempt is still a factor of six short, and on the PMOS side the leakage bound already sets the
start-up devices' width.

Control waking
--------------

The comparators release at 0.712 V of ``VDDC`` at tt, 1.018 V at ss_cold and 0.442 V at ff_hot
(``doc/active_diode.rst``, Wait flag). Below its release a comparator holds its pass gate low, no
phase rises and no slave is driven, so the ladder conducts only through the pass devices' bodies and
the start-up devices. Two kinds of run cover the range. The steady bench holds ``VDDC`` and the
storage at 0.6, 0.7 and 0.8 V, and the wake bench lets the ladder charge its own storage from just
under each corner's release.

Held supplies
~~~~~~~~~~~~~

Where the comparators decide, the rows ``wake_reverse_charge`` (ff_hot) and
``wake_reverse_charge_tt`` (0.8 V) hold the worst reverse share to the 5% limit at 220 mV, with the
long pre-charge and windows of 40 cycles, since a ladder near its release settles slowly. Where they
wait, a share would compare leakage with a forward charge near zero, so the rows ``wake_waiting``
(ss_cold) and ``wake_waiting_tt`` (0.6 and 0.7 V) count the cycles of 80 in which either phase turns
on, ``driven_cycles`` of ``rumpa.measure phases``, against a limit of none. The figures below come
from ``make test`` at bf59c35 on the schematic.

.. list-table:: Held supplies at 220 mV, schematic
   :header-rows: 1

   * - Supply
     - tt
     - ss_cold
     - ff_hot
   * - 0.6 V
     - waits, 0 driven cycles
     - waits, 0 driven cycles
     - 33.7% (D2P)
   * - 0.7 V
     - waits, 0 driven cycles
     - waits, 0 driven cycles
     - 20.8% (D2P)
   * - 0.8 V
     - 13.7% (D4P)
     - waits, 0 driven cycles
     - 10.2% (D2P)

The slaves of phase t, D2P and D4P, conduct backwards wherever the comparators decide at these
supplies. Their gates swing to ``VDDC`` while their sources sit at fixed shares of the storage, so
near the thresholds their resistance falls against D3N's faster than the band allows (DR-17). The
sizer's report gives the supply under which each slave leaves the band's lower edge at some corner
(``doc/sizing.rst``, Band over the storage range). No size holds the band there, and the drive that
would track the sensed switch is not built, so both reverse rows stand on ``signoff/pending``.

Wake bench
~~~~~~~~~~

``benches/wake.sp`` starts the ladder at the ideal-switch levels of a storage ``vstart`` just under
the corner's release, with the capacitors at 10 uF as in the cold-start bench and ``VDDC`` joined to
``VSTORE`` through a zero-volt source that senses the control's current. The source holds ``VDDC``
under the storage for the first 40 us, since the logic starts from zero under ``uic``. The run stops
once the storage passes 1.2 V (``wake_level``) and otherwise runs the 200-cycle window. Each corner
has rows of its own, because its start differs.

``rumpa.measure wake`` prints ``level_passed`` (1 where the storage passed the level within the
window), ``cycles_to_level`` where it did, ``vstore_v`` at the run's end, each position's reverse
charge over the whole run as a share of its forward charge, ``device_max_v`` and ``well_forward_mv``.
``device_max_v`` is the greatest voltage between any two terminals of any device of the pump over
the run, from the node voltages of every time point. The script reads the devices and their nets from
the run's own deck and the netlist it includes, so it serves the extracted netlist as well. It fails
on a node that the raw file lacks, a netlist it cannot read, and a run that ended early short of the
level.

.. list-table:: Wake bench, schematic, ``make test`` at bf59c35
   :header-rows: 1

   * - Corner, start
     - Input
     - Storage at the end
     - Cycles to 1.2 V
     - Worst reverse share over the run
     - Device voltage
     - Well forward bias
   * - tt, 0.70 V
     - 220 mV
     - 0.691 V
     - not reached
     - 36.2% (D3P)
     - 0.84 V
     - 58.1 mV
   * - tt, 0.70 V
     - 350 mV
     - 1.200 V
     - 21.2
     - 14.9% (D4P)
     - 1.50 V
     - 91.0 mV
   * - ss_cold, 1.00 V
     - 220 mV
     - 0.991 V
     - not reached
     - no forward charge to speak of
     - 1.32 V
     - 41.4 mV
   * - ss_cold, 1.00 V
     - 350 mV
     - 0.991 V
     - not reached
     - no forward charge to speak of
     - 1.33 V
     - 77.6 mV
   * - ff_hot, 0.43 V
     - 220 mV
     - 1.200 V
     - 64.7
     - 24.9% (D4P)
     - 1.42 V
     - 36.7 mV
   * - ff_hot, 0.43 V
     - 350 mV
     - 1.200 V
     - 14.7
     - 18.0% (D4P)
     - 1.39 V
     - 43.7 mV

At ss_cold at both inputs and at tt at 220 mV the pump stalls under its release: the storage falls
by about 10 mV over the window instead of rising the last 12 to 18 mV to the release. This is the
stall of which the reference design warns, and the same weak passive conduction that leaves cold
start at ss_cold out of reach (DR-19). The rows ``wake_tt`` and ``wake_ss_cold`` stand on
``signoff/pending`` with these figures. The reverse shares over a stalled run compare leakage with
almost no forward charge and mean nothing there.

At the default ``reltol`` of 1e-3 the run at ff_hot and 350 mV read 4.01 V across a device: the node
between the comparator's hysteresis load and its release device in D4N swung to -2.86 V for about
0.1 us at the instant D4N's gate fell, 13.8 cycles into the run. The same run at a ``reltol`` of
1e-4, and again with ``vntol`` at 1e-7 as well, read 1.39 V with the same cycles to 1.2 V (14.72)
and worst reverse share (17.95%), so the spike was the integration's and the bench runs at 1e-4
(``signoff sim signoff/pump.toml wake --schematic --samples 0 --corner ff_hot --at vstart=0.43
--at vpeak=0.35`` on copies of the deck with each option). The table gives the figures at 1e-4, at
which the six wake runs took 1026 s of analysis against 507 s at 1e-3 in an earlier sign-off run.
