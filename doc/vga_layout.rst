VGA layout
==========

The VGA's layout is built from its call list ``design/vga/vga.tcl`` by ``make vga``, on both kits from the same list. The list takes every size from the sizing script's parameters (``build/KIT/vga.params.tcl``) and ends with ``lah::block vga``, which holds each primitive to the kit netlist ``build/KIT/vga.spice``, places the sixteen primitives in five rows and routes them. The build writes ``build/KIT/gds/vga.gds``, the block's record ``build/KIT/vga.lah`` and the primitives' own cells in ``build/KIT/vga/``.

.. image:: vga_sky130.png
   :alt: the VGA's layout on SKY130, 181.9 by 143.4 um

.. image:: vga_sg13g2.png
   :alt: the VGA's layout on SG13G2, 141.9 by 111.1 um

The pictures, SKY130 above and SG13G2 below, are written by ``doc/layout_png.py`` from the built GDS with KLayout's layout view, and committed with it::

   $PYTHON_EXE doc/layout_png.py build/sky130/gds/vga.gds vga doc/vga_sky130.png 2400
   $PYTHON_EXE doc/layout_png.py build/sg13g2/gds/vga.gds vga doc/vga_sg13g2.png 2400

Floorplan
---------

The feedback string of 97 units is folded into 4 rows (``-rows 4``, the sizing parameter ``fb_rows``), 25, 25, 25 and 22 units from ``vin``, with a row of dummies above and below. It stands under the seven switches, which stand together under the op-amp. The same call list builds both kits.

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Row
     - Cells, left to right
     - Why there
   * - 1
     - ``bias``, ``source``
     - The bias mirror takes ``ibias`` from the top channel and hands ``pb`` to the second stage's current source beside it and, in the channel below, to the tail mirror. On SG13G2 ``source`` is 95 um wide, so it stands here rather than in row 2, which would otherwise set the block's width.
   * - 2
     - ``tail``, ``in``, ``drive``
     - The input pair stands beside its tail source, so that ``tail`` (the tail's output and the pair's common source, also the pair's n-well) stays in the one channel below the row. ``drive`` puts ``vout`` in that channel too, next to the Miller capacitor below.
   * - 3
     - ``load``, ``rz``, ``cc``
     - The first-stage load sits under the pair, so that ``da`` runs in the channel between them. ``rz`` and ``cc`` bring ``cz`` and ``vout`` up into that channel.
   * - 4
     - ``sw0``, ``sw1``, ``sw6``, ``sw5``, ``sw2``, ``sw4``, ``sw3``
     - The switches stand together at the left, in the order in which their taps leave the string's top edge, so that the tap trunks do not cross and ``vinn`` (every switch's source) is one short trunk.
   * - 5
     - ``fb``
     - The folded string, 4 rows of 25 columns with a dummy at each end. At the bottom no net of the op-amp has to cross it. Its call takes ``-pins top``, so every tap leaves at the top edge.

A row of the string runs left to right, the next right to left, so the taps leave the top edge at columns 11.5 (t6), 15.5 (t5) and 20.5 (t4) of row 1 and 24.5 (t3), 17.5 (t2), 9.5 (t1) and 1.5 (t0) of row 2, counted in unit pitches from the string's left end (6.21 um on SKY130, 4.30 um on SG13G2). t0 and t1, the taps that weigh most in the code-0 loop, stand under the switches.

Channels and nets
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Channel
     - Nets besides the ``vdd`` and ``vss`` rails
   * - above row 1
     - ``ibias`` (port), ``pb``
   * - rows 1 and 2
     - ``pb``, ``x1``, ``vinn``, ``vout`` (port)
   * - rows 2 and 3
     - ``da``, ``vcm`` (port), ``tail``, ``cz``, ``vout``
   * - rows 3 and 4
     - ``x1``, ``sel0`` to ``sel6`` (ports)
   * - rows 4 and 5
     - ``vinn``, the taps ``t0`` to ``t6``, ``vin`` and ``vfb`` (ports)
   * - below row 5
     - rails only

