Design review table
===================

Each finding, with the case that fails, its severity, the fix, and what covers it now. A test is
named by its file and function. Where the part is not built yet, the row of ``signoff/pending`` that
stands for it is named instead.

Findings DR-1 to DR-11
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A common pass-device width sized for D1N leaves D4N at about 13 ohm, so the comparators
       sense under 1 mV and any offset turns into reverse charge or chatter.
     - high
     - Each pass device is sized for the same drop at its own gate drive, so D4N is about one
       fifteenth of D1N and the comparators sense about 25 mV.
     - ``active_diode:spec:forward_drop`` and ``active_diode:spec:reverse_charge`` on the cell's
       extracted netlist in the D4N place, and the ``pass_shrunk`` fault;
       ``tests/test_sizing.py::test_pass_device_meets_its_peak_drop_at_its_worst_corner`` and
       ``test_comparator_meets_the_sensing_margin_and_offset_target``; the other switches are sized
       each at its own drive (``tests/test_sizing_pump.py``), and the pump rows stand as
       ``pump:spec:reverse_charge``.
   * - DR-2
     - With an offset sigma of 13 mV, late turn-off gives reverse charge near the 5% limit and
       early offsets were caught by no row.
     - high
     - Offset sigma near 3 mV by Pelgrom sizing of the input pair, and the locked mismatch rows
       for drop and reverse charge.
     - ``active_diode:spec:comparator_offset``, ``forward_drop_mismatch`` and
       ``reverse_charge_mismatch`` (40 samples each, extracted netlist), the
       ``comparator_swapped_switching`` fault (the ``comparator_swapped`` entry on the reverse charge
       row is a listed miss, ``active_diode:faults:comparator_swapped``) and
       ``tests/test_sizing.py::test_offset_target_just_under_every_candidate_fails``.
   * - DR-3
     - A rail-side pfet_01v8_lvt idling in reverse leaks 484 nA per 10 um at ff_hot, more than the
       forward charge of D4P.
     - high
     - Per-position sizing and a sizer bound of 1% off-state charge at ff_hot.
     - ``tests/test_sizing.py::test_leakage_just_past_its_bound_fails`` for the sizer's bound on the
       active diode; the pump sizer's bound on D3P and D4P, which took long-channel
       pfet_01v8_lvt where pfet_01v8 fits no band (``doc/sizing.rst``, Pump switches), and its
       leakage cases in ``tests/test_sizing_pump.py``; the pump's row stands as
       ``pump:spec:reverse_charge``.
   * - DR-4
     - A PMOS switch's n-well and deep n-well are one net in SKY130, so a deep n-well ring tied to
       VSTORE shorts the positive column to the storage.
     - high
     - A PMOS switch's deep n-well is its cathode.
     - The ``switch_p`` schematic and layout (body and deep n-well on K), ``active_diode:lvs`` on
       ``switch_p``, and the layout rule script (``make check-layout-rules``):
       ``tests/test_layout_rules.py::test_pmos_switch_well_is_one_of_its_terminals``,
       ``test_clean_switch_passes``, ``test_two_switches_in_one_deep_n_well_fail``,
       ``test_deep_n_well_beside_the_switch_without_a_transistor_fails`` and
       ``test_switch_with_its_pass_device_removed_fails``.
   * - DR-5
     - Deep n-wells tied to VSTORE forward-bias the NMOS p-wells at cold start, when the X nodes
       swing by the input peak and the storage is near zero.
     - high
     - Each NMOS deep n-well follows the higher of anode and cathode through a two-PMOS max
       selector, and the cold-start bench reports the largest well forward bias.
     - The ``switch_n`` schematic and layout with its selector, ``active_diode:lvs`` on ``switch_n``
       and ``active_diode``, and the layout rule script:
       ``tests/test_layout_rules.py::test_nmos_switch_well_needs_the_two_pmos_selector`` and
       ``test_nmos_switch_p_well_off_its_terminals_fails``; the cold-start bench's well-bias row
       ``pump:spec:well_forward_bias`` (100 mV) at every corner on the schematic, met by the NMOS
       wells (98.6 mV at worst) and failed by D3P's deep n-well on IN2P (347 mV), which stays pending
       (``doc/cold_start.rst``, Well bias); ``tests/test_measure.py::test_coldstart_*`` for its post
       script.
   * - DR-6
     - A diode-stack clamp cannot sink the pump's output at 400 mV yet draw its share at 1.5 V, and
       a clamp current outside VDDC was seen by no row.
     - high
     - A referenced shunt clamp budgeted in power and area, with every load that is not pump charge
       on VDDC.
     - ``pump:spec:active_power`` and ``pump:spec:quiescent_power`` on the schematic with every load
       but pump charge on VDDC and the storage source's power in the quiescent figure (0.59 and
       0.56 uW at worst, ``doc/pump.rst``); the clamp is a sized cell on VDDC, not yet placed in the
       pump: ``pump:spec:storage_clamp``, ``pump:spec:device_voltage``.
   * - DR-7
     - D4P sees the storage voltage plus a drop, which reaches the device limit at 1.8 V storage.
     - high
     - The working range ends at 1.7 V and the clamp knee is set from a reference at ss_cold.
     - Not built: ``pump:spec:device_voltage`` and ``rumpa:crossings``.
   * - DR-8
     - Pre-charge from the stage equation and a 20-cycle settle read efficiency 3.5 times high.
     - high
     - Pre-charge from the ideal-switch solve, a settle of at least six time constants, and two
       windows that must agree within 1%.
     - ``tests/test_equations.py::test_bench_precharge_matches_the_solve`` and
       ``tests/test_ladder.py::test_solve_settles_on_the_precharge``; the benches' pre-charge run and its comparison with
       1200-cycle settles in ``doc/active_diode.rst``;
       ``tests/test_measure.py::test_storage_charge_agreement_limit`` (0.99% passes, 1.01% fails) and
       ``test_run_short_of_its_last_window_by_the_end_tolerance``.
   * - DR-9
     - The passive pump reached 0.15 V after 2 s at ss_cold, and logic released at a fixed VDDC may
       never switch there.
     - high
     - Pull devices released by phase activity, and the cold-start study first at ss_cold. The
       study found that pull devices on the pass gates gain little, and put a start-up device
       beside each slave instead, which needs no release.
     - The study and its three attempts at ss_cold (``doc/cold_start.rst``) and ``pump:spec:cold_start``
       on the schematic at every corner: 0.519 V at tt, 2.63 V at ff_hot and 0.0786 V at ss_cold,
       which stays pending as out of reach; the window mapping checked against 2000 cycles at
       100 uF at tt and ss_cold.
   * - DR-10
     - At 350 mV and 1.5 V the stage-sign fault moves the predicted current only 1.3 times, which a
       factor-of-two check lets through.
     - medium
     - Compare at 220 mV and 1.2 V within a factor of 1.4, or at 220 mV and 1.5 V, with the power
       prediction taken from the stage equation.
     - The ``stage_sign`` fault of ``signoff/active_diode.toml`` and ``make check-prediction`` at
       220 mV and 1.2 V; ``tests/test_prediction.py::test_factor_limit_on_both_sides``,
       ``test_worse_factor_decides``, ``test_halved_drop_fails_against_the_simulated_drop``,
       ``test_gate_charge_against_hand_calculation`` and the failing-input cases;
       ``tests/test_gmid.py::test_gate_capacitance_against_an_operating_point``; the power half,
       which the fault cannot move, stands as ``rumpa:prediction_power``.
   * - DR-11
     - The run count and run length of CI were not budgeted.
     - medium
     - Models load in 0.5 s with the sign-off header, and the first pump bench measures its run time.
     - The cell benches' cycle counts and processor seconds on the RC-extracted netlist are recorded
       in ``doc/active_diode.rst``, with CI timed on two cores; the pump benches' run times are in
       ``doc/pump.rst`` and ``doc/cold_start.rst``, and CI with both blocks is not yet timed on two
       cores.

