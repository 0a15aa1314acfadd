Array ``cdac`` datasheet
========================

Cell ``cdac`` is the library's example capacitor array: six binary-weighted bits and one terminating unit, 64 unit MIM capacitors of 4 um by 4 um on 8 by 8 cells, arranged about one centre, with one complete ring of dummy units. The call list is ``design/examples/example.tcl``. On SKY130 the device is ``sky130_fd_pr__cap_mim_m3_1`` and on SG13G2 ``cap_cmim``.

Ports
-----

Every port is one metal 2 pin at the cell's top edge, and carries the cell's only label of its net. A stack of vias takes each net up from its spine, or from the top plate bars for ``top``, to its pin, and the pins of the bits, ``bt`` and ``vss`` have stacks of one shape.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
     - Pin
   * - ``top``
     - the common top plates
     - top, at the right
   * - ``b0`` to ``b5``
     - bottom plates of bit 0 (1 unit) to bit 5 (32 units)
     - top, at the left
   * - ``bt``
     - bottom plate of the terminating unit
     - top, at the left
   * - ``vss``
     - both plates of every dummy unit
     - top, at the left

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``e436394``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, its ``make check`` and its ``make crosscheck``. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. The cell is extracted with wiring capacitance (parasitics ``c``).

The bench ``cdac`` (``benches/cdac_weights.tcl``) holds ``top`` at 0 V, drives one bottom plate at a time with 1 V at 1 MHz, and takes each bit's capacitance from the current into ``top``. A bit's weight is its capacitance over the sum of all bits and ``bt``, and its error is that weight less its binary weight, in % of full scale. The limit of the stretch row ``cdac_weight_error`` gates nothing.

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
     - 7 devices and 9 ports match
     - 7 devices and 9 ports match
     -
   * - area
     - 7855.3 um2
     - 7255.9 um2
     -
   * - wiring capacitance, all nets
     - 559.8 fF
     - 438.1 fF
     -
   * - ``weight_err_pct_fs`` at tt
     - 0.0444 % (bit 5)
     - 0.0282 % (bit 5)
     -
   * - ``weight_err_pct_fs`` at ss_hot
     - 0.0384 % (bit 5)
     - 0.0257 % (bit 5)
     -
   * - ``weight_err_pct_fs`` at ff_cold
     - 0.0517 % (bit 5)
     - 0.0312 % (bit 5)
     - at most 0.1 % (stretch)
   * - ``lah::check``
     - clean, bits 1 to 5 on the centre, bit 0 and the terminating unit in cells next to it, 9 pins for the 9 ports
     - clean, the same
     -

At tt on SKY130 the bench found 36.91 fF for bit 0 and 1176.87 fF for bit 5, and on SG13G2 25.13 fF and 802.21 fF. Bit 5 is light by 0.044 % of full scale on SKY130 and 0.028 % on SG13G2, and bit 4 heavy by 0.023 % and 0.015 %. The error grows where the MIM capacitance is low (ff_cold) against the same extracted wiring, so it comes from the wiring.

The weights are worked out a second time by ``tests/crosscheck_cdac.tcl`` in ``make crosscheck``. It takes each MIM device of the extracted netlist at the capacitance of the kit model's formula for its W and L, adds every wiring capacitor between a bit's net and ``top``, and sums each bit. At tt it agreed with the bench on every bit to the printed digit, 0.044427 % on SKY130 and 0.028202 % on SG13G2. Its tolerance is 2 % of the larger figure plus 0.0005 points.