``x1``, ``vinn`` and ``vout`` reach two channels each, and each takes a spine just right of the rows it crosses. A folded string's taps are routed as plain nets, not as a matched group, because a tap carries no DC current (its switch is in series with the op-amp's input), so its wire sets no ratio. The build prints the branch of every matched net: ``da`` and ``db`` of the pair have 3.315 um each and ``ga`` and ``gb`` 4.005 um each on SKY130, 1.425 and 1.925 um on SG13G2.

Choosing the fold
-----------------

Gathering the switches shortens ``vinn`` but lengthens the tap wires, and at code 0 the wiring of a tap loads the inverting input through the selected switch. A ladder model of the code-0 path weighs a tap's capacitance by about (n/49) squared for a tap n units from ``vin``, so t0 counts 1, t1 0.70, t2 0.45, t3 0.28 and the rest less, with ``vinn`` at 1.07 to 1.31 (design review F2). The candidates below were built while choosing, from the call list with only ``-rows`` and the floorplan changed, each held to ``signoff run --only drc,lvs,pex,spec`` with the ``loop`` bench alone. Every one passed DRC, LVS and extraction. Wiring is each net's extracted capacitance in fF, summed by ``benches/wiring_cap.tcl``, and the weighted sum takes ``vinn`` at 1.2. These runs are not repeated in CI.

.. list-table::
   :header-rows: 1

   * - Kit
     - Rows
     - Switches
     - Width by height, um
     - ``vinn``
     - t0 to t6
     - weighted
     - phase margin at ff_cold
   * - SKY130
     - 1
     - each over its tap (commit ``06d7ab5``)
     - 629 by 98
     - 141.0
     - 63.8
     - 194.0
     - 52.6
   * - SKY130
     - 3
     - four over their taps, three beside them
     - 231.6 by 120.4
     - 92.1
     - 87.8
     - 146.8
     - 56.6
   * - SKY130
     - 4
     - together at the left, in tap order
     - 181.9 by 129.4
     - 98.8
     - 165.3
     - 175.3
     - 57.2
   * - SKY130
     - 4
     - ``sw0`` over t0, the rest beside it by code
     - 181.9 by 130.1
     - 89.7
     - 154.8
     - 161.4
     - 57.2
   * - SKY130
     - 5
     - together at the left, in tap order
     - 157.1 by 135.0
     - 96.3
     - 149.4
     - 168.4
     - 57.2
   * - SKY130
     - 4, ``source`` in row 1 (built)
     - together at the left, in tap order
     - 181.9 by 143.4
     - 94.7
     - 164.9
     - 170.3
     - 57.2
   * - SG13G2
     - 1
     - each over its tap (commit ``06d7ab5``)
     - 439 by 88
     - 170.0
     - 49.4
     - 223.3
     - 57.5
   * - SG13G2
     - 3
     - together at the left, in tap order
     - 237.9 by 102.2
     - 168.6
     - 237.4
     - 300.5
     - 62.8
   * - SG13G2
     - 4
     - together at the left, in tap order
     - 237.9 by 104.6
     - 194.3
     - 149.5
     - 280.6
     - 61.9
   * - SG13G2
     - 4, ``source`` in row 1 (built)
     - together at the left, in tap order
     - 141.9 by 111.1
     - 122.8
     - 149.5
     - 194.8
     - 64.6

Every SKY130 fold of 4 or 5 rows lands within 0.1 degree of the others, and the fold of 3 rows, with the least weighted wiring, is 0.6 degree lower, so the taps and ``vinn`` no longer decide there. The other nets of the op-amp (``x1``, ``da``, ``tail``) and the drain junctions weigh as much (design review B18). On SG13G2 the string in 4 rows with ``source`` beside ``bias`` gives both the smallest cell and the largest margin, so the same call list serves both kits.