Cases SR-1 to SR-3
------------------

Each case was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - The active-diode port list carries no interlock, so the pump could not keep D3N and D4N from
       conducting together, and no bias or well pin leaves the cell.
     - The cell gained the input ``INH``, which holds its pass gate low while the other phase is
       on. The bias is drawn inside the cell from VDDC, and the deep n-well selector sits inside
       ``switch_n``, so neither needs a pin. The cold-start study replaced the planned pull device
       by start-up devices beside the slaves, which need no release input, so the cell keeps six
       ports.
     - The ``active_diode`` schematic and its benches (``INH`` held low); the start-up devices in the
       pump schematic and ``tests/test_netlist.py::test_start_up_device_is_a_diode_on_its_slaves_body_terminal``.
   * - SR-2
     - The sensing margin asks for 3 sigma plus delay error under 2.5 mV, so an offset sigma near
       3 mV breaks it, and at 1.5 V storage the smaller sensed drop could make a late or early
       part chatter or stall.
     - The sigma target is 0.8 mV or less, and 3 sigma with the delay error stays under 2.5 mV at
       every corner. The sizer meets both (``doc/sizing.rst``). A project row runs 40 samples at
       220 mV and 1.5 V storage and requires one turn-on in every cycle and positive storage charge.
     - ``active_diode:spec:clean_switching_1v5`` and ``active_diode:spec:storage_charge_1v5``;
       ``tests/test_equations.py::test_sensing_margin_just_past_a_tenth``;
       ``tests/test_measure.py::test_irregular_cycles_count_missed_and_repeated_turn_ons`` and
       ``test_irregular_cycles_count_one_turn_on_per_edge_through_both_levels``.
   * - SR-3
     - The pump's quiescent figure counted only VDDC, while the source holding VSTORE feeds the
       leakage of D4P and the ladder uncounted.
     - The pump's ``quiescent_uw`` adds the mean power that the storage source delivers, with the
       ladder settled at zero input. ``rumpa.measure power`` adds the vector ``pstore`` when a
       bench writes it.
     - ``tests/test_measure.py::test_power_against_supplies_into_resistors``; the pump's power bench
       (``benches/pump_power.sp``) writes ``pstore`` at zero input, and ``pump:spec:quiescent_power``
       is met on the schematic but at ss_cold and 400 mV, where the bench gives no value.

