Edge cells
==========

The edge cells hold the library to the limits of each kit. Every call name of the device map is built at its kit's smallest finger width and length, and an NMOS and a PMOS pair at 10 um length. Cell ``short`` is the call that once broke the metal 1 spacing on SG13G2. The row ends carry 0, 1, 2 or 16 dummies. The n-tap rings sit on ``vdd``, on ``tail`` and on the source net ``s``, and every p-tap ring and shield sits on ``vss``, the one substrate net of each list. The call lists are ``tests/cases/edges_sky130.tcl`` and ``tests/cases/edges_sg13g2.tcl``. ``make edges`` builds them, the capacitor array's edge list ``tests/cases/caparray_edges.tcl`` and the single devices' edge lists ``tests/cases/device_edges_sky130.tcl`` and ``tests/cases/device_edges_sg13g2.tcl``, and ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml`` sign them all off beside the example's cells.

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
     - ptap on ``vss``
   * - ``min_nfet_01v8_lvt``
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
     - 4
     - 1
     - ptap on ``vss``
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
     - ntap on ``vdd``, shield on ``vss``
   * - ``short``
     - 5 / 0.15 um
     - 5 / 0.15 um
     - 8
     - 1
     - ptap on ``vss``

The calls give W / L of one finger. Fingers are per device, and dummies per row end.

Until finding 13 of the design review, ``min_nfet_01v8`` had its ring on ``tail``, ``min_nfet_01v8_lvt`` its ring on ``s`` and ``long_pmos`` its shield on ``s``. Each passed DRC and LVS alone, but in a block such a ring shorts its net to the shared substrate. A call list now puts every p-tap ring and shield on one net, so these three moved to ``vss``.

Results
-------

Unless a paragraph names another source, the figures of this page come from ``.ci/run`` on a clean clone of commit ``e436394``. They are those of its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, and of its ``make check``, on the cells that its ``make example edges`` built. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. Wiring capacitance is the total of the extracted netlist's capacitors (parasitics ``c``).

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130 area, um2
     - SKY130 wiring, fF
     - SG13G2 area, um2
     - SG13G2 wiring, fF
     - LVS on both kits
   * - ``min_sg13_lv_nmos``
     - 47.085
     - 9.41
     - 46.509
     - 9.08
     - 2 devices and 6 ports match
   * - ``min_nfet_01v8``
     - 304.05
     - 21.32
     - 307.19
     - 21.37
     - 2 devices and 6 ports match
   * - ``min_nfet_01v8_lvt``
     - 85.045
     - 15.81
     - 84.280
     - 16.49
     - 2 devices and 6 ports match
   * - ``min_sg13_lv_pmos``
     - 361.57
     - 52.31
     - 373.94
     - 20.17
     - 2 devices and 7 ports match
   * - ``min_pfet_01v8``
     - 81.840
     - 23.36
     - 84.640
     - 15.61
     - 2 devices and 5 ports match
   * - ``min_pfet_01v8_lvt``
     - 163.50
     - 34.25
     - 146.36
     - 19.73
     - 2 devices and 7 ports match
   * - ``long_nmos``
     - 525.99
     - 51.60
     - 496.92
     - 63.73
     - 2 devices and 6 ports match
   * - ``long_pmos``
     - 736.70
     - 130.99
     - 713.98
     - 77.34
     - 2 devices and 7 ports match
   * - ``short``
     - 233.44
     - 54.34
     - 234.38
     - 49.14
     - 2 devices and 6 ports match

Every cell had no DRC violation on either kit, and ``make check`` found each clean, with one pin for each port. A ring on ``s`` adds no port of its own, so ``min_pfet_01v8`` has one port fewer.

Each call name of the device map was also simulated once at its smallest size at an operating point, with gate and drain at the supply, in ngspice 45 with the kits' models. SKY130 at tt, ss and ff and SG13G2 at ``mos_tt``, ``mos_ss`` and ``mos_ff`` all found a model and converged. The SKY130 ``nfet_01v8`` printed a warning of a negative Eta0 at ss and ff, and the run went on. This study was made outside the project's scripts and was recorded with commit ``8ffd599``. It is not repeated in CI, and the run above does not give its figures.

Capacitor array edge cells
--------------------------

``tests/cases/caparray_edges.tcl`` holds arrays at the edges of what ``lah::caparray`` draws: 1 and 8 bits, 4 dummy rings, and sides of 2.4 um and 30 um. The same run gave these figures. Every cell had no DRC violation on either kit, and ``make check`` found each clean.

