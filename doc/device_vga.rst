Single devices of the VGA
=========================

The example call list ``design/examples/example.tcl`` builds four single devices of the VGA with ``lah::device``, each in a cell of its own: a gain switch ``sw``, the second-stage NMOS ``drive``, the nulling resistor ``rz`` and the Miller capacitor ``cc``. Their sizes are those of the VGA's sizing script, which the call list reads from ``build/KIT/vga.params.tcl`` through ``lah::params vga``. The VGA's own datasheet is ``doc/vga.rst``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Part of the VGA
     - Nodes in ``design/vga/vga.sp``
   * - ``sw``
     - one of the seven gain switches ``sw0`` to ``sw6``, each between one tap of the feedback string and the op-amp's inverting input
     - ``d`` on a tap ``tK``, ``g`` on ``selK``, ``s`` on ``vinn``, body on ``vss``
   * - ``drive``
     - the second stage, an NMOS common source
     - ``d`` on ``vout``, ``g`` on ``x1`` (the first stage's output), ``s`` and body on ``vss``
   * - ``rz``
     - the nulling resistor in series with Cc
     - ``p`` on ``x1``, ``n`` on ``cz``
   * - ``cc``
     - the Miller capacitor
     - ``top`` on ``cz``, ``bottom`` on ``vout``

Calls and sizes
---------------

The calls below are the ones that the call records ``build/KIT/NAME.lah`` hold, with the sizing script's values filled in. Each transistor and the resistor also take ``lah::guard NAME -ring ptap``, a p-tap ring on ``vss`` that ties their body. The capacitor takes no ring. No device has dummies.

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - ``sw``
     - ``lah::device sw -dev nfet_01v8_lvt -w 13 -l 0.15 -nf 1``, 1 finger of 13/0.15 um ``sky130_fd_pr__nfet_01v8_lvt``
     - ``lah::device sw -dev nfet_01v8_lvt -w 9.5 -l 0.13 -nf 2``, 2 fingers of 9.5/0.13 um ``sg13_lv_nmos``
   * - ``drive``
     - ``lah::device drive -dev nfet_01v8_lvt -w 5 -l 0.5 -nf 5``, 5 fingers of 5/0.5 um ``sky130_fd_pr__nfet_01v8_lvt``
     - ``lah::device drive -dev nfet_01v8_lvt -w 5 -l 0.5 -nf 20``, 20 fingers of 5/0.5 um ``sg13_lv_nmos``
   * - ``rz``
     - ``lah::device rz -dev res_high_po -w 1.41 -l 6.87``, 1 strip of 1.41 by 6.87 um ``sky130_fd_pr__res_high_po_1p41``
     - ``lah::device rz -dev res_high_po -w 1 -l 7.14``, 1 strip of 1 by 7.14 um ``rppd``
   * - ``cc``
     - ``lah::device cc -dev cap_mim_m3_1 -w 10 -l 10 -count 5``, 5 units of 10 by 10 um ``sky130_fd_pr__cap_mim_m3_1`` in one row
     - ``lah::device cc -dev cap_mim_m3_1 -w 8.17 -l 8.17 -count 10``, 10 units of 8.17 by 8.17 um ``cap_cmim`` in two rows of five

The sizing report that the same build printed gives the reason for each size. The switch has 117 Ohm at tt and 296 Ohm at ss_hot on SKY130, and 90 Ohm at tt and 288 Ohm at ss_cold on SG13G2, where each kit has its worst corner. The drive gives gm2 of 2.298 mS (SKY130) and 3.739 mS (SG13G2) at 220 uA. Rz is 1860 Ohm for the 1861 Ohm that the script asked on SKY130 and 1904 Ohm for 1904 Ohm on SG13G2, and Cc is 1.030 pF and 1.014 pF.

Ports and pins
--------------

Every port is one metal 2 pin at the cell's top or bottom edge, and carries the cell's only label of its net. A transistor is drawn as a row of fingers with its gate track above the row and its drain and source tracks below, so the pin of ``d`` jumps the source track on metal 3. The resistor leaves from its end heads through via1 to the nearer edge, as a string of one unit does. The capacitor is drawn as a capacitor array of one bit without dummies, and a stack of vias takes each plate to its pin at the top edge.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
     - Pin
   * - ``sw``, ``drive``
     - ``d``
     - drain
     - bottom, jumped on metal 3
   * - 
     - ``g``
     - gate
     - top
   * - 
     - ``s``
     - source
     - bottom
   * - 
     - ``vss``
     - body, p-tap guard ring
     - top, from the guard ring
   * - ``rz``
     - ``p``
     - one end
     - bottom
   * - 
     - ``n``
     - the other end
     - top
   * - 
     - ``vss``
     - body, p-tap guard ring
     - top, from the guard ring
   * - ``cc``
     - ``top``
     - top plates
     - top, at the right
   * - 
     - ``bottom``
     - bottom plates
     - top, at the left

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``e436394``: its build log, its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, and its ``make check``. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. Wiring capacitance is the total of the extracted netlist's capacitors (parasitics ``c``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - SKY130
     - SG13G2
   * - ``sw``
     - DRC
     - no violation
     - no violation
   * - 
     - LVS
     - 1 device and 4 ports match
     - 1 device and 4 ports match
   * - 
     - area
     - 65.142 um2
     - 65.498 um2
   * - 
     - wiring capacitance, all nets
     - 6.50 fF
     - 6.59 fF
   * - 
     - ``lah::check``
     - clean, 1 finger, ring closed, 4 pins for the 4 ports
     - clean, 2 fingers, ring closed, 4 pins for the 4 ports
   * - ``drive``
     - DRC
     - no violation
     - no violation
   * - 
     - LVS
     - 1 device and 4 ports match
     - 1 device and 4 ports match
   * - 
     - area
     - 95.220 um2
     - 300.59 um2
   * - 
     - wiring capacitance, all nets
     - 13.58 fF
     - 43.19 fF
   * - 
     - ``lah::check``
     - clean, 5 fingers, ring closed, 4 pins for the 4 ports
     - clean, 20 fingers, ring closed, 4 pins for the 4 ports
   * - ``rz``
     - DRC
     - no violation
     - no violation
   * - 
     - LVS
     - 1 device and 3 ports match
     - 1 device and 3 ports match
   * - 
     - area
     - 49.868 um2
     - 34.027 um2
   * - 
     - wiring capacitance, all nets
     - 2.37 fF
     - 2.39 fF
   * - 
     - ``lah::check``
     - clean, a string of 1 unit from ``p`` to ``n``, ring closed, 3 pins for the 3 ports
     - clean, the same
   * - ``cc``
     - DRC
     - no violation
     - no violation
   * - 
     - LVS
     - 1 device and 2 ports match
     - 1 device and 2 ports match
   * - 
     - area
     - 959.77 um2
     - 1488.5 um2
   * - 
     - wiring capacitance, all nets
     - 80.82 fF
     - 36.59 fF
   * - 
     - ``lah::check``
     - clean, 5 units of ``bottom``, 2 pins for the 2 ports
     - clean, 10 units of ``bottom``, 2 pins for the 2 ports

The device count of LVS is that of the schematic, where a transistor or a capacitor is one instance with ``m`` equal to its fingers or units.

Values of Rz and Cc
-------------------

The call prints the value that it realises, from the kit's resistor table for a resistor and from the kit's MIM model at tt for a capacitor. The build log of the run holds these lines. ``tests/device.test`` compares each printed value with an ngspice run of the cell's schematic at tt, within 1 %, and passed all 69 of its cases in the run and again for this page (``tclsh tests/all.tcl device.test`` on the same commit). The test prints pass or fail but not the simulated value, so the simulated values below come from a short run of the test's own deck, written by a copy of the test's procedure and run in ngspice 45 with the same models (``sky130.lib.spice tt`` on SKY130, ``cornerRES.lib res_typ`` and ``cornerCAP.lib cap_typ`` on SG13G2).

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - ``rz`` as printed
     - 1860.1 Ohm
     - 1904.4 Ohm
   * - ``rz``, ngspice on the schematic at tt
     - 1860.101 Ohm
     - 1904.431 Ohm
   * - ``cc`` as printed
     - 1.03 pF
     - 1.014 pF
   * - ``cc``, ngspice on the schematic at tt
     - 1.030225 pF
     - 1.014305 pF
   * - ``cc``, ngspice on the extracted netlist at tt
     - 1.082174 pF
     - 1.021577 pF

The printed lines are ``lah::device rz: 1 strip of sky130_fd_pr__res_high_po_1p41, W 1.41 um, L 6.87 um, 1860.1 ohm`` and ``lah::device cc: 5 units of 10 by 10 um sky130_fd_pr__cap_mim_m3_1, 1.03 pF`` on SKY130, and ``lah::device rz: 1 strip of rppd, W 1 um, L 7.14 um, 1904.4 ohm`` and ``lah::device cc: 10 units of 8.17 by 8.17 um cap_cmim, 1.014 pF`` on SG13G2.

The last row comes from a short run of the same kind, made for this page with the same models, on the extracted netlist that signoff wrote in the run. It drives ``top`` and takes the current into a grounded ``bottom``, so it holds the MIM devices and the wiring between the plates but not the plates' capacitance to the substrate. The extracted ``rz`` holds one strip of the drawn W and L and no wire resistance, and was not simulated on its own.

Capacitance on the ports
------------------------

Each port's figure is its total over every capacitor of the extracted netlist that touches it, coupling capacitors included, summed from the netlist that signoff wrote. The device's own capacitances (junctions, gate and plates) are in its model and not in these figures. The node that each port takes in the VGA is given in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - ``sw`` ``d`` (a tap), all
     - 4.189 fF
     - 4.696 fF
   * - ``sw`` ``s`` (``vinn``), all
     - 4.306 fF
     - 4.840 fF
   * - ``sw`` ``d`` to ``s``
     - 2.497 fF
     - 3.735 fF
   * - ``drive`` ``g`` (``x1``), all
     - 3.893 fF
     - 14.011 fF
   * - ``drive`` ``d`` (``vout``), all
     - 8.993 fF
     - 28.060 fF
   * - ``rz`` ``p`` (``x1``), all
     - 1.187 fF
     - 0.444 fF
   * - ``rz`` ``n`` (``cz``), all
     - 1.193 fF
     - 0.469 fF
   * - ``cc`` ``top`` (``cz``), all
     - 60.312 fF
     - 18.540 fF
   * - ``cc`` ``bottom`` (``vout``), all
     - 72.452 fF
     - 25.320 fF
   * - ``cc`` ``top`` to ``bottom``
     - 51.949 fF
     - 7.271 fF

Seven switches share ``vinn``, so the switch cells alone put seven times the figure of ``s`` on it, 30.14 fF on SKY130 and 33.88 fF on SG13G2. At any code six switches are open, and each couples its tap to ``vinn`` through the wiring between ``d`` and ``s``, 6 times 2.497 fF (14.98 fF) on SKY130 and 6 times 3.735 fF (22.41 fF) on SG13G2.

The wiring between the plates of ``cc`` stands in parallel with Cc. It is 5.0 % of the printed value on SKY130 and 0.72 % on SG13G2, which the run of the extracted netlist above shows again. The rest of each plate's figure is to the substrate, 8.363 fF from ``top`` and 20.503 fF from ``bottom`` on SKY130, and 11.268 fF and 18.048 fF on SG13G2.

On SG13G2 the gate of ``drive`` couples 9.298 fF to ``vss``, against 1.860 fF on SKY130, in the same way as the large gate of the edge cell ``dmax_nmos`` (``doc/edges.rst``). The extracted ``rz`` on SG13G2 also holds a floating net at its strip, tied to ground through 1e15 Ohm, with 1.483 fF to ``vss`` and 0.047 fF to each end. Those 0.047 fF are in the figures of ``p`` and ``n`` above.

Limits of this datasheet
------------------------

- The figures are those of each device alone in its own cell. The VGA's layout is not built yet, so no figure here comes from the VGA's block.
- ``tests/device.test`` holds the printed values of Rz and Cc to the README and to ``doc/vga.rst``, not to this page.
- The sizing script takes Cc from ngspice runs of the kit's MIM model alone, so its model does not hold the extracted wiring between the plates, 5.0 % of Cc on SKY130 and 0.72 % on SG13G2.