Findings DR-12 to DR-14
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - Slaves sized to one resistance at their own worst corner come out much stronger than their
       sensed switch at tt and ff_hot and conduct backwards until it turns off.
     - high
     - Each slave's on-resistance stays within 0.62 to 1.6 times its sensed switch's at every corner.
       The lower edge was half until the pump's bench read 6.84% at D1P at ff_hot and 400 mV.
     - The pump sizer (``doc/sizing.rst``, Pump switches):
       ``tests/test_sizing_pump.py``, whose band cases move each edge a hair inside the chosen
       position's ratios, and the steady bench's reverse share of every position on the schematic,
       4.16% at worst (``doc/pump.rst``); ``pump:spec:reverse_charge`` stays pending until the pump
       is laid out.
   * - DR-13
     - A regular-Vt PMOS at D3P needs some 19 mm of width at ss_cold, since its drive there is below
       its threshold.
     - high
     - pfet_01v8_lvt of a longer channel, the sizer choosing model and length per position under the
       leakage bound.
     - The pump sizer's choice of L 2 um at D3P and its leakage cases in
       ``tests/test_sizing_pump.py``; D3P's reverse share on the schematic at ff_hot, 1.82% at
       220 mV and 1.87% at 400 mV with its start-up device (``doc/pump.rst``).
   * - DR-14
     - A ladder with both active diodes ran 25 times slower than with one.
     - high
     - The slowdown came from the sensed switch turning on again after each phase ends, from the
       batch run repeating each bench's transient, and from a print step too long for the pump's
       decisions. The benches quit after their control block, the pump bench prints every 20 us,
       and the chatter stays as the circuit's own.
     - ``doc/pump.rst``, Run time and Phase-end chatter, with the processor time of every steady
       run: 67 to 526 s on the schematic, over the 60 s share, so CI timing stays with the pump's
       power issue.

Runs away from the sign-off points
----------------------------------