.. list-table::
   :header-rows: 1

   * - Cell
     - Call
     - SKY130 area, um2
     - SKY130 wiring, fF
     - SG13G2 area, um2
     - SG13G2 wiring, fF
     - LVS on both kits
   * - ``one_bit``
     - 1 bit, 2.4 by 2.4 um, no dummy ring
     - 108.09
     - 8.38
     - 133.91
     - 6.74
     - 2 devices and 3 ports match
   * - ``eight_bits``
     - 8 bits, 2.4 by 2.4 um, centroid
     - 18031
     - 1361.54
     - 15836
     - 1148.38
     - 9 devices and 11 ports match
   * - ``four_rings``
     - 2 bits, 30 by 30 um, centroid, 4 dummy rings
     - 114279
     - 2364.12
     - 114378
     - 1376.18
     - 3 devices and 5 ports match
   * - ``narrow``
     - 3 bits, 2.4 by 30 um, centroid
     - 5798.7
     - 261.00
     - 4618.5
     - 171.21
     - 4 devices and 6 ports match
   * - ``side_2p5``
     - 1 bit, 2.5 by 2.6 um
     - 545.06
     - 26.91
     - 565.00
     - 22.73
     - 2 devices and 4 ports match
   * - ``side_2p7``
     - 1 bit, 2.7 by 3.3 um
     - 623.89
     - 29.72
     - 637.72
     - 24.55
     - 2 devices and 4 ports match
   * - ``side_5p1``
     - 1 bit, 5.1 by 7.9 um
     - 1365.5
     - 57.30
     - 1353.3
     - 41.87
     - 2 devices and 4 ports match

Unless the call says otherwise, an array has one dummy ring, so ``one_bit`` alone has no port ``vss``.

Single device edge cells
------------------------

``tests/cases/device_edges_sky130.tcl`` and ``tests/cases/device_edges_sg13g2.tcl`` hold ``lah::device`` at the edges of what it draws on each kit: the smallest transistors, the largest finger and 64 fingers, the shortest and narrowest strip, the widest and longest strip, a value of many strips, and the smallest and largest capacitor units and 24 units. The transistors and resistors stand in a p-tap ring on ``vss``, except ``dmin_pmos_lvt`` in an n-tap ring on its source with a shield on ``vss`` and ``dmany_pmos`` in an n-tap ring on ``vdd``. The capacitors take no ring. The printed value is the one that the call printed in the build.

.. list-table::
   :header-rows: 1

   * - Cell
     - Call
     - SKY130 size
     - SG13G2 size
   * - ``dmin_nmos``
     - ``nfet_01v8``, smallest W and L, 1 finger
     - 0.42 / 0.15 um
     - 0.15 / 0.13 um
   * - ``dmin_pmos_lvt``
     - ``pfet_01v8_lvt``, smallest W and L, 2 fingers, 1 dummy at each end
     - 0.42 / 0.35 um
     - 0.15 / 0.13 um
   * - ``dmax_nmos``
     - ``nfet_01v8_lvt``, 1 finger
     - 100 / 100 um
     - 100 / 37.53 um
   * - ``dmany_pmos``
     - ``pfet_01v8``, 64 fingers, 16 dummies at each end
     - 2 / 0.15 um
     - 2 / 0.13 um
   * - ``dmin_res``
     - ``res_xhigh_po``, narrowest and shortest strip
     - 0.35 by 0.51 um, 3548.8 Ohm
     - 0.5 by 0.5 um, 393.9 Ohm
   * - ``dmax_res``
     - ``res_high_po``, widest and longest strip, 2 dummies at each end
     - 5.73 by 50 um, 2904.9 Ohm
     - 8 by 50 um, 1631.3 Ohm
   * - ``dseries_res``
     - ``rppd -unit 1meg``, 1 dummy at each end
     - 14 strips of 1.41 by 48.32 um, 999912.4 Ohm
     - 78 strips of 1 by 49.63 um, 1000021.7 Ohm
   * - ``dmin_cap``
     - ``cap_mim_m3_1``, 1 unit of 2.4 by 2.4 um
     - 0.01301 pF
     - 0.009024 pF
   * - ``dmax_cap``
     - ``cap_mim_m3_1``, 2 units of 30 by 30 um
     - 3.636 pF
     - 2.71 pF
   * - ``dmany_cap``
     - ``cap_cmim``, 24 units of 2.4 by 3 um
     - 0.3856 pF
     - 0.2696 pF

