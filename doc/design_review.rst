Design review
=============

This table holds every failing case found in the plan, its severity, the fix and the test or run that must show the fault is gone. Findings 1 to 10 come from the first review of the plan. R2-1 and R2-2 come from a second review, which read the plan and the specification and simulated nothing. E1 to E8 come from pairs built at the edges of what each kit allows and from random legal pair calls (``make draw``), each held to the kit's DRC deck and LVS by ``signoff run --only drc,lvs,pex``, and E9 from a test of the SKY130 ring drawn in a fresh Magic session. S1 to S3 come from building the resistor string ``fb`` on both kits and holding it to DRC, LVS and the kit models. K1 comes from reasoning about ``lah::check``'s own rules, and K2 to K6 from a probe that damaged copies of the built cells ``in``, ``tail``, ``min_pfet_01v8``, ``min_nfet_01v8_lvt`` and ``long_pmos`` in 97 damaged copies of 55 kinds, across both kits, and ran ``lah::check`` on each. K7 to K11 come from a second probe of 156 cases on the string ``fb``, the array ``cdac`` and 17 further strings and arrays, each built on both kits. A row whose part is not built yet says so, and that part stands in ``signoff/pending``.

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
     - the sizing report of each kit; a tcltest that the sizing script refuses a too-small unit; ``loop`` at code 0 on the extracted cell at every corner. ``lah::resarray`` already sizes each unit from a table of the kit model's resistance against length, heads included, and refuses a unit below the shortest drawable unit with that unit's value (``tests/resarray.test``, resarray-2.4 to 2.6: 787.15 Ohm accepted and 787.14 Ohm refused for ``res_xhigh_po`` at 1.41 um, 104 Ohm refused for ``rppd`` at 1 um). The VGA's sizing script is not built.
     - unit refusal built, sizing not built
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
     - ``[[fault]]`` with ``fails = "spec:gain_step_6"`` on both kits; a tcltest of the sizing script's printed fault shift. ``lah::resarray`` turns the gains into these taps (``tests/resarray.test``, resarray-1.1 and 1.2: N = 97 with taps 49 41 33 26 20 15 11, a worst step error of 0.097 dB for the example's rounded gains and 0.113 dB for exact 3 dB steps; resarray-1.3 and 1.4: a bound of 0.0973 dB keeps N = 97 and 0.0972 dB moves to N = 126). The fault and the sizing script are not built.
     - taps built, fault not built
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
     - Ratios are drawn in units and refused where no common centroid exists. The first-stage load is a 2:2 mirror drawn ABBA. The pair already refuses a pattern whose A and B centroids differ. ``lah::mirror -centroid`` draws every ratio as a row that reads the same from both ends and refuses a ratio of two odd counts.
     - for the pair, ``tests/pattern.test`` (``AB``, ``BA``, ``ABAB``, ``AABB`` refused, ``ABBA`` and ``BAAB`` accepted); for the mirror, ``tests/mirror.test`` (mirror-1: 1:4 drawn ``OOROO``, 2:2 ``ROOR``, every ratio up to 12:12 without two odd counts a palindrome; mirror-2: 1:1, 1:3 and 3:5 refused, and on both kits a call list holding one of them writes nothing); cell ``tail`` (1:4) held to the ``centroid`` rule by ``make check`` and passing DRC, LVS and pex in ``signoff run`` on both ``prims`` configurations; ``lah::check`` on the VGA, not built yet
     - built for the pair and the mirror
   * - 8
     - Planted as a failing build, the ``nokit`` fault is a crash to signoff and not a catch. A dummy removed from the call list also leaves the call record, so nothing is caught.
     - medium
     - The three library faults are ``command``/``says`` entries whose build step damages the copy and leaves the call list as it is.
     - the ``[[fault]]`` entries ``dropped_dummy``, ``open_ring`` and ``nokit`` of both ``prims`` configurations (``tests/faults/``), each caught in ``signoff run`` on both kits; ``tests/check.test`` (check-2: a dummy deleted at each row end in turn; check-4: a gap in the guard ring and in the shield ring)
     - mended
   * - 9
     - Dummies tied to ``vdd`` inside an n-well on the common source forward-bias their junctions by 0.4 to 0.55 V.
     - medium
     - Dummies tie gate, source, drain and body to the net of their own well, which is the guard ring's net. A metal 1 plate joins each row end's dummies to the ring.
     - ``tests/dummies.test`` (a pair on ``-net tail`` built and extracted on both kits has every dummy terminal on ``tail`` and none on ``vdd``); LVS of pair ``in`` in ``signoff run`` on both ``prims`` configurations; the ``dummy`` rule of ``make check``, which holds the gate, source and drain of every dummy of every built cell to the guard ring's net; the VGA's ``supply`` bench, not built yet
     - built for the pair
   * - 10
     - An even-sized capacitor array can never put a one-unit bit on its centre, so a one-grid-step centroid rule fails every such array.
     - medium
     - Bits of two or more units must sit on the centre. A one-unit bit and the terminating unit sit in a unit cell next to it, within one unit pitch of the centre in x and in y.
     - ``tests/check.test`` (check-8: the centroid rule on plans of a 6-bit array of 8 by 8 units, which pass with every bit turned about the centre and with bit 0 and the terminating unit swapped, and fail with bit 0 in a corner, bit 0 one cell past the centre's cells, and a unit of bit 4 moved left or right); ``tests/caparray.test`` (the 6-bit plan of ``lah::caparray``, every bit of two units or more on the centre and bit 0 and the terminating unit in the cells next to it); ``tests/caparray_check.test`` on arrays built on both kits (clean arrays pass, a unit of bit 3 moved 40 nm passes and 50 nm fails); cell ``cdac`` held to the rule by ``make check`` on both kits
     - mended
   * - R2-1
     - The corner crossings outside CI run only the shortest bench, ``supply``, which no capacitance or slow gm affects. Slow transistors with low R and C, with gm1, gm2, Rz and Cc each 15 % low, lose about 10 degrees of phase margin to 50 degrees, below the 55 degree row, and nothing shows it.
     - high
     - Every crossing runs every bench that feeds a binding row (``gain``, ``bw``, ``loop``, ``thd``, ``noise``, ``supply``) on the extracted cell, once before the corners are closed. The rule stands in the reason of the pending row ``lahprims:study:crossings``.
     - the crossing study of each block, not run yet
     - not built
   * - R2-2
     - A capacitor array built with part or all of its dummy ring missing passes every check. The ``dummy`` rule counts gates at row ends, ``centroid`` sees only active units, ``ring`` sees only tap rings, LVS drops the dummies and extraction gives edge units their drawn size.
     - medium
     - The ``dummy`` rule also holds a capacitor array to K complete rings of unit-size dummies with both plates tied to the intended net. The rule is built in ``lah::check``.
     - ``tests/caparray_check.test`` (on arrays built on both kits, a corner dummy and a side dummy removed each fail ``dummy``, and a dummy on another net fails); cell ``cdac`` held to the rule by ``make check`` on both kits
     - mended
   * - E1
     - On SG13G2 every pair shorter than 0.5 um broke rule M1.b (metal 1 space 0.18 um). At short L the PCell's source and drain metal come within 0.04 um across and 0.09 um up of the gate contact's metal, which the library adds above the diffusion. ``lah::pair short -dev sg13_lv_nmos -w 5 -l 0.15 -nf 8 -pattern BAAB -dummies 1`` gave 64 such errors and passed LVS.
     - high
     - The gate contact is raised until its metal lies 0.18 um above every source or drain metal that comes within 0.18 um of it across, and its poly reaches down to the PCell's gate.
     - ``tests/shapes.test`` (shapes-1: six SG13G2 units from 0.13 to 0.925 um long, each measured at 0.18 um or more); cell ``short`` (this very call) and the edge cells ``min_*`` at 0.15 by 0.13 um in ``signoff/prims_sg13g2.toml``, DRC clean in ``.ci/run`` on commit ``8ffd599``
     - mended
   * - E2
     - A ring on the pair's source net (``-net s`` or ``-shield s``) was drawn apart from the source tracks, so LVS found port ``s`` open on both kits.
     - high
     - Both source tracks run out on metal 2 to the ring's two sides and drop onto its metal 1 by a via.
     - ``tests/place.test`` (place-12: joined for ``-net s`` with and without dummies and for ``-shield s``, not joined for ``-net tail``); edge cells ``min_pfet_01v8`` and ``min_nfet_01v8_lvt`` with a ring on ``s`` and ``long_pmos`` with a shield on ``s``, LVS clean on both kits in ``.ci/run`` on commit ``8ffd599``
     - mended
   * - E3
     - On SG13G2 the ring's contacts on the top or bottom side and on a left or right side could meet at a corner as little as 0.17 um apart on the diagonal, below rule Cnt.b (0.18 um), depending on the ring's size. Edge cell ``min_nfet_01v8_lvt`` had 8 such errors.
     - medium
     - The side contacts start one contact space past the band of the top and bottom contacts.
     - ``tests/shapes.test`` (shapes-2: seven ring sizes with no two contacts closer than 0.18 um, among them a ring of 3 by 3 um, which fails the test under the old rule); edge cell ``min_nfet_01v8_lvt``, DRC clean in ``.ci/run`` on commit ``8ffd599``
     - mended
   * - E4
     - On SKY130 the ring's mcon cuts at a corner could come 0.184 um apart, below rule ct.2 and Magic's mcon.2 (0.19 um), for some ring sizes and positions. One random call of a ``pfet_01v8_lvt`` pair 4.89 um wide had 8 such errors.
     - medium
     - The mcon and licon strips of the left and right sides end one mcon space past the band of the top and bottom cuts.
     - ``tests/shapes.test`` (shapes-3.6 draws the ring of that call and finds no licon closer than 0.17 um and no mcon closer than 0.19 um)
     - mended
   * - E5
     - On SG13G2 a gate of an odd number of 5 nm steps, such as 0.925 um, put the gate contact 2.5 nm off the 5 nm grid, and ring contacts were centred on a 1 nm grid. The deck's off-grid rules failed on poly, contact and metal 1.
     - medium
     - The gate contact is centred on the grid point left of the gate's centre, with its poly spanning the whole gate, and ring contacts snap to the grid.
     - ``tests/shapes.test`` (shapes-1.4 and 1.6 at 0.155 and 0.925 um, shapes-2 on odd ring sizes, each with no vertex off the grid)
     - mended
   * - E6
     - On SKY130 Magic's device generator grows W and L from the device's centre, so a W or L of an odd number of 5 nm steps is drawn 5 nm larger. ``-l 0.335`` was drawn 0.34 um long, and LVS failed on the size, or passed within its 1 % where the step is small against the size.
     - medium
     - SKY130 refuses a W or L that is no multiple of 10 nm, with the reason. The README's size table gives each kit's smallest sizes and steps.
     - ``tests/limits.test`` (reads the README's tables and holds every call name of each kit to them, one step short and half a step past each limit); ``tests/calls.test`` (calls-6.13 and 6.14)
     - mended
   * - E7
     - ``klayout -zz`` ends a script that raises ``SystemExit`` with a message with exit code 0 and prints nothing. A refused probe or drawing on SG13G2 therefore passed as a success, and a refused drawing left the last build's GDS in place.
     - high
     - The SG13G2 scripts turn such a refusal into a message and exit code 1. The back end deletes the probe's abstract and the cell's GDS before each run and fails when either is missing after it.
     - ``tests/shapes.test`` (shapes-4: an unknown PCell and a garbled request fail with their reasons, and a refused drawing leaves no GDS)
     - mended
   * - E8
     - The kit's PCell library writes and deletes fixed file names in the temporary folder, so KLayout runs in parallel collide. In three rounds of 6 probe runs at once, 3 of the 18 found no PCell.
     - medium
     - Each KLayout run gets a temporary folder of its own, removed after the run.
     - ``tests/shapes.test`` (shapes-5.1); 32 probe runs, 8 at once, all wrote their abstracts
     - mended
   * - E9
     - ``lah::magic::box`` gave Magic its coordinates in internal units, but Magic reads them so only after a kit generator's ``snap`` command has switched its units. A ring drawn in a session before any device came out twice as large. The build draws a unit device first, so no built cell was affected.
     - low
     - The back end sets Magic's units to internal before each box.
     - ``tests/shapes.test`` (shapes-3 draws rings in a fresh session and finds each where asked); the example and edge cells of SKY130 built before and after the change are equal on every layer
     - mended

   * - S1
     - On SKY130 a string of unit resistors placed as subcells came out with broken markers. Magic writes each unit's implant and ``urpm`` marker with the unit cell and fills only the gaps between them in the parent, so the GDS held ``urpm`` only between units. DRC failed ``urpm.1a`` 98 times, and Magic extracted the units as ``res_generic_po``, so LVS failed.
     - high
     - The SKY130 back end flattens the string's units into the cell before it paints the links, so the markers of neighbouring units merge as in the kit generator's own arrays, 0.48 um apart.
     - cell ``fb`` in ``signoff/prims_sky130.toml`` (DRC no violation, LVS 97 devices and 10 ports); ``tests/resarray.test`` (resarray-6: a string of 30 units built and checked)
     - mended
   * - S2
     - On SG13G2 ``rppd`` units 0.4 um apart left their ``pSD`` layers 0.04 um apart and their ``EXTBlock`` layers touching, which broke rules pSD.b and EXTB.b (0.31 um) 294 and 196 times.
     - medium
     - The units stand 0.3 um apart, so ``pSD``, ``EXTBlock`` and ``SalBlock`` of neighbours overlap and merge, and the poly keeps its 0.18 um space.
     - cell ``fb`` in ``signoff/prims_sg13g2.toml`` (DRC no violation)
     - mended
   * - S3
     - The resistor table was first simulated with ``sky130.lib.spice``, but sign-off simulates the kit's combined models. A 2 kOhm unit of ``res_xhigh_po`` at 1.41 um was drawn 1.25 um long for 2005.4 Ohm, and the combined model gives 1895.0 Ohm at that length, 5.8 % less. It showed when the unit ran through ngspice with sign-off's tt header. The first table also fitted a head and a body per um, which was 7 to 30 % off for ``res_high_po`` below 5.73 um with the old models.
     - medium
     - The SKY130 table is simulated with the combined models that sign-off loads, and it holds the resistance at 21 lengths per width, between which the call interpolates.
     - ``tests/resistor_table.test`` (eight units on both kits, each simulated with sign-off's tt models and held within 0.1 % of the value the call reports; each came within 0.0004 %)
     - mended
   * - K1
     - ``lah::check`` took the structure's centre from the bounding box of the active fingers. Every B finger of a pair lifted by two grid steps (10 nm) moved that centre up by one step, so A and B each stayed within one step of it while their centroids lay 10 nm apart, and the check passed. Found by reasoning and shown by a test before the check was first committed to CI.
     - medium
     - The ``centroid`` rule also holds the devices' centroids to each other within one grid step.
     - ``tests/check.test`` (check-3.7: B lifted one step passes; check-3.8: B lifted two steps fails, on both kits)
     - mended
   * - K2
     - ``lah::check`` told an ntap ring from a ptap ring by the n-well alone. An ntap guard ring drawn under p+ implant, or a ptap ring without its p+ implant, passed.
     - medium
     - An ntap ring must lie inside the n-well, under no p+ implant and, where the kit draws one, wholly under n+ implant. A ptap ring must stay out of every n-well, under no n+ implant and wholly under p+ implant.
     - ``tests/check.test`` (check-4.4: an ntap guard ring under p+ implant fails, on both kits)
     - mended
   * - K3
     - A ring on ``s`` carries its own ``s`` label, and ``lah::check`` compared net names only. With the vias from the source tracks to the ring removed, the layout held two nets named ``s`` and the check passed.
     - high
     - The ring's extracted net must be the same net as every finger terminal of that name, and not only carry the name.
     - ``tests/check.test`` (check-4.5: the vias of a ring on ``s`` removed, on both kits)
     - mended
   * - K4
     - A tap ring cut at one corner so that its sides still touch at a single point passed, because a merge joins shapes that touch at a corner.
     - medium
     - Loops are found with shapes that touch only at a corner kept apart.
     - ``tests/check.test`` (check-4.3, on both kits)
     - mended
   * - K5
     - ``lah::check`` read the ring's net at one point, 10 nm above the bottom of the ring's bounding box at its centre. A short tap stub below the ring anywhere else moved that point off the ring, and a good ring failed as "on net -".
     - low
     - The net is read at a point inside the loop itself.
     - ``tests/check.test`` (check-4.6: a 100 nm tap stub below the guard ring passes, on both kits)
     - mended
   * - K6
     - The record names its kit, but ``lah::check`` never compared it with the kit it checked, so a SKY130 record held a SG13G2 layout and passed.
     - low
     - ``lah::check`` fails a record of another kit as unreadable.
     - ``tests/check.test`` (check-6.9)
     - mended
   * - K7
     - ``lah::check`` took a capacitor unit's top plate from the metal above it, never from the dielectric's own electrode. A unit, active or dummy, with every via between its dielectric and its top-plate metal removed passed on both kits.
     - high
     - The dielectric is the unit's top electrode and joins the top plate's metal only through the vias on it (via3 over capm on SKY130, Vmim on SG13G2). The unit's top net is probed on the dielectric.
     - ``tests/caparray_check.test`` (caparray_check-KIT-7.1: a unit of bit 3 without its vias fails ``dummy`` and ``finger`` on both kits)
     - mended
   * - K8
     - On SKY130 ``lah::check`` measured a unit resistor by its body marker alone, so poly cut open or narrowed under the marker passed. Neither kit held the unit to the layers that make its device, so a unit without its resistor marker or implant (SKY130) or without its salicide block, p+ implant or EXTBlock (SG13G2) passed.
     - high
     - Each kit table names the layers that make each resistor, and the ``finger`` rule holds every body to be covered all over by each of them.
     - ``tests/resarray.test`` (resarray-KIT-6.12: a unit without its marker fails on both kits; resarray-7.1 and 7.2: poly slit 200 nm across a body, and pared 100 nm from its side, fail on SKY130; resarray-7.3: a record of a device the kit names no layers for fails)
     - mended
   * - K9
     - A capacitor unit whose bottom plate was cut back under its dielectric passed, because the bottom plate was probed at one point.
     - medium
     - The ``finger`` rule fails a unit whose bottom plate leaves any of its dielectric bare.
     - ``tests/caparray_check.test`` (caparray_check-KIT-7.2: 1.5 um cut off a 4 um unit leaves 6 um2 bare and fails on both kits)
     - mended
   * - K10
     - A bit's track or the dummy net cut into two pieces that each carried the net's label passed, because bits were matched by name.
     - medium
     - The ``finger`` rule (top net and bits) and the ``dummy`` rule (dummy net) fail a net whose units lie in pieces that are not joined.
     - ``tests/caparray_check.test`` (caparray_check-KIT-7.4: a unit of bit 5 cut from its stub and labelled ``b5`` fails on both kits; 7.5: the same unit unlabelled fails); the probe's reproducers ``cut_track 1,5 b5`` and ``cut_track 1,9 vss`` on both kits, rerun after the fix and failing
     - mended
   * - K11
     - The capacitor array's plan in the record was read but never compared with the layout. A unit of bit 5 swapped with a unit of bit 4, together with the mirror-image swap, kept every centroid and passed.
     - medium
     - The ``centroid`` rule puts every unit on the grid of unit cells and fails a unit that stands where the record's plan puts another bit.
     - ``tests/caparray_check.test`` (caparray_check-KIT-7.3: a record whose plan swaps two cells fails on both kits); the probe's mirrored swap, rerun and failing
     - mended
   * - K12
     - On SKY130 a string unit with one of the two contact slots of a head removed passes. The ``string`` rule sees the head still joined, and no rule counts contacts.
     - low
     - None yet. By reasoning, LVS and extraction still see the head joined through its other slot, so only its contact resistance rises.
     - the probe's reproducer ``thin_contacts 10 top`` on the built ``fb``; no tcltest
     - open
   * - K13
     - After one dummy of a capacitor array moves by 300 nm to 1 um, the step to its neighbour becomes the grid pitch, and the ``dummy`` rule's failure names a unit far from the moved one. The verdict is right, only the place is wrong. A string dummy with a damaged head is also counted as a unit of the string, which adds a ``string`` failure at the string's end.
     - low
     - None yet.
     - the probe's reproducers ``move_unit 0,9 300 0`` on an 8-bit array and ``cut_dummy_head 0 top`` on ``fb``
     - open

Watch items from the second probe, which no rule promises and on which DRC, LVS and extraction were not run: a string link moved to metal 2 with its vias passes, and on SKY130 a string unit moved 200 nm out of the row passes, because the merged markers still cover it. On SG13G2 the same move fails the ``finger`` rule.

Watch item from the probe, judged no fault: where the guard ring's metal 1 is cut beside a row end, the metal 1 on the taps can still close through the part of the dummy plate that lies over the ring, so the ring passes. The metal over the taps is then still one closed loop, which is what the ``ring`` rule asks for.

Watch item, found by reasoning and not yet decided: a ptap ring or a shield ring on ``s`` puts substrate taps on the pair's common source, so that node is tied to the substrate, which is the chip's ground. The library accepts such calls and draws them clean in DRC and LVS, and the edge cells ``min_nfet_01v8_lvt`` and ``long_pmos`` use them. Only a pair whose source is ground wants it, and such a pair would name the ring's net ``vss``. Whether ``lah::guard`` should refuse it is open.
