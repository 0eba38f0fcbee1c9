Cold-start attempt 2: start-up devices beside all eight pass devices
====================================================================

Change
------

A start-up device of 100 / 0.35 um stood beside each of the eight pass devices, in the pass device's
own well: an nfet_01v8_lvt with gate and body on the anode at the NMOS positions, a pfet_01v8_lvt with
gate and body on the cathode at the PMOS positions. Each is a dynamic-threshold diode at any supply.
The two beside D3N and D4N went into a copy of the active diode's schematic.

Run
---

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - capacitance
     - 1 uF for each of the eight ladder capacitors, 20 cycles
   * - command
     - ``signoff sim signoff/pump.toml coldstart --schematic --samples 0 --corner ss_cold
       --at vpeak=0.35``, on a copy of the pump and cell schematics edited as above and the
       cold-start bench of that time at 1 uF; the copy was not committed
   * - figure
     - ``vstore_v`` 0.0656 V at ss_cold and 350 mV, against the row's 0.5 V

The same copy gave 0.585 V at tt (``doc/cold_start.rst``, Study).