W / L is that of one finger. On SG13G2 ``dmax_nmos`` is the longest finger 100 um wide that the library draws, because a longer one would leave the middle of its channel more than 20 um from the ring's taps (the kit's latch-up rule LU.b), and the library refuses it. The same run gave these figures, except the SG13G2 figures of ``dmax_nmos``, which come from ``.ci/run`` on a clean clone of the commit that drew it 37.53 um long. Every cell had no DRC violation on either kit, and ``make check`` found each clean, with one pin for each port.

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130 area, um2
     - SKY130 wiring, fF
     - SG13G2 area, um2
     - SG13G2 wiring, fF
     - LVS on both kits
   * - ``dmin_nmos``
     - 20.483
     - 1.99
     - 19.879
     - 1.57
     - 1 device and 4 ports match
   * - ``dmin_pmos_lvt``
     - 62.877
     - 8.59
     - 58.458
     - 3.61
     - 1 device and 4 ports match
   * - ``dmax_nmos``
     - 10883
     - 98.88
     - 4287.8
     - 368.44
     - 1 device and 4 ports match
   * - ``dmany_pmos``
     - 762.53
     - 189.40
     - 761.14
     - 94.74
     - 1 device and 4 ports match
   * - ``dmin_res``
     - 23.432
     - 1.85
     - 11.469
     - 0.84
     - 1 device and 3 ports match
   * - ``dmax_res``
     - 1875.5
     - 4.35
     - 2335.2
     - 201.78
     - 1 device and 3 ports match
   * - ``dseries_res``
     - 1775.5
     - 18.37
     - 5669.8
     - 663.71
     - 14 devices on SKY130 and 78 on SG13G2, and 3 ports match
   * - ``dmin_cap``
     - 51.883
     - 4.21
     - 72.454
     - 3.25
     - 1 device and 2 ports match
   * - ``dmax_cap``
     - 2344.9
     - 209.28
     - 2526.9
     - 37.40
     - 1 device and 2 ports match
   * - ``dmany_cap``
     - 848.31
     - 63.28
     - 896.31
     - 26.01
     - 1 device and 2 ports match

The device count is that of the schematic, where a transistor or a capacitor is one instance with ``m`` equal to its fingers or units, and a resistor is one instance for each strip. The shorted dummies are dropped.

Three kinds of capacitance in the extracted netlists set the large differences between the kits:

- On SG13G2 the netlist of ``dmax_nmos`` holds 336.88 fF between ``g`` and ``vss``, about 0.09 fF for each um2 of its 100 by 37.53 um gate, where the SKY130 netlist of its 100 by 100 um gate holds 36.80 fF.
- On SG13G2 the netlist holds one floating net at each ``rppd`` strip, dummies included, and ties each to ground through 1e15 Ohm. The capacitors that touch these nets make 198.89 fF of the 201.78 fF of ``dmax_res`` and 631.69 fF of the 663.71 fF of ``dseries_res``.
- On SKY130 the netlist of each capacitor holds wiring capacitance between ``top`` and ``bottom`` beside its MIM devices, 161.35 fF in ``dmax_cap`` against 4.03 fF on SG13G2.

Random legal calls
------------------

``make draw SEED=N COUNT=40`` builds 40 random calls that the library accepts on each kit and runs DRC, LVS and extraction on their cells. It is a study outside CI. Seeds 1 and 2 were run on a clean clone of commit ``739891e``, so 80 calls on each kit. Of the 160 calls, 53 were at their device's smallest length, 50 had a ring on ``s``, 4 a shield on ``s``, 30 had 16 dummies and 26 none. Every cell had no DRC violation and matched in LVS on both kits.

Since finding 13 of the design review the generator picks one substrate net for each list, ``vss``, ``tail`` or ``sub``, puts every p-tap ring and shield of the list on it and keeps the n-tap rings off it. A seed therefore draws other calls than it did before. Seeds 1, 5 and 7, whose lists stand on ``vss``, ``tail`` and ``sub``, were run with ``make draw COUNT=40`` on both kits, 120 calls on each kit, and recorded with commit ``8dd802b``. Of the 240 calls, 103 had a p-tap ring, 72 a shield and 34 an n-tap ring on ``s``. Every cell passed DRC, LVS and extraction on both kits.

The generator now also draws single devices of ``lah::device``, about three calls in five, in equal shares of transistors, resistors and capacitors. Seeds 1 to 8 were run with ``make draw COUNT=40`` on both kits, with the generator of commit ``907edaf`` and the library of commit ``d3c271e``, 320 calls on each kit, whose lists stand on ``vss`` (seeds 1 to 4 and 8), ``tail`` (5 and 6) and ``sub`` (7).

.. list-table::
   :header-rows: 1

   * - Kit
     - Pairs
     - Transistors
     - Resistors by value
     - Resistors by strip
     - Capacitors
   * - SKY130
     - 131
     - 67
     - 39
     - 26
     - 57
   * - SG13G2
     - 129
     - 66
     - 41
     - 29
     - 55

Fourteen of the resistors took two to four strips in series. Every one of the 640 cells passed DRC, LVS and extraction in ``signoff run --only drc,lvs,pex``, and ``lah::check`` found every cell clean. A draw of 40 calls took 22 to 53 s on SKY130 and 137 to 151 s on SG13G2 on two cores, and ``lah::check`` of its cells 4 to 7 s.

Before the faults of the design review were mended, draws of 40 calls a kit from an earlier form of this generator found E4 to E8, and the edge cells found E2 and E3. The seed and count fix the calls, so a draw can be run again exactly. Neither commit ``739891e`` nor ``8dd802b`` holds the metal 2 pins of commit ``cff3d49``, and the run above does not repeat these studies.