Sign-off
--------

``signoff run signoff/vga_KIT.toml`` holds the layout to the kit's DRC (KLayout's deck, and on SKY130 Magic's full rules), to LVS against ``build/KIT/vga.spice`` and to extraction with wire resistance, and then runs the VGA's eight benches at the four corners on the extracted netlist. Two planted faults damage a copy of the routed GDS, one cutting a signal trunk between its vias and one joining two trunks of neighbouring tracks, and LVS must fail on both. ``make check`` holds each of the sixteen primitives inside the block to its own call record, the folded string included.

The figures come from ``.ci/run`` on a clean clone of commit ``7f39b1b``, whose layout the later commits of this change left equal on both kits (a KLayout XOR of every layer found no difference). On SG13G2 two extractions of the same layout gave netlists with equal element counts and wiring but figures apart by up to 0.2 % (phase margin at ff_cold 64.587 and 64.454 degrees), so a later run can differ from these in the last digit shown. The SG13G2 benches of the later commits solve with KLU, which gives the same figures as the default solver on one netlist (design review F25).

.. list-table::
   :header-rows: 1

   * - Check
     - SKY130
     - SG13G2
   * - area of the cell's box
     - 26084 um2 (181.9 by 143.4 um, 1.27 times as wide as tall), 61664 before
     - 15767 um2 (141.9 by 111.1 um, 1.28 times as wide as tall), 38485 before
   * - DRC, LVS, extraction
     - pass
     - pass
   * - wiring capacitance that extraction adds
     - 1304.2 fF, 1828.5 before
     - 1427.4 fF, 2016.0 before
   * - planted faults caught by LVS
     - 2 of 2
     - 2 of 2
   * - ``lah::check``
     - 16 primitives clean
     - 16 primitives clean

Each net's extracted wiring in fF, against the one-row string of commit ``06d7ab5``:

.. list-table::
   :header-rows: 1

   * - Net
     - SKY130 now
     - SKY130 before
     - SG13G2 now
     - SG13G2 before
   * - ``vinn``
     - 94.7
     - 141.0
     - 122.8
     - 170.0
   * - ``t0``
     - 13.5
     - 9.0
     - 9.7
     - 7.0
   * - ``t1``
     - 21.9
     - 9.0
     - 17.3
     - 7.0
   * - ``t2``
     - 26.6
     - 9.0
     - 24.8
     - 7.0
   * - ``t3``
     - 26.9
     - 9.4
     - 22.1
     - 7.2
   * - ``t4``
     - 28.1
     - 9.4
     - 29.2
     - 7.2
   * - ``t5``
     - 27.9
     - 9.0
     - 24.4
     - 7.0
   * - ``t6``
     - 20.0
     - 9.0
     - 22.0
     - 7.0
   * - ``x1``
     - 89.8
     - 97.6
     - 80.3
     - 157.0
   * - ``da``
     - 75.2
     - 75.3
     - 59.5
     - 61.8
   * - ``vout``
     - 164.8
     - 158.8
     - 262.1
     - 275.3
   * - ``tail``
     - 237.7
     - 237.9
     - 153.3
     - 153.2

