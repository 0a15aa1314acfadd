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

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``vin``
     - the string's end, where taps are counted from
   * - ``vfb``
     - the string's other end
   * - ``t0`` to ``t6``
     - taps at 49, 41, 33, 26, 20, 15 and 11 units from ``vin``
   * - ``vss``
     - resistor body, guard ring and dummies

Tap ``tK`` gives the gain (97 - n)/n of code K. Against the gains of the call, the realised gains are 0.9796, 1.3659, 1.9394, 2.7308, 3.8500, 5.4667 and 7.8182, and the worst step error is 0.097 dB, at step 1.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``9dcdc30``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, its ``make check`` and its ``make crosscheck``. ``.ci/run`` on a clean clone of ``265b19b``, after the last change to the library's code, gave the same figures to the last printed digit. The cell is extracted with wire resistance (parasitics ``rc``), so the links between units and the metal to each port are in the netlist that the bench simulates.

The bench ``res`` (``benches/res_taps.tcl``) drives ``vin`` at 10 mV with ``vfb`` and ``vss`` at 0 V, takes each tap voltage V from an operating point, and compares the realised ratio V/(10 mV - V), which is R(tap to ``vfb``)/R(``vin`` to tap), with (97 - n)/n. The low drive keeps the resistors' voltage and body coefficients out of the ratio.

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
     - 97 devices and 10 ports match
     - 97 devices and 10 ports match
     -
   * - area
     - 1424.7 um2
     - 1355.5 um2
     -
   * - wiring, all nets
     - 112.9 fF and 2540 resistors
     - 163.8 fF and 424 resistors
     -
   * - ``tap_err_pct`` at tt
     - 0.0366 % (tap ``t2``)
     - 0.00094 % (tap ``t6``)
     -
   * - ``tap_err_pct`` at ss_hot
     - 0.0320 %
     - 0.00085 %
     -
   * - ``tap_err_pct`` at ff_cold
     - 0.0430 %
     - 0.00105 %
     - at most 0.5 %
   * - ``lah::check``
     - clean, a string of 97 units from ``vin`` to ``vfb`` with the taps at their counts
     - clean
     -

On SKY130 every tap's ratio is low, between -0.004 % and -0.043 % over the three corners, and the error grows where the resistors are low (ff_cold) against the same extracted wiring. On SG13G2 the error stays below 0.0011 %.

The tap error is worked out a second time by ``tests/crosscheck_res.tcl`` in ``make crosscheck``. It reads the extracted netlist that the bench simulated at tt, takes every unit at the value of the call record, keeps every wiring resistor, and solves the network by nodal analysis in Tcl. On SKY130 it found 0.036813 % against the bench's 0.036570 %, and each tap's signed error within 0.00025 points of the bench's. On SG13G2 it found 0.000940 % against the bench's 0.000943 %. Both lie within the tolerance of 10 % of the figure plus 0.0005 points, which would still fail a bench figure twice as large as the hand figure.
