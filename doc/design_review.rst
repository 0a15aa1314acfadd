Design review
=============

This table holds every failing case found in the plan, its severity, the fix and the test or run that must show the fault is gone. Findings 1 to 10 come from the first review of the plan. R2-1 and R2-2 come from a second review, which read the plan and the specification and simulated nothing. A row whose part is not built yet says so, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 27 5

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - A 10 kOhm feedback string of 181 units needs 55 Ohm units, below the smallest SKY130 ``res_xhigh_po`` unit of 208 Ohm. One strip per unit gives a 37.7 kOhm string and about 30 degrees of phase margin.
     - high
     - 97 units of about 104 Ohm in ``res_high_po`` (SKY130) and ``rppd`` (SG13G2). The sizing script computes each unit from the kit model with heads and capacitance, and stops on a unit below the smallest drawable value.
     - the sizing report of each kit; a tcltest that the sizing script refuses a too-small unit; ``loop`` at code 0 on the extracted cell at every corner
     - not built
   * - 2
     - Tian's probe needs the loop broken in series, but the whole loop lies inside the flat extracted cell, so ``loop`` cannot measure ``pm_deg``.
     - high
     - Port ``vfb`` at the top of the string, joined to ``vout`` by the bench through the probe and by a wire at the level above.
     - ``loop`` on the extracted cell of both kits; the probe on a two-pole macromodel returns its known phase margin
     - not built
   * - 3
     - With N = 181 a unit 50 % longer moves no step past 3.18 dB, so the planted fault cannot fail its row.
     - high
     - N = 97 with taps 49 41 33 26 20 15 11 and a worst rounding error of 0.11 dB. A unit 50 % longer between taps 11 and 15 moves step 6 to about 3.4 dB.
     - ``[[fault]]`` with ``fails = "spec:gain_step_6"`` on both kits; a tcltest of the sizing script's printed fault shift
     - not built
   * - 4
     - A two-pole phase margin budget leaves out C1, the mirror pole, the string's capacitance and the switch's on-resistance at ss_cold, and the margin falls to 48 to 54 degrees.
     - high
     - Rz for a left-half-plane zero near the output pole. Every pole and zero in the sizing model, the switch sized at ss_cold, at least 60 degrees in the model at tt, ss_cold and ff_cold.
     - sizing report; ``loop`` at code 0 on the extracted cell at every corner
     - not built
   * - 5
     - The d_cosim decoder holds its outputs at 0 V in operating-point, AC and noise analyses, and takes the first node of a bracket list as the MSB.
     - high
     - Native XSPICE gates for the decoder in op, AC and noise benches, d_cosim only in transient benches with the code applied after t = 0. Every bench stops unless exactly the intended select is high.
     - a bench that prints the seven select voltages at code 6; a bit-order test (code 1 lights ``sel1``)
     - not built
   * - 6
     - Flicker noise dominates at 1 MHz on SKY130, and a 4/1 um NMOS load gives 22 nV/rtHz at ``vin`` against the 20 nV/rtHz row.
     - medium
     - First-stage load of at least 16 um2 per side, flicker noise taken from ngspice noise runs of the kit models in the sizing script.
     - ``noise`` at code 6 on the extracted cell at every corner; the sizing figure compared once with a ``.noise`` run of the first stage
     - not built
   * - 7
     - A 1:1 mirror cannot put reference and output on one centroid in a row.
     - medium
     - Ratios are drawn in units and refused where no common centroid exists. The first-stage load is a 2:2 mirror drawn ABBA. The pair already refuses a pattern whose A and B centroids differ.
     - for the pair, ``tests/pattern.test`` (``AB``, ``BA``, ``ABAB``, ``AABB`` refused, ``ABBA`` and ``BAAB`` accepted); for the mirror, tcltests that 1:1 and 1:3 are refused and 2:2 and 1:4 centroided
     - pair built, mirror not built
   * - 8
     - Planted as a failing build, the ``nokit`` fault is a crash to signoff and not a catch. A dummy removed from the call list also leaves the call record, so nothing is caught.
     - medium
     - The three library faults are ``command``/``says`` entries whose build step damages the copy and leaves the call list as it is.
     - ``signoff run --only faults`` on ``prims_*``
     - not built
   * - 9
     - Dummies tied to ``vdd`` inside an n-well on the common source forward-bias their junctions by 0.4 to 0.55 V.
     - medium
     - Dummies tie gate, source, drain and body to the net of their own well, which is the guard ring's net. A metal 1 plate joins each row end's dummies to the ring.
     - ``tests/dummies.test`` (a pair on ``-net tail`` built and extracted on both kits has every dummy terminal on ``tail`` and none on ``vdd``); LVS of pair ``in`` in ``signoff run`` on both ``prims`` configurations; the VGA's ``supply`` bench, not built yet
     - built for the pair
   * - 10
     - An even-sized capacitor array can never put a one-unit bit on its centre, so a one-grid-step centroid rule fails every such array.
     - medium
     - Bits of two or more units must sit on the centre. A one-unit bit and the terminating unit sit in a unit cell next to it.
     - tcltests of the centroid rule on a 6-bit array, passing and failing
     - not built
   * - R2-1
     - The corner crossings outside CI run only the shortest bench, ``supply``, which no capacitance or slow gm affects. Slow transistors with low R and C, with gm1, gm2, Rz and Cc each 15 % low, lose about 10 degrees of phase margin to 50 degrees, below the 55 degree row, and nothing shows it.
     - high
     - Every crossing runs every bench that feeds a binding row (``gain``, ``bw``, ``loop``, ``thd``, ``noise``, ``supply``) on the extracted cell, once before the corners are closed. The rule stands in the reason of the pending row ``lahprims:study:crossings``.
     - the crossing study of each block, not run yet
     - not built
   * - R2-2
     - A capacitor array built with part or all of its dummy ring missing passes every check. The ``dummy`` rule counts gates at row ends, ``centroid`` sees only active units, ``ring`` sees only tap rings, LVS drops the dummies and extraction gives edge units their drawn size.
     - medium
     - The ``dummy`` rule also holds a capacitor array to K complete rings of unit-size dummies with both plates tied to the intended net. The rule stands in the reason of the pending row ``lahprims:check:lah_check``.
     - a ``lah::check`` test with one dummy unit removed, not written yet
     - not built