The rows on the extracted cell, at tt / ss_hot / ss_cold / ff_cold:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SKY130
     - SG13G2
   * - ``gain_step_1``
     - 2.7 to 3.3 dB
     - 2.865 / 2.867 / 2.866 / 2.863
     - 2.860 / 2.859 / 2.862 / 2.860
   * - ``gain_step_2``
     - 2.7 to 3.3 dB
     - 3.014 / 3.015 / 3.016 / 3.012
     - 3.007 / 3.005 / 3.011 / 3.009
   * - ``gain_step_3``
     - 2.7 to 3.3 dB
     - 2.935 / 2.935 / 2.939 / 2.935
     - 2.921 / 2.918 / 2.926 / 2.924
   * - ``gain_step_4``
     - 2.7 to 3.3 dB
     - 2.923 / 2.923 / 2.929 / 2.922
     - 2.903 / 2.898 / 2.911 / 2.907
   * - ``gain_step_5``
     - 2.7 to 3.3 dB
     - 2.966 / 2.965 / 2.976 / 2.968
     - 2.940 / 2.930 / 2.950 / 2.948
   * - ``gain_step_6``
     - 2.7 to 3.3 dB
     - 2.982 / 2.979 / 2.997 / 2.985
     - 2.953 / 2.937 / 2.969 / 2.966
   * - ``bandwidth``
     - at least 8 MHz
     - 12.75 / 10.13 / 14.43 / 17.32
     - 12.39 / 9.39 / 12.78 / 17.03
   * - ``phase_margin``
     - at least 55 degrees
     - 61.4 / 64.6 / 60.9 / 57.2
     - 71.5 / 75.6 / 71.2 / 64.6
   * - ``thd``
     - at most -45 dBc
     - -71.2 / -68.5 / -74.3 / -74.4
     - -57.8 / -56.3 / -60.4 / -59.0
   * - ``input_noise``
     - at most 20 nV/rtHz
     - 12.22 / 14.08 / 10.28 / 10.11
     - 16.02 / 18.54 / 14.29 / 13.32
   * - ``supply_current``
     - at most 800 uA
     - 360 / 355 / 340 / 363
     - 417 / 386 / 364 / 453
   * - ``offset_sigma``
     - at most 2 mV (stretch)
     - 2.036
     - 1.079
   * - ``psrr``
     - at least 40 dB (stretch)
     - 72.0 / 66.4 / 61.1 / 77.5
     - 63.8 / 52.2 / 55.0 / 70.3

Every binding row holds at the four CI corners on both kits. On SKY130 the phase margin fails the 55 degree row at ss, 85 C, 1.62 V with low resistor and capacitor corners, a crossing outside CI. The SKY130 phase margin rose from 52.6 to 57.2 degrees at ff_cold and from 56.2 to 60.9 at ss_cold. It is still short of the 58 degree target of the plan at ff_cold, which the next step, sizing the VGA against its own layout, must reach. The SKY130 offset sigma is 2.036 mV against the 2 mV stretch row, which gates nothing and which sign-off prints as missed (1.786 mV on the one-row layout). The area stretch row of 10000 um2 is missed on both kits.

A second simulation of the loop, broken by an inductor of 1 MH between ``vout`` and ``vfb`` with the test signal fed into ``vfb`` through 1 F, was run on the extracted netlists of that CI run (copies of sign-off's own ``loop`` decks, not in CI). It gives 59.8 / 63.0 / 59.2 / 55.5 degrees at tt / ss_hot / ss_cold / ff_cold on SKY130 and 70.4 / 74.8 / 70.3 / 63.1 on SG13G2, 0.8 to 1.7 degrees below the probe's figures, as on the one-row layout. The inductor leaves the string unloaded at ``vout`` and fixed at ``vfb``, which the probe does not, so the two agree only to a degree or two.

``make wiring`` compares the extracted capacitance of ``vfb``, ``vout`` and ``vinn`` with an estimate from their drawn shapes, on both kits. On SKY130 extraction gives 14.02 fF on ``vfb`` against an estimate of 11.35 fF, 164.80 against 147.04 fF on ``vout`` and 94.71 against 86.27 fF on ``vinn``. On SG13G2 it gives 13.88 against 13.76 fF, 262.11 against 236.73 fF and 122.83 against 120.29 fF. Every ratio lies between 1.01 and 1.24, inside the check's bound of 0.67 to 1.5. On SKY130 the estimate puts ``tail`` at 148.3 fF against 237.7 fF extracted, a ratio of 1.60 outside the bound. ``tail`` is also the net of the input pair's n-well, and the estimate takes no well capacitance, which is the likely cause but was not traced. ``make wiring`` does not hold ``tail``.
