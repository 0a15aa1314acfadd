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

FIGURES
