Edge cells
==========

The edge cells hold the library to the limits of each kit. Every call name of the device map is built at its kit's smallest finger width and length, and an NMOS and a PMOS pair at 10 um length. Cell ``short`` is the call that once broke the metal 1 spacing on SG13G2. The row ends carry 0, 1, 2 or 16 dummies. The n-tap rings sit on ``vdd``, on ``tail`` and on the source net ``s``, and every p-tap ring and shield sits on ``vss``, the one substrate net of each list. The call lists are ``tests/cases/edges_sky130.tcl`` and ``tests/cases/edges_sg13g2.tcl``. ``make edges`` builds them and the capacitor array's edge list ``tests/cases/caparray_edges.tcl``, and ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml`` sign them off beside pair ``in`` and array ``cdac``.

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
     - 14.17
     - 70.805
     - 15.39
     - 2 devices and 6 ports match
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
     - 128.58
     - 638.02
     - 75.63
     - 2 devices and 7 ports match
   * - ``short``
     - 209.27
     - 52.70
     - 212.19
     - 47.99
     - 2 devices and 6 ports match

Every cell had no DRC violation on either kit. A ring on ``s`` adds no port of its own, so ``min_pfet_01v8`` has one port fewer.

The rows of ``min_nfet_01v8_lvt`` and ``long_pmos`` come from ``signoff run --only drc,lvs,pex`` on both ``prims`` configurations after their ring and shield moved to ``vss``. That run gave every other row of this table again, and each cell passed DRC, LVS and extraction. Against commit ``8ffd599`` each of the two cells gained the port ``vss``, and ``min_nfet_01v8_lvt`` gained 3.2 fF (SKY130) and 2.6 fF (SG13G2) of wiring capacitance and ``long_pmos`` 2.4 fF and 2.1 fF.

Capacitor array edge cells
--------------------------

``tests/cases/caparray_edges.tcl`` holds arrays at the edges of what ``lah::caparray`` draws: 1 and 8 bits, 4 dummy rings, and sides of 2.4 um and 30 um. The same run gave these figures. Every cell had no DRC violation on either kit.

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
     - 63.479
     - 6.75
     - 72.954
     - 4.29
     - 2 devices and 3 ports match
   * - ``eight_bits``
     - 8 bits, 2.4 by 2.4 um, centroid
     - 17263
     - 1309.54
     - 15215
     - 1081.13
     - 9 devices and 11 ports match
   * - ``four_rings``
     - 2 bits, 30 by 30 um, centroid, 4 dummy rings
     - 112915
     - 2307.46
     - 112597
     - 1312.55
     - 3 devices and 5 ports match
   * - ``narrow``
     - 3 bits, 2.4 by 30 um, centroid
     - 5499.9
     - 231.71
     - 4348.6
     - 136.72
     - 4 devices and 6 ports match
   * - ``side_2p5``
     - 1 bit, 2.5 by 2.6 um
     - 456.20
     - 23.12
     - 451.56
     - 17.26
     - 2 devices and 4 ports match
   * - ``side_2p7``
     - 1 bit, 2.7 by 3.3 um
     - 528.66
     - 25.68
     - 514.89
     - 18.76
     - 2 devices and 4 ports match
   * - ``side_5p1``
     - 1 bit, 5.1 by 7.9 um
     - 1229.9
     - 50.76
     - 1175.9
     - 33.84
     - 2 devices and 4 ports match

Unless the call says otherwise, an array has one dummy ring, so ``one_bit`` alone has no port ``vss``.

Each device at its smallest size was also simulated once at an operating point, with gate and drain at the supply, in ngspice 45 with the kits' models. SKY130 at tt, ss and ff and SG13G2 at ``mos_tt``, ``mos_ss`` and ``mos_ff`` all found a model and converged. The SKY130 ``nfet_01v8`` printed a warning of a negative Eta0 at ss and ff, and the run went on. This run was made outside the project's scripts and is not repeated in CI.

Random legal calls
------------------

``make draw SEED=N COUNT=40`` builds 40 random calls that the library accepts on each kit and runs DRC, LVS and extraction on their cells. It is a study outside CI. Seeds 1 and 2 were run on a clean clone of commit ``739891e``, so 80 calls on each kit. Of the 160 calls, 53 were at their device's smallest length, 50 had a ring on ``s``, 4 a shield on ``s``, 30 had 16 dummies and 26 none. Every cell had no DRC violation and matched in LVS on both kits.

Since finding 13 of the design review the generator picks one substrate net for each list, ``vss``, ``tail`` or ``sub``, puts every p-tap ring and shield of the list on it and keeps the n-tap rings off it. A seed therefore draws other calls than it did before. Seeds 1, 5 and 7, whose lists stand on ``vss``, ``tail`` and ``sub``, were run with ``make draw COUNT=40`` on both kits, 120 calls on each kit. Of the 240 calls, 103 had a p-tap ring, 72 a shield and 34 an n-tap ring on ``s``. Every cell passed DRC, LVS and extraction on both kits.

The generator now also draws single devices of ``lah::device``, about three calls in five, in equal shares of transistors, resistors and capacitors. Seeds 1 to 8 were run with ``make draw COUNT=40`` on both kits, 320 calls on each kit, whose lists stand on ``vss`` (seeds 1 to 4 and 8), ``tail`` (5 and 6) and ``sub`` (7).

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

Before the faults of the design review were mended, draws of 40 calls a kit from an earlier form of this generator found E4 to E8, and the edge cells found E2 and E3. The seed and count fix the calls, so a draw can be run again exactly.
