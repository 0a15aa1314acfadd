Mirror ``tail`` datasheet
=========================

Cell ``tail`` is the library's example current mirror: one NMOS reference unit and four output units, each one finger 1 um wide and 1 um long, drawn ``OOROO`` about one centroid, with one dummy finger at each row end and a ptap guard ring on ``vss``. The call list is ``design/examples/example.tcl``. On SKY130 the device is ``sky130_fd_pr__nfet_01v8`` and on SG13G2 ``sg13_lv_nmos``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``ref``
     - reference drain, joined to every gate inside the cell
   * - ``out``
     - output drain, four times the reference current
   * - ``s``
     - common source
   * - ``vss``
     - p-substrate, guard ring and dummies

Results
-------

The figures below come from ``.ci/run`` on a clean clone of commit ``f343bc8``: its ``signoff run`` of ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``, and its ``make check``, both on the cells that its ``make example edges`` built. Both runs ended SIGNOFF OPEN, with DRC, LVS, extraction and the planted faults passed and only the rows of primitives not built yet open. No bench measures the mirror yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - DRC
     - no violation (KLayout deck and Magic full rules)
     - no violation
   * - LVS
     - 2 devices and 4 ports match
     - 2 devices and 4 ports match
   * - area
     - 82.198 um2
     - 78.391 um2
   * - wiring capacitance, all nets
     - 11.29 fF
     - 11.14 fF
   * - ``lah::check``
     - clean, R and O centroids 0.0 nm from the centre
     - clean, R and O centroids 0.0 nm from the centre