Runs of the signed-off cell's extracted netlist at added corners and ``--at`` points, outside the
rows it was signed off on.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - With the bias branch through the anode input, the bias fell to tens of picoamps at ss_cold
       and VDDC 0.6 to 0.7 V while the output, pulled up by nothing, read as "conduct": reverse
       charge of 6.4 to 17% and a pass gate held on for the whole cycle.
     - high
     - A bias branch from VDDC to VSS apart from both sensed nodes, mirrored into both input
       branches, and a wait flag that holds the pass gate low until the bias current is large
       enough to turn the switch off before the forward voltage reverses.
     - ``active_diode:spec:low_supply_reverse_charge`` (VDDC and storage at 0.6, 0.7 and 0.8 V, every
       corner) and ``d3n_forward_drop``, ``d3n_reverse_charge`` (the cell between IN2N and Y1N);
       ``tests/test_netlist.py::test_bias_branch_touches_neither_sensed_input``;
       ``tests/test_sizing.py::test_wait_flag_falls_in_time_and_below_the_drop_row``,
       ``test_release_margin_just_past_fails``, ``test_turn_off_just_late_fails``,
       ``test_wait_input_that_falls_on_leakage_is_refused`` and
       ``test_release_point_against_ngspice``.
       In the pump the slaves of phase t conduct backwards at 0.6 to 0.8 V with the comparators
       awake (DR-17).
   * - DR-16
     - At 220 mV and 1.6 to 1.7 V storage the forward voltage left to the sensed switch shrinks to
       its turn-on threshold, cycles pass without a turn-on, and the reverse share read at the anode
       passes 5% though it is the comparator's own bias current.
     - medium
     - A row that counts the cycles in which the pass gate is on while the switch is reverse
       biased, from the ideal-switch levels, over a fixed 80 cycles, which needs no steady state.
     - ``active_diode:spec:ceiling_reverse_conduction`` at 220 mV and 1.65 V, every corner, and the
       ``comparator_swapped_ceiling`` fault;
       ``tests/test_measure.py::test_ceiling_counts_cycles_with_the_gate_on_in_reverse``,
       ``test_ceiling_gate_just_past_zero_reverse_bias`` and ``test_ceiling_failures``.

Pump findings away from the sign-off points
-------------------------------------------

Runs of the pump schematic at held supplies, storage levels and inputs outside its first rows, and
a review of the architecture's changes for the band and cold start.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - With ``VDDC`` and the storage held at 0.6 to 0.8 V, where the comparators decide, the slaves
       of phase t conduct backwards by up to 25.7% (D2P, ff_hot, 0.6 V, 220 mV), since the band
       holds each slave against its sensed switch only at the sizing storage.
     - high
     - The sizer checks the band at every corner over the storage range and reports each slave's
       ratio at the wake supplies. Where no size holds it, the slave's drive must track its sensed
       switch through a replica, which is not built.
     - The project rows ``wake_reverse_charge`` (ff_hot, 0.6, 0.7 and 0.8 V) and
       ``wake_reverse_charge_tt`` (0.8 V), and ``wake_waiting`` and ``wake_waiting_tt`` where the
       comparators wait, all on ``signoff/pending`` while unmet;
       ``tests/test_sizing_pump.py::test_wake_tracking_below_the_highest_supply_under_the_lower_edge``.
   * - DR-18
     - D1P conducts backwards while phase b is still on, 5.27 to 5.88% at 1.5 V storage and up to
       6.81% at 1.65 V, and the locked reverse row held only 1.2 V.
     - high
     - Locked rows at 1.5 and 1.65 V storage, and the band held over the storage range by the sizer.
       Holding it to 1.7 V by size alone met both rows on the schematic at twice the pump's sign-off
       time (``doc/sizing.rst``, Band over the storage range), so the sizes stay and the rows wait for
       the tracking drive.
     - ``pump:spec:reverse_charge_1v5`` and ``reverse_charge_1v65`` with their ``/schematic`` items
       on ``signoff/pending``;
       ``tests/test_sizing_pump.py::test_lower_edge_just_past_the_ratio_at_either_end_of_the_range``
       and ``test_least_ratio_over_corners_and_storage_in_either_order``.
   * - DR-21
     - No fixed level of ``VDDC`` can enable the slaves: the band fails above 0.8 V at tt and ff_hot
       while the comparators' release spreads from 0.44 to 1.02 V.
     - high
     - No supply-level enable in the design. The sizer reports the supply below which each slave
       leaves the band's lower edge (``tracking_below``), which the tracking drive must cover.
     - ``tests/test_sizing_pump.py::test_wake_tracking_below_the_highest_supply_under_the_lower_edge``;
       the wake rows of DR-17.
   * - DR-22
     - At 400 mV the clamp holds the storage at its knee, about 1.7 V, where D1P's share grows
       further, and no row visited that point.
     - high
     - The locked row at 1.65 V and 400 mV, and the clamp bench printing every position's reverse
       share at the knee.
     - ``pump:spec:reverse_charge_1v65``. The clamp bench prints every position's reverse share over
       its windows (``tests/test_clamp.py``), but the clamp is not placed in the pump and its bench is
       too slow for CI, so ``pump:spec:storage_clamp`` stands on ``signoff/pending``
       (``doc/pump.rst``, Storage clamp) and no project row holds the share at the knee yet.
   * - DR-23
     - An out-of-reach record covers the whole cold-start row, and a run that stops at 0.5 V takes
       no CI run through the comparators' release to 1.2 V, where the reference design warns of a
       stall.
     - high
     - A project cold-start row at tt and ff_hot, and a wake bench from just under each corner's
       release to 1.2 V that prints progress, device voltage, well bias and every position's
       reverse share.
     - ``pump:spec:cold_start_met_corners``; the wake bench ``benches/wake.sp`` with the rows
       ``wake_tt``, ``wake_ss_cold``, ``wake_ff_hot`` and their device-voltage and well-bias rows;
       ``tests/test_wake.py``. The pump stalls under the release at ss_cold and at tt and 220 mV,
       which stands on ``signoff/pending`` (``doc/cold_start.rst``, Wake bench).

