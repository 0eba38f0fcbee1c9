Cold-start attempt 1: pull devices on the pass gates
=====================================================

Change
------

Each pass gate got two pull devices, a PMOS and an NMOS of 1 / 0.35 um, nfet_01v8_lvt and
pfet_01v8_lvt, each with its gate at ``VSS``, held that way for the whole run with no release. The
drivers stayed in place and unpowered. Everything else was the design of the cold-start study.

Run
---

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - capacitance
     - 1 uF for each of the eight ladder capacitors, 20 cycles, which is the 20 s window scaled by
       the capacitance
   * - command
     - ``signoff sim signoff/pump.toml coldstart --schematic --samples 0 --corner ss_cold
       --at vpeak=0.35``, on a copy of the pump schematic edited as above and the cold-start bench of
       that time at 1 uF; the copy was not committed
   * - figure
     - ``vstore_v`` 0.0124 V at ss_cold and 350 mV, against the row's 0.5 V

The same copy gave 0.135 V at tt and 0.513 V at ff_hot (``doc/cold_start.rst``, Study). At 1 uF the
bench reads about 25% under its 100 uF figure at tt (``doc/cold_start.rst``, Window).
