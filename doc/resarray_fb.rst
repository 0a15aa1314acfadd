String ``fb`` datasheet
=======================

Cell ``fb`` is the library's example resistor string: 97 equal units of 2 kOhm from ``vin`` to ``vfb`` with seven taps for gains of 1, 1.41, 2, 2.82, 4, 5.62 and 8. The string is folded into 4 rows of 25, 25, 25 and 22 units, running from the top row down. Every row has one dummy unit at each end, three dummies fill out the short last row, a dummy row stands above and below the string, and a ptap guard ring on ``vss`` surrounds it all. It is the feedback string of the VGA's architecture, drawn with 2 kOhm units of the high-resistance poly so that the example stays small. The call list is ``design/examples/example.tcl``.

.. list-table::
   :header-rows: 1

   * - 
     - SKY130
     - SG13G2
   * - device
     - ``sky130_fd_pr__res_xhigh_po_1p41``
     - ``rppd``
   * - unit, W by L
     - 1.41 um by 1.32 um
     - 1 um by 7.51 um
   * - unit value from the kit's resistor table
     - 1998.4 Ohm
     - 1999.4 Ohm

Ports
-----

Every port is one metal 2 pin at the cell's top or bottom edge, and carries the cell's only label of its net. A tap or an end leaves from its link or end head through via1 and metal 2, to the top edge from the upper two rows and to the bottom edge from the lower two. Every tap lies in the upper two rows (units 1 to 50), so ``vin`` and the taps take the top, and ``vfb``, after unit 97 in the last row, takes the bottom. No pin jumps a track.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
     - Pin
   * - ``vin``
     - the string's end, where taps are counted from
     - top
   * - ``vfb``
     - the string's other end
     - bottom
   * - ``t0`` to ``t6``
     - taps at 49, 41, 33, 26, 20, 15 and 11 units from ``vin``
     - top
   * - ``vss``
     - resistor body, guard ring and dummies
     - top, from the guard ring

Tap ``tK`` gives the gain (97 - n)/n of code K. Against the gains of the call, the realised gains are 0.9796, 1.3659, 1.9394, 2.7308, 3.8500, 5.4667 and 7.8182, and the worst step error is 0.097 dB, at step 1.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``1dc407e``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, its ``make check`` and its ``make crosscheck``. The unit values above and the realised gains are the ones that its build printed. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. The cell is extracted with wire resistance (parasitics ``rc``), so the links between units and the metal to each pin are in the netlist that the bench simulates.

The bench ``res`` (``benches/res_taps.tcl``) drives ``vin`` at 10 mV with ``vfb`` and ``vss`` at 0 V, takes each tap voltage V from an operating point, and compares the realised ratio V/(10 mV - V), which is R(tap to ``vfb``)/R(``vin`` to tap), with (97 - n)/n. The low drive keeps the resistors' voltage and body coefficients out of the ratio.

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
     - 97 devices and 10 ports match
     - 97 devices and 10 ports match
     -
   * - area
     - 2135.3 um2 (52.62 by 40.58 um)
     - 2089.6 um2 (36.86 by 56.69 um)
     -
   * - wiring, all nets
     - 117.6 fF and 1899 resistors
     - 253.1 fF and 736 resistors
     -
   * - ``tap_err_pct`` at tt
     - 0.0791 % (tap ``t5``)
     - 0.0514 % (tap ``t6``)
     -
   * - ``tap_err_pct`` at ss_hot
     - 0.0693 % (tap ``t5``)
     - 0.0465 % (tap ``t6``)
     -
   * - ``tap_err_pct`` at ff_cold
     - 0.0930 % (tap ``t5``)
     - 0.0573 % (tap ``t6``)
     - at most 0.5 %
   * - ``lah::check``
     - clean, a string of 97 units in 4 rows from ``vin`` to ``vfb`` with 65 dummies and the taps at their counts, a ring closed round 162 units, 10 pins for the 10 ports
     - clean, the same
     -

On SKY130 every tap's ratio is low, between -0.027 % and -0.093 % over the three corners, and the worst is tap ``t5`` at every corner. On SG13G2 the signed error falls from tap ``t0``, which is high by 0.0032 % to 0.0039 %, through each tap in turn to tap ``t6``, which is low by 0.046 % to 0.057 % and is the worst at every corner. On both kits the error grows where the resistors are low (ff_cold) against the same extracted wiring.

On SG13G2 the extracted netlist holds one floating net at each ``rppd`` unit, dummies included, and ties each to ground through 1e15 Ohm. It therefore holds 162 such resistors (97 units and 65 dummies) beside the 736 of the wiring, and the capacitors that touch these floating nets make 211.9 fF of the 253.1 fF above.

The tap error is worked out a second time by ``tests/crosscheck_res.tcl`` in ``make crosscheck``. It reads the extracted netlist that the bench simulated at tt, takes every unit at the value of the call record, keeps every wiring resistor, and solves the network by nodal analysis in Tcl. On SKY130 it found 0.079380 % against the bench's 0.079138 %, and each tap's signed error within 0.00025 points of the bench's. On SG13G2 it found 0.051204 % against the bench's 0.051435 %, and each tap's signed error within 0.00024 points of the bench's. Both lie within the tolerance of 10 % of the larger figure plus 0.0005 points, which would still fail a bench figure twice as large as the hand figure. The hand calculation puts the worst at tap ``t5`` on SKY130 and at tap ``t6`` on SG13G2, as the bench does.
