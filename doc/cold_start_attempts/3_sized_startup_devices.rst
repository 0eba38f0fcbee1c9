Cold-start attempt 3: sized start-up devices beside the six slaves
==================================================================

Change
------

The design as it stands. ``rumpa.sizing`` sizes a start-up device beside each of the six slaves for
450 kohm at tt and 0.2 V of gate drive, capped by the 1% leakage bound at ff_hot: nfet_01v8_lvt of
968.06 / 0.35 um at D2N, D1N and D1P, and pfet_01v8_lvt of 682.945 / 4 um at D2P, D3P and D4P, the
latter at the leakage bound. The active diodes have none (``doc/cold_start.rst``, Design).

Run
---

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - capacitance
     - 10 uF for each of the eight ladder capacitors, 200 cycles; also 100 uF, 2000 cycles
   * - command
     - ``signoff sim signoff/pump.toml coldstart --schematic --samples 0 --corner ss_cold
       --at vpeak=0.35`` on the committed schematic, and with ``--at cstart=100u`` for 100 uF
   * - figure
     - ``vstore_v`` 0.0786 V at 10 uF and 0.0787 V at 100 uF, at ss_cold and 350 mV, against the
       row's 0.5 V

``signoff run signoff/pump.toml`` repeats the 10 uF figure on every run (``doc/benches.rst``). The
design meets the row at tt and ff_hot, where the run ends once the storage passes 0.5 V.
