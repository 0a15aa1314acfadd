VGA layout
==========

The VGA's layout is built from its call list ``design/vga/vga.tcl`` by ``make vga``, on both kits from the same list. The list takes every size from the sizing script's parameters (``build/KIT/vga.params.tcl``) and ends with ``lah::block vga``, which holds each primitive to the kit netlist ``build/KIT/vga.spice``, places the sixteen primitives in five rows and routes them. The build writes ``build/KIT/gds/vga.gds``, the block's record ``build/KIT/vga.lah`` and the primitives' own cells in ``build/KIT/vga/``.

.. image:: vga_sky130.png
   :alt: the VGA's layout on SKY130, 629 by 98 um

.. image:: vga_sg13g2.png
   :alt: the VGA's layout on SG13G2, 439 by 88 um

The pictures, SKY130 above and SG13G2 below, are written by ``doc/layout_png.py`` from the built GDS with KLayout's layout view, and committed with it::

   $PYTHON_EXE doc/layout_png.py build/sky130/gds/vga.gds vga doc/vga_sky130.png 2400
   $PYTHON_EXE doc/layout_png.py build/sg13g2/gds/vga.gds vga doc/vga_sg13g2.png 2400

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Row
     - Cells, left to right
     - Why there
   * - 1
     - ``bias``
     - The bias mirror takes ``ibias`` from the top channel and hands ``pb`` down to the channel below, where the tail mirror and the second stage's current source take it.
   * - 2
     - ``tail``, ``in``, ``source``, ``drive``
     - The input pair stands beside its tail source, so that ``tail`` (the tail's output and the pair's common source, also the pair's n-well) stays in the one channel below the row. ``source`` and ``drive`` put ``vout`` in that channel too, next to the Miller capacitor below.
   * - 3
     - ``load``, ``rz``, ``cc``
     - The first-stage load sits under the pair, so that ``da`` runs in the channel between them. ``rz`` and ``cc`` bring ``cz`` and ``vout`` up into that channel.
   * - 4
     - ``sw6`` to ``sw0``
     - Each switch stands with its drain over its tap of the string, so each tap is a straight metal 2 column with one via.
   * - 5
     - ``fb``
     - The string is the widest cell (97 units of 5.73 um, 616 um with its dummies and ring on SKY130, 97 units of 4 um on SG13G2). At the bottom no net of the op-amp has to cross it. Its call takes ``-pins top``, so every tap leaves at the top edge.

Channels and nets
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Channel
     - Nets besides the ``vdd`` and ``vss`` rails
   * - above row 1
     - ``ibias`` (port)
   * - rows 1 and 2
     - ``pb``, ``vinn`` and ``x1`` (the pair's gate A and drain B)
   * - rows 2 and 3
     - ``tail``, ``da``, ``vcm`` (port), ``vout`` (port), ``cz``
   * - rows 3 and 4
     - ``x1``, ``sel0`` to ``sel6`` (ports)
   * - rows 4 and 5
     - ``vinn``, the taps ``t0`` to ``t6``, ``vin`` and ``vfb`` (ports)
   * - below row 5
     - rails only

``x1`` and ``vinn`` reach two channels each, and each has a spine just right of the rows it crosses (``x1`` right of rows 2 and 3, ``vinn`` right of rows 2 to 4). ``vfb`` leaves at the right edge and ``vout`` at the left, so the two ports that the level above joins never share a channel.

The build prints the tracks of every channel and the branch of every matched net. On SKY130 ``da`` and ``db`` (``x1``) have branches of 3.315 um each, ``ga`` (``vinn``) and ``gb`` (``vcm``) 4.005 um each, and the seven taps 0.785 um each. On SG13G2 they are 1.425, 1.925 and 0.385 um. The pair's two gates and two drains carry different wiring beyond their branches, because the circuit joins them to different nets.

Sign-off
--------

``signoff run signoff/vga_KIT.toml`` holds the layout to the kit's DRC (KLayout's deck, and on SKY130 Magic's full rules), to LVS against ``build/KIT/vga.spice`` and to extraction with wire resistance, and then runs the VGA's eight benches at the four corners on the extracted netlist. Two planted faults damage a copy of the routed GDS, one cutting a signal trunk between its vias and one joining two trunks of neighbouring tracks, and LVS must fail on both. ``make check`` holds each of the sixteen primitives inside the block to its own call record.

The figures come from ``.ci/run`` on a clean clone of commit ``1b938be``.

.. list-table::
   :header-rows: 1

   * - Check
     - SKY130
     - SG13G2
   * - area of the cell's box
     - 61664 um2 (629 by 98 um)
     - 38485 um2 (439 by 88 um)
   * - DRC, LVS, extraction
     - pass
     - pass
   * - wiring capacitance that extraction adds
     - 1828.5 fF
     - 2016 fF
   * - planted faults caught by LVS
     - 2 of 2
     - 2 of 2
   * - ``lah::check``
     - 16 primitives clean
     - 16 primitives clean

The rows on the extracted cell, at tt / ss_hot / ss_cold / ff_cold:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SKY130
     - SG13G2
   * - ``gain_step_1``
     - 2.7 to 3.3 dB
     - 2.873 / 2.874 / 2.874 / 2.873
     - 2.862 / 2.861 / 2.864 / 2.863
   * - ``gain_step_2``
     - 2.7 to 3.3 dB
     - 3.021 / 3.022 / 3.024 / 3.021
     - 3.008 / 3.006 / 3.012 / 3.010
   * - ``gain_step_3``
     - 2.7 to 3.3 dB
     - 2.942 / 2.942 / 2.946 / 2.943
     - 2.920 / 2.917 / 2.926 / 2.923
   * - ``gain_step_4``
     - 2.7 to 3.3 dB
     - 2.921 / 2.922 / 2.927 / 2.920
     - 2.911 / 2.905 / 2.918 / 2.916
   * - ``gain_step_5``
     - 2.7 to 3.3 dB
     - 2.974 / 2.972 / 2.984 / 2.977
     - 2.939 / 2.929 / 2.951 / 2.947
   * - ``gain_step_6``
     - 2.7 to 3.3 dB
     - 2.992 / 2.988 / 3.007 / 2.997
     - 2.953 / 2.936 / 2.969 / 2.966
   * - ``bandwidth``
     - at least 8 MHz
     - 13.16 / 10.43 / 14.96 / 17.98
     - 12.65 / 9.53 / 13.06 / 17.53
   * - ``phase_margin``
     - at least 55 degrees
     - 57.3 / 60.6 / 56.2 / 52.6
     - 65.7 / 70.8 / 65.2 / 57.5
   * - ``thd``
     - at most -45 dBc
     - -71.7 / -69.1 / -74.1 / -74.2
     - -58.0 / -56.5 / -60.6 / -59.2
   * - ``input_noise``
     - at most 20 nV/rtHz
     - 12.23 / 14.09 / 10.29 / 10.11
     - 16.04 / 18.57 / 14.31 / 13.34
   * - ``supply_current``
     - at most 800 uA
     - 357 / 352 / 337 / 360
     - 402 / 374 / 350 / 434
   * - ``offset_sigma``
     - at most 2 mV (stretch)
     - 1.786
     - 1.112
   * - ``psrr``
     - at least 40 dB (stretch)
     - 67.8 / 64.3 / 60.2 / 70.0
     - 63.5 / 51.5 / 54.2 / 69.9

On SKY130 the phase margin misses the 55 degree row at ff_cold, where the schematic keeps 73.0 degrees, and it stands in ``signoff/pending``. Studies on the extracted netlist (design review B18) put about 13 degrees of the loss on wiring capacitance, most of it inside the cells and beside the rails rather than on the trunks, and about 3 degrees on the drain junctions, which the schematic does not model. The inverting input ``vinn`` weighs most, with 141 fF of wiring. Every other row holds on both kits. The SKY130 offset sigma, 2.012 mV on the schematic, meets its stretch row on the extracted cell.

``make wiring`` compares the extracted capacitance of ``vfb``, ``vout`` and ``vinn`` with an estimate from their drawn shapes. On SKY130 extraction gives 5.377 fF on ``vfb`` against an estimate of 4.620 fF, 158.8 against 141.3 fF on ``vout`` and 141.0 against 124.8 fF on ``vinn``, so every ratio lies between 1.12 and 1.16, inside the check's bound of 0.67 to 1.5. The comparison runs on SKY130 only.
