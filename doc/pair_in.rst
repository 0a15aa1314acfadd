Pair ``in`` datasheet
=====================

Cell ``in`` is the library's example pair: two PMOS devices of 8 fingers each, 4 um wide and 0.5 um long, in the order ``ABBA`` repeated, with 2 dummy fingers at each row end, an ntap guard ring on ``vdd`` and a p-tap shield ring on ``vss``. The call list is ``design/examples/example.tcl``. On SKY130 the device is ``sky130_fd_pr__pfet_01v8`` and on SG13G2 ``sg13_lv_pmos``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``da``, ``db``
     - drains of A and B
   * - ``ga``, ``gb``
     - gates of A and B
   * - ``s``
     - common source
   * - ``vdd``
     - n-well, guard ring and dummies
   * - ``vss``
     - shield ring

Results
-------

The figures below come from ``signoff run signoff/prims_sky130.toml`` and ``signoff run signoff/prims_sg13g2.toml`` on the commit that added this page, after ``make example``. Both runs ended SIGNOFF OPEN, with DRC, LVS and extraction passed and only the rows of primitives not built yet open. Capacitances are the wiring capacitors of the extracted netlist (parasitics ``c``), each net's total over every capacitor that touches it, coupling capacitors included.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
     - Limit
   * - DRC
     - no violation (KLayout deck and Magic full rules)
     - no violation
     -
   * - LVS
     - 2 devices and 7 ports match
     - 2 devices and 7 ports match
     -
   * - area
     - 350.55 um2
     - 354.17 um2
     -
   * - wiring capacitance, all nets
     - 92.07 fF
     - 55.59 fF
     -
   * - ``da`` / ``db``
     - 16.915 / 16.966 fF
     - 17.974 / 18.043 fF
     -
   * - ``ga`` / ``gb``
     - 8.935 / 8.821 fF
     - 10.471 / 10.403 fF
     -
   * - drain mismatch
     - 0.30 %
     - 0.38 %
     -
   * - gate mismatch
     - 1.28 %
     - 0.65 %
     -
   * - ``cap_mismatch_pct``, the worst
     - 1.28 %
     - 0.65 %
     - at most 3 %

The bench reads the extracted netlist and simulates nothing, so its figure is the same at the three corners ``tt``, ``ss_hot`` and ``ff_cold``.

The gate mismatch on SKY130 comes mostly from the row ends. With ``ABBA`` repeated, the outer active fingers are A fingers, and each faces a dummy on ``vdd``. In the extracted netlist of this run, ``ga`` couples 2.21 fF to ``vdd`` against 2.13 fF for ``gb``.
