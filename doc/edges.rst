Edge cells
==========

The edge cells hold the library to the limits of each kit. Every call name of the device map is built at its kit's smallest finger width and length, and an NMOS and a PMOS pair at 10 um length. Cell ``short`` is the call that once broke the metal 1 spacing on SG13G2. The row ends carry 0, 1, 2 or 16 dummies, and the rings sit on the rails, on ``tail`` and on the source net ``s``. The call lists are ``tests/cases/edges_sky130.tcl`` and ``tests/cases/edges_sg13g2.tcl``. ``make edges`` builds them, and ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml`` sign them off beside pair ``in``.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130 call
     - SG13G2 call
     - Fingers
     - Dummies
     - Ring
   * - ``min_sg13_lv_nmos``
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
     - 2
     - 0
     - ptap on ``vss``
   * - ``min_nfet_01v8``
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
     - 4
     - 16
     - ptap on ``tail``
   * - ``min_nfet_01v8_lvt``
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
     - 4
     - 1
     - ptap on ``s``
   * - ``min_sg13_lv_pmos``
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
     - 2
     - 16
     - ntap on ``vdd``, shield on ``vss``
   * - ``min_pfet_01v8``
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
     - 4
     - 0
     - ntap on ``s``
   * - ``min_pfet_01v8_lvt``
     - 0.42 / 0.35 um
     - 0.15 / 0.13 um
     - 4
     - 2
     - ntap on ``tail``, shield on ``vss``
   * - ``long_nmos``
     - 1 / 10 um
     - 1 / 10 um
     - 2
     - 1
     - ptap on ``vss``
   * - ``long_pmos``
     - 2 / 10 um
     - 2 / 10 um
     - 2
     - 1
     - ntap on ``vdd``, shield on ``s``
   * - ``short``
     - 5 / 0.15 um
     - 5 / 0.15 um
     - 8
     - 1
     - ptap on ``vss``

The calls give W / L of one finger. Fingers are per device, and dummies per row end.

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``8ffd599``. Both configurations ended SIGNOFF OPEN, with DRC, LVS and extraction passed for every cell and only the rows of primitives not built yet open. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. Wiring capacitance is the total of the extracted netlist's capacitors (parasitics ``c``).

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130 area, um2
     - SKY130 wiring, fF
     - SG13G2 area, um2
     - SG13G2 wiring, fF
     - LVS on both kits
   * - ``min_sg13_lv_nmos``
     - 42.733
     - 7.62
     - 42.483
     - 7.95
     - 2 devices and 6 ports match
   * - ``min_nfet_01v8``
     - 252.82
     - 19.59
     - 258.08
     - 20.19
     - 2 devices and 6 ports match
   * - ``min_nfet_01v8_lvt``
     - 70.716
     - 10.98
     - 70.805
     - 12.82
     - 2 devices and 5 ports match
   * - ``min_sg13_lv_pmos``
     - 313.07
     - 49.89
     - 327.09
     - 18.44
     - 2 devices and 7 ports match
   * - ``min_pfet_01v8``
     - 69.91
     - 22.17
     - 74.958
     - 14.54
     - 2 devices and 5 ports match
   * - ``min_pfet_01v8_lvt``
     - 141.57
     - 31.94
     - 128.03
     - 18.11
     - 2 devices and 7 ports match
   * - ``long_nmos``
     - 443.89
     - 49.89
     - 423.45
     - 62.56
     - 2 devices and 6 ports match
   * - ``long_pmos``
     - 652.41
     - 126.18
     - 638.02
     - 73.57
     - 2 devices and 6 ports match
   * - ``short``
     - 209.27
     - 52.70
     - 212.19
     - 47.99
     - 2 devices and 6 ports match

Every cell had no DRC violation on either kit. A ring on ``s`` adds no port of its own, so those cells have one port fewer.

Each device at its smallest size was also simulated once at an operating point, with gate and drain at the supply, in ngspice 45 with the kits' models. SKY130 at tt, ss and ff and SG13G2 at ``mos_tt``, ``mos_ss`` and ``mos_ff`` all found a model and converged. The SKY130 ``nfet_01v8`` printed a warning of a negative Eta0 at ss and ff, and the run went on. This run was made outside the project's scripts and is not repeated in CI.

Random legal calls
------------------

``make draw SEED=N COUNT=40`` builds 40 random calls that the library accepts on each kit and runs DRC, LVS and extraction on their cells. It is a study outside CI. Seeds 1 and 2 were run on a clean clone of commit ``739891e``, so 80 calls on each kit. Of the 160 calls, 53 were at their device's smallest length, 50 had a ring on ``s``, 4 a shield on ``s``, 30 had 16 dummies and 26 none. Every cell had no DRC violation and matched in LVS on both kits.

Before the faults of the design review were mended, draws of 40 calls a kit from an earlier form of this generator found E4 to E8, and the edge cells found E2 and E3. The seed and count fix the calls, so a draw can be run again exactly.
