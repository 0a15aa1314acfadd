VGA datasheet
=============

The VGA is one single-ended half of the pseudo-differential baseband path of a 2.4 GHz direct-conversion receiver. It is an inverting amplifier around a two-stage Miller op-amp with a PMOS input pair. A string of 97 equal resistor units runs from ``vin`` to ``vfb``, and code K joins the tap n_K units from ``vin`` to the op-amp's inverting input through an NMOS switch, so the gain is (97 - n_K)/n_K with n = 49, 41, 33, 26, 20, 15 and 11 for codes 0 to 6. The ports are listed in the README. The figures below are on the schematic. The layout, its floorplan and the rows on the extracted cell of both kits are in the VGA layout page (``doc/vga_layout.rst``).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Part
     - SKY130
     - SG13G2
   * - input pair, n-well on its common source
     - 14 + 14 fingers of 10/0.5 um ``pfet_01v8_lvt``
     - 8 + 8 fingers of 5/0.5 um ``sg13_lv_pmos``
   * - tail, mirrored from the bias diode
     - 1:6 units of 17.5/1 um ``pfet_01v8``, 120 uA
     - 6:36 units of 9.5/0.5 um ``sg13_lv_pmos``, 120 uA
   * - first-stage load, a mirror
     - 2:2 units of 8/2 um ``nfet_01v8_lvt``
     - 4:4 units of 8/1 um ``sg13_lv_nmos``
   * - second stage
     - 5 fingers of 5/0.5 um ``nfet_01v8_lvt``
     - 20 fingers of 5/0.5 um ``sg13_lv_nmos``
   * - second-stage source, 220 uA
     - 11 units of the tail's
     - 66 units of the tail's
   * - bias mirror, from the 10 uA into ``ibias``
     - 1:2 of 3.5/1 um ``nfet_01v8``
     - 1:2 of 3/1 um ``sg13_lv_nmos``
   * - Rz
     - 1.41/6.87 um ``res_high_po``, 1860 Ohm
     - 1/7.14 um ``rppd``, 1904 Ohm
   * - Cc
     - 5 MIM units of 10 by 10 um, 1.030 pF
     - 10 MIM units of 8.17 by 8.17 um, 1.014 pF
   * - string unit
     - 5.73/0.55 um ``res_high_po``, 103.91 Ohm
     - 4/1.335 um ``rppd``, 104.02 Ohm
   * - switches
     - 13/0.15 um ``nfet_01v8_lvt``
     - 2 fingers of 9.5/0.13 um ``sg13_lv_nmos``
   * - ``vcm``
     - 0.70 V
     - 0.40 V

The sizing script ``design/vga/size.tcl`` chose every size above, and its reports are ``doc/vga_sizing_sky130.txt`` and ``doc/vga_sizing_sg13g2.txt``. Cc is set by the capacitor unit and a target of 1 pF. The input pair is sized for gm1 = 2 pi GBW Cc, with a GBW target of 125 MHz on SKY130 and 115 MHz on SG13G2, at half of a 120 uA tail. The second stage takes the load's Vgs at tt, so that its gate sits at the load's diode voltage and the op-amp has no systematic offset. Rz is 1.4 times (SKY130) and 2 times (SG13G2) (1 + C2/Cc)/gm2, which puts the nulling zero below the output pole. The switches are sized for 300 Ohm at their worst corner, which is ss_hot on SKY130 and ss_cold on SG13G2. Each device is split into fingers of at most 20 um on SKY130 and 10 um on SG13G2, near the width at which the gm/Id tables were taken.

The sizing model keeps every node of the op-amp and every unit of the string, and breaks the loop at ``vfb``. It takes each transistor's gm, gds and capacitances from the kit's gm/Id tables at its current density and corner, and each passive unit from an ngspice run of the kit model at the corner. The script stops when the model's phase margin at code 0 falls below 60 degrees at tt, ss_cold or ff_cold, or when a device loses its headroom at any corner.

Results
-------

The figures come from ``signoff run`` of ``signoff/vga_sky130.toml`` and ``signoff/vga_sg13g2.toml`` in ``.ci/run`` on a clean clone of commit ``12405d1``. Both ended SIGNOFF OPEN, because no row can be met on an extracted cell before the layout exists. Every binding row is met on the schematic at every corner on both kits.

.. list-table:: SKY130, schematic
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``gain_step_1`` to ``gain_step_6``
     - 2.7 to 3.3 dB
     - 2.882 to 3.032
     - 2.881 to 3.031
     - 2.883 to 3.043
     - 2.882 to 3.038
   * - ``bandwidth``, MHz
     - at least 8
     - 12.81
     - 10.17
     - 14.43
     - 17.39
   * - ``phase_margin``, degrees
     - at least 55
     - 76.15
     - 78.99
     - 77.34
     - 72.95
   * - ``thd``, dBc
     - at most -45
     - -74.10
     - -71.43
     - -74.92
     - -74.92
   * - ``input_noise``, nV/rtHz
     - at most 20
     - 11.67
     - 13.52
     - 9.76
     - 9.58
   * - ``supply_current``, uA
     - at most 800
     - 363.7
     - 358.2
     - 343.8
     - 367.7
   * - ``psrr`` (stretch), dB
     - at least 40
     - 68.98
     - 64.52
     - 59.98
     - 72.66