Cold start and budget findings
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - Cold start at ss_cold from 350 mV reaches under a sixth of the 0.5 V row in the 20 s window,
       since the switches of a discharged ladder each see less gate drive than 1 nA per um needs.
     - medium
     - None within the allowed devices. The row stands at ss_cold as out of reach with its three
       recorded attempts and best figure, a project row keeps tt and ff_hot gating, and the bench
       prints the start time where the storage reaches 0.5 V.
     - ``doc/cold_start_attempts/`` (one file for each attempt); ``pump:spec:cold_start/schematic``
       on ``signoff/pending`` with 0.0786 V; the project row ``pump:spec:cold_start_met_corners``;
       ``start_s`` of ``rumpa.measure coldstart`` and its tests in ``tests/test_measure.py``.
   * - DR-20
     - The cell's sign-off on ``signoff``'s RC extraction took 184 processor minutes, one cold-start
       run 1731 s, and a steady run at ss_cold, 400 mV and 1.65 V storage about 29 minutes, against
       120 processor minutes for the whole of CI.
     - high
     - Short forms of the steady benches with a pre-charge that skips the tenth of the capacitance on
       the pump, a cold-start run that ends at its level, and the cell signed off on the project's
       own RC netlist with the wiring resistance of the nets in series with the pass device.
     - ``doc/benches.rst``, Run time, with CI timed on two cores; ``doc/active_diode.rst``, RC
       extraction, with ``doc/rc_extraction/active_diode.csv``; ``tests/test_extract.py``.
   * - DR-24
     - The pump's rows took about 109 processor minutes on the schematic, the new reverse points and
       faults would have added about 130 more, against 60 for the pump on the RC netlist.
     - high
     - Short forms of the steady benches with a closer pre-charge, the cold-start run ending at its
       level, the power deck sharing the steady deck's circuit, and a time table recounted in
       processor seconds. The phase-end chatter is not ended (``doc/pump.rst``, Phase-end chatter).
     - ``doc/benches.rst``, Run time, with CI timed on two cores;
       ``tests/test_times.py`` for the recount.
   * - DR-25
     - A short form could pass what its long form fails: a count row losing an event every 30
       cycles, a two-sided comparison, and a two-window guard that loosens as windows shorten.
     - medium
     - Count rows keep windows of 40 cycles, every kind of printed figure is compared with the long
       form and the difference on the passing side is held as margin by a sign-off goal, and the
       two-window limit tightens with the window (0.383% for 20 cycles).
     - ``benches/short_forms/*.csv`` and the goals of ``signoff/*.margins.toml``, held by the
       ``rebuilt`` check; ``tests/test_short_forms.py``;
       ``tests/test_measure.py::test_storage_charge_agreement_limit``,
       ``test_quiescent_power_agreement_limit`` and ``test_efficiency_agreement_limit``.
