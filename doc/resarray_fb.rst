String ``fb`` datasheet
=======================

Cell ``fb`` is the library's example resistor string: 97 equal units of 2 kOhm from ``vin`` to ``vfb`` with seven taps for gains of 1, 1.41, 2, 2.82, 4, 5.62 and 8, one dummy unit at each end and a ptap guard ring on ``vss``. It is the feedback string of the VGA's architecture, drawn with 2 kOhm units of the high-resistance poly so that the example stays small. The call list is ``design/examples/example.tcl``.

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

Every port is one metal 2 pin at the cell's top or bottom edge, and carries the cell's only label of its net. A tap or an end leaves from its link or end head through via1 to the nearer edge, so a tap after an odd unit count and ``vfb``, after 97 units, take the top, and a tap after an even unit count and ``vin`` take the bottom. No pin jumps a track.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
     - Pin
   * - ``vin``
     - the string's end, where taps are counted from
     - bottom
   * - ``vfb``
     - the string's other end
     - top
   * - ``t0``, ``t1``, ``t2``, ``t5``, ``t6``
     - taps at 49, 41, 33, 15 and 11 units from ``vin``
     - top
   * - ``t3``, ``t4``
     - taps at 26 and 20 units from ``vin``
     - bottom
   * - ``vss``
     - resistor body, guard ring and dummies
     - top, from the guard ring

Tap ``tK`` gives the gain (97 - n)/n of code K. Against the gains of the call, the realised gains are 0.9796, 1.3659, 1.9394, 2.7308, 3.8500, 5.4667 and 7.8182, and the worst step error is 0.097 dB, at step 1.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``e436394``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, its ``make check`` and its ``make crosscheck``. The unit values above and the realised gains are the ones that its build printed. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. The cell is extracted with wire resistance (parasitics ``rc``), so the links between units and the metal to each pin are in the netlist that the bench simulates.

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
     - 1656.8 um2
     - 1499.0 um2
     -
   * - wiring, all nets
     - 114.6 fF and 2547 resistors
     - 165.2 fF and 329 resistors
     -
   * - ``tap_err_pct`` at tt
     - 0.0416 % (tap ``t3``)
     - 0.0371 % (tap ``t6``)
     -
   * - ``tap_err_pct`` at ss_hot
     - 0.0364 % (tap ``t3``)
     - 0.0335 % (tap ``t6``)
     -
   * - ``tap_err_pct`` at ff_cold
     - 0.0489 % (tap ``t3``)
     - 0.0414 % (tap ``t6``)
     - at most 0.5 %
   * - ``lah::check``
     - clean, a string of 97 units from ``vin`` to ``vfb`` with the taps at their counts, 10 pins for the 10 ports
     - clean, the same
     -

On SKY130 every tap's ratio is low, between -0.019 % and -0.049 % over the three corners, and the worst is tap ``t3`` at every corner. On SG13G2 the error grows from tap ``t0``, which is high by 0.0002 % to 0.0003 %, to tap ``t6``, which is low by 0.034 % to 0.041 %. On both kits the error grows where the resistors are low (ff_cold) against the same extracted wiring.

On SG13G2 the extracted netlist holds one floating net at each ``rppd`` unit, dummies included, and ties each to ground through 1e15 Ohm. It therefore holds 99 such resistors beside the 329 of the wiring, and the capacitors that touch these floating nets make 124.9 fF of the 165.2 fF above.

The tap error is worked out a second time by ``tests/crosscheck_res.tcl`` in ``make crosscheck``. It reads the extracted netlist that the bench simulated at tt, takes every unit at the value of the call record, keeps every wiring resistor, and solves the network by nodal analysis in Tcl. On SKY130 it found 0.041819 % against the bench's 0.041576 %, and each tap's signed error within 0.00025 points of the bench's. On SG13G2 it found 0.036936 % against the bench's 0.037104 %, and each tap's signed error within 0.00017 points of the bench's. Both lie within the tolerance of 10 % of the larger figure plus 0.0005 points, which would still fail a bench figure twice as large as the hand figure. On SKY130 the hand calculation puts the worst at tap ``t3``, as the bench does.