.. list-table:: SG13G2, schematic
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``gain_step_1`` to ``gain_step_6``
     - 2.7 to 3.3 dB
     - 2.875 to 3.025
     - 2.873 to 3.021
     - 2.877 to 3.028
     - 2.877 to 3.028
   * - ``bandwidth``, MHz
     - at least 8
     - 12.55
     - 9.54
     - 12.98
     - 17.23
   * - ``phase_margin``, degrees
     - at least 55
     - 76.97
     - 80.15
     - 77.12
     - 71.37
   * - ``thd``, dBc
     - at most -45
     - -58.18
     - -56.92
     - -60.20
     - -59.27
   * - ``input_noise``, nV/rtHz
     - at most 20
     - 15.73
     - 18.23
     - 14.03
     - 13.05
   * - ``supply_current``, uA
     - at most 800
     - 440.0
     - 405.3
     - 388.4
     - 484.4
   * - ``psrr`` (stretch), dB
     - at least 40
     - 62.34
     - 53.18
     - 54.92
     - 67.26

The input offset (stretch row, at most 2 mV) is 2.012 mV on SKY130 and 1.649 mV on SG13G2, the sigma of 40 mismatch samples at tt. The SKY130 figure misses the stretch row by 0.6 %, which is well inside the spread of a sigma taken from 40 samples, and it gates nothing. On SKY130 the netlist carries ``mult=`` beside each transistor's ``m=``, because the kit's models divide a device's mismatch by the root of ``mult``. With ``m=`` alone the same bench gave 10.2 mV. The area is given on the VGA layout page.

The supply current on SG13G2 runs 5 to 31 % above the 370 uA of the mirror ratios, because the tail and source devices at L 0.5 um copy the diode's current with the Vds of their own branch.

Second calculations
-------------------

Each figure that the benches compute beyond a plain measure is compared once with a second calculation, and the sizing model with the sized schematic. The tests are part of the README's test command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Test
   * - loop gain of the sizing model
     - ngspice AC of the same small-signal circuit, within 0.1 % and 0.05 degrees at three frequencies, and the unity-gain frequency within 0.5 % and phase margin within 0.3 degrees
     - ``tests/vga_model.test``
   * - gm1, phase margin and noise of the sizing report
     - ngspice runs of the sized schematic at tt: the input pair alone for gm1 (within 10 %), a loop broken by an inductor for the phase margin (within 15 degrees), and a ``.noise`` run at code 6 (within 20 %)
     - ``tests/vga_size.test``
   * - step 6 with one long unit, as the sizing report prints it
     - the ratio worked by hand from the printed unit values, within 0.0015 dB
     - ``tests/vga_size.test``
   * - ``pm_deg`` and ``ugf_mhz`` of Tian's probe
     - two-pole macromodels with phase margins worked out by hand, within 1 degree
     - ``tests/vga_loop.test``
   * - ``thd_dbc``
     - ngspice's ``fourier`` on the same waveform, and a pure tone with a known third harmonic
     - ``tests/vga_thd.test``
   * - ``step1_db`` to ``step6_db``
     - 20 log10 of the resistor ratios on an ideal op-amp stand-in
     - ``tests/vga_benches.test``

Against the benches at the four corners, the sizing model's phase margin is 7 to 10 degrees below the probe's on SKY130 and 2 to 4 degrees below it on SG13G2. Its bandwidth lies between 7 % below and 14 % above the bench's, and its noise within 3 % of the bench's on both kits.

Limits of this datasheet
------------------------

- No figure on this page is after extraction. The rows on the extracted cell are on the VGA layout page, where every binding row holds at the four CI corners on both kits. On SKY130 the phase margin fails the 55 degree row at ss, 85 C, 1.62 V with low resistor and capacitor corners, a crossing outside CI.
- Apart from that case, the corners outside CI were run on the schematic only, by the review in ``doc/review_vga_sizing.md``. They must run again on the extracted cell.
- On SKY130 a string unit of about 104 Ohm holds most of its resistance in its two contact heads, so one unit drawn 50 % longer moves step 6 only to 3.211 dB in the sizing model, short of the 3.3 dB limit. The planted fault of one long feedback unit therefore cannot fail ``gain_step_6`` on SKY130 as planned. It stands in ``signoff/pending`` and in ``doc/design_review.rst``.
- On SG13G2 the output's low swing has 62 mV over the second stage's saturation voltage at ss_hot in the sizing model, and ``vcm`` cannot rise, because the tail keeps only 44 mV over its own at ss_cold. The second review round found THD of -51.0 dBc at worst with ``vcm`` 50 mV low or high.
- The corners outside CI meet every binding row on the schematic, but on SKY130 at fs and 85 C the input pair keeps only about 0.08 V of Vsd over its Vdsat, where the sizing script holds the four CI corners to 0.2 V.
