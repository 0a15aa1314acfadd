Mirror ``tail`` datasheet
=========================

Cell ``tail`` is the library's example current mirror: one NMOS reference unit and four output units, each one finger 1 um wide and 1 um long, drawn ``OOROO`` about one centroid, with one dummy finger at each row end and a ptap guard ring on ``vss``. The call list is ``design/examples/example.tcl``. On SKY130 the device is ``sky130_fd_pr__nfet_01v8`` and on SG13G2 ``sg13_lv_nmos``.

Ports
-----

Every port is one metal 2 pin at the cell's top or bottom edge, and carries the cell's only label of its net. The pin of ``out`` jumps the source track on metal 3.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
     - Pin
   * - ``ref``
     - reference drain, joined to every gate inside the cell
     - top, from the gate track
   * - ``out``
     - output drain, four times the reference current
     - bottom
   * - ``s``
     - common source
     - bottom
   * - ``vss``
     - p-substrate, guard ring and dummies
     - top, from the guard ring

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``e436394``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, which both ended SIGNOFF PASS, and its ``make check``, both on the cells that its ``make example edges`` built. On SKY130 DRC ran the kit's KLayout deck and Magic's full rules, and on SG13G2 the kit's KLayout deck. LVS ran Magic's extraction and netgen on both kits. The area is the bounding box of the cell's layout. Wiring capacitance is the total of the extracted netlist's capacitors (parasitics ``c``). No bench measures the mirror yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - DRC
     - no violation
     - no violation
   * - LVS
     - 2 devices and 4 ports match
     - 2 devices and 4 ports match
   * - area
     - 100.16 um2
     - 94.539 um2
   * - wiring capacitance, all nets
     - 11.94 fF
     - 11.62 fF
   * - ``ref`` / ``out``
     - 6.719 / 5.031 fF
     - 6.264 / 6.301 fF
   * - ``lah::check``
     - clean, R and O centroids 0.0 nm from the centre, 4 pins for the 4 ports
     - clean, R and O centroids 0.0 nm from the centre, 4 pins for the 4 ports

Each net's figure is its total over every capacitor of the extracted netlist that touches it, coupling capacitors included, summed from the netlist that signoff wrote.
