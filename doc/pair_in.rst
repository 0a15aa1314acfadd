Pair ``in`` datasheet
=====================

Cell ``in`` is the library's example pair: two PMOS devices of 8 fingers each, 4 um wide and 0.5 um long, in the order ``ABBA`` repeated, with 2 dummy fingers at each row end, an ntap guard ring on ``vdd`` and a p-tap shield ring on ``vss``. The call list is ``design/examples/example.tcl``. On SKY130 the device is ``sky130_fd_pr__pfet_01v8`` and on SG13G2 ``sg13_lv_pmos``.

Ports
-----

Every port is one metal 2 pin at the cell's top or bottom edge, and carries the cell's only label of its net. The pins of the four matched nets jump the tracks outside theirs on metal 3, and the pins of ``ga`` and ``gb`` mirror each other about the row's centre line, as do those of ``da`` and ``db``.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
     - Pin
   * - ``da``, ``db``
     - drains of A and B
     - ``da`` at the bottom, ``db`` at the top
   * - ``ga``, ``gb``
     - gates of A and B
     - ``ga`` at the top, ``gb`` at the bottom
   * - ``s``
     - common source
     - bottom
   * - ``vdd``
     - n-well, guard ring and dummies
     - top, from the guard ring
   * - ``vss``
     - shield ring
     - top, from the shield ring

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``e436394``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, and its ``make check``. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. Capacitances are the wiring capacitors of the extracted netlist (parasitics ``c``), each net's total over every capacitor that touches it, coupling capacitors included. A mismatch is the difference of A and B over their mean.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
     - Limit
   * - DRC
     - no violation
     - no violation
     -
   * - LVS
     - 2 devices and 7 ports match
     - 2 devices and 7 ports match
     -
   * - area
     - 387.98 um2
     - 388.83 um2
     -
   * - wiring capacitance, all nets
     - 94.20 fF
     - 57.29 fF
     -
   * - ``da`` / ``db``
     - 17.4456 / 17.5011 fF
     - 18.4236 / 18.4922 fF
     -
   * - ``ga`` / ``gb``
     - 9.6187 / 9.5256 fF
     - 10.9396 / 10.9025 fF
     -
   * - drain mismatch
     - 0.3179 %
     - 0.3720 %
     -
   * - gate mismatch
     - 0.9725 %
     - 0.3397 %
     -
   * - ``cap_mismatch_pct``, the worst
     - 0.9725 %
     - 0.3720 %
     - at most 3 %
   * - ``lah::check``
     - clean, A and B centroids 0.0 nm from the centre, 7 pins for the 7 ports
     - clean, A and B centroids 0.0 nm from the centre, 7 pins for the 7 ports
     -

The bench ``pair`` (``benches/pair_cap.tcl``) reads the extracted netlist and simulates nothing, so its figure is the same at the three corners ``tt``, ``ss_hot`` and ``ff_cold``. The per-net figures above are the bench's as it printed them, and a sum of the same netlist's capacitors, made for this page, gives each again to its last digit.

The gate mismatch on SKY130 lies mostly in the coupling to ``vdd``. In the extracted netlist, ``ga`` couples 2.284 fF to ``vdd`` against 2.197 fF for ``gb``, which is 0.088 fF of the 0.093 fF between their totals. With ``ABBA`` repeated, the outer active fingers are A fingers, and each faces a dummy on ``vdd``. On SG13G2 the worst is the drain pair, where ``db`` couples 10.964 fF to ``s`` against 10.441 fF for ``da``, and ``da`` couples 1.553 fF to ``vdd`` against 1.094 fF for ``db``.
