Design review
=============

This table holds every failing case found in the plan, its severity, the fix and the test or run that must show the fault is gone. Findings 1 to 10 come from the first review of the plan. R2-1 and R2-2 come from a second review, which read the plan and the specification and simulated nothing. E1 to E8 come from pairs built at the edges of what each kit allows and from random legal pair calls (``make draw``), each held to the kit's DRC deck and LVS by ``signoff run --only drc,lvs,pex``, and E9 from a test of the SKY130 ring drawn in a fresh Magic session. S1 to S3 come from building the resistor string ``fb`` on both kits and holding it to DRC, LVS and the kit models. K1 comes from reasoning about ``lah::check``'s own rules, and K2 to K6 from a probe that damaged copies of the built cells ``in``, ``tail``, ``min_pfet_01v8``, ``min_nfet_01v8_lvt`` and ``long_pmos`` in 97 damaged copies of 55 kinds, across both kits, and ran ``lah::check`` on each. K7 to K11 come from a second probe of 156 cases on the string ``fb``, the array ``cdac`` and 17 further strings and arrays, each built on both kits. P1 and P2 come from the metal 2 pins at the cell edges: the example and the edge cells, 40 random legal pair calls of ``make draw`` on each kit and a probe list of six mirrors and four strings at their edges on each kit, each held to ``signoff run --only drc,lvs,pex`` and ``lah::check``, and the planted faults of both ``prims`` configurations. D1 and D2 come from the edge cells of ``lah::device`` at each kit's smallest and largest accepted sizes, built and held to DRC, LVS and extraction. D3 to D5 come from a probe of ``lah::device``: random legal calls of ``make draw`` that hold devices of all three kinds beside pairs (seeds 1 to 8, 40 calls on each kit), each held to ``signoff run --only drc,lvs,pex`` and ``lah::check``, and 124 damaged copies of nine built device cells (three transistors, three resistors and three capacitors on each kit), each run through ``lah::check`` and some through ``signoff run --only drc,lvs``. V1 to V11 come from sizing the VGA and running its benches on the schematic of both kits, and from two rounds of a review that worked concrete cases through the sized design (``doc/review_vga_sizing.md``). Q1 and Q2 come from the metal 2 pins of the capacitor array: Q1 from a probe that cut the pin of one bit from its net in a built copy of ``cdac`` on both kits and labelled the net a second time on its spine, and Q2 from running ``tests/caparray.test``. B1 to B16 come from a review of the block plan that worked concrete cases through the placer and router by hand and with small Magic runs, before code, and B17 to B20 from building the small block and the VGA on both kits and holding them to ``signoff run``. B21 to B24 come from a held-out draw of 100 random small blocks on both kits at commit ``94c1fa2``, which was reported with one small case for each fault, and whose generator and seed are kept out of this project so that a later draw stays held out. F1 to F16 come from a review of the plan for the folded string and the compact VGA, before code, that got only the requirements, the plan and its issue and worked concrete cases with small Python and ngspice models of the fold, the links and the code-0 loop. F17 to F19 come from building the folded string and the VGA with it, and F20 from the tests of the folded string's check. F21 to F24 come from a probe of the folded string: 43 strings on each kit from 4 to 139 units in 2 to 33 rows (dummies 0 to 3, both pin sides, every width, all three resistor names), six small blocks on each kit with the string in the first, a middle and the last row, and 15 damaged copies on each kit. Every string and block that was built passed DRC, LVS, extraction and ``lah::check``. F25 comes from the CI run pinned to 2 cores. B25 to B28 come from a probe of the repaired code by random small blocks, 113 on each kit (random floorplans, chains of alignments, and netlists changed on purpose), each built and held to ``signoff run --only drc,lvs,pex`` and ``lah::check``, with each fault cut down to a small case in ``tests/cases``. The same probe run again on commit ``6e3cac5``, with the same seeds and netlists, built 60 blocks on each kit that passed DRC, LVS, extraction and ``lah::check``, and refused 53 on each kit, each with a refusal that the README lists. It found no wrong refusal, no raw error and no failed check. Its refusals for a group that finds no common track (14) and for a group that must lie before and after itself (1) were taken as the README states them and not traced further. L1 comes from a report on commit ``cddf204`` that held the built cells to the kit's rule LU.b as its rule table words it, and L2 from a SKY130 row built to try the same reach there. A row whose part is not built yet says so, and that part stands in ``signoff/pending``.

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
     - the sizing reports ``doc/vga_sizing_sky130.txt`` and ``doc/vga_sizing_sg13g2.txt``, which give each unit's resistance and capacitance from an ngspice run of the kit model at each corner (103.91 Ohm and 1.60 fF on SKY130, 104.02 Ohm and 1.10 fF on SG13G2 at tt) and the feedback pole; ``tests/vga_size.test`` small_unit (a 50 Ohm unit refused with the smallest SKY130 unit of 101.65 Ohm, at 0.51 um, see D2); ``loop`` at code 0 on the schematic at every corner in ``signoff run`` of both ``vga`` configurations (72.95 to 78.99 degrees on SKY130, 71.37 to 80.15 on SG13G2). ``loop`` on the extracted cell waits for the layout.
     - built on the schematic, extracted cell not built
   * - 2
     - Tian's probe needs the loop broken in series, but the whole loop lies inside the flat extracted cell, so ``loop`` cannot measure ``pm_deg``.
     - high
     - Port ``vfb`` at the top of the string, joined to ``vout`` by the bench through the probe and by a wire at the level above.
     - port ``vfb`` of ``design/vga/vga.sp``; bench ``loop`` (``benches/vga/loop.sp``) with Tian's probe between ``vout`` and ``vfb``; ``tests/vga_loop.test``, two-pole macromodels with phase margins worked out by hand, within 1 degree; ``loop`` on the schematic of both kits as in row 1. ``loop`` on the extracted cell waits for the layout.
     - built on the schematic, extracted cell not built
   * - 3
     - With N = 181 a unit 50 % longer moves no step past 3.18 dB, so the planted fault cannot fail its row.
     - high
     - N = 97 with taps 49 41 33 26 20 15 11 and a worst rounding error of 0.11 dB. A unit 50 % longer between taps 11 and 15 moves step 6 to about 3.4 dB.
     - ``tests/vga_size.test`` fault_shift_sky130 and fault_shift_sg13g2 (the printed step 6 with unit 12 drawn 50 % longer equals the ratio worked by hand from the printed unit values); the sizing reports' table of the shift at each position. ``lah::resarray`` turns the gains into these taps (``tests/resarray.test``, resarray-1.1 and 1.2). On SG13G2 the shift is to 3.386 dB in the sizing model. On SKY130 it is only to 3.211 dB, which row V4 covers. The ``[[fault]]`` is not built.
     - taps and printed shift built, fault not built (see V4)
   * - 4
     - A two-pole phase margin budget leaves out C1, the mirror pole, the string's capacitance and the switch's on-resistance at ss_cold, and the margin falls to 48 to 54 degrees.
     - high
     - Rz for a left-half-plane zero near the output pole. Every pole and zero in the sizing model, the switch sized at ss_cold, at least 60 degrees in the model at tt, ss_cold and ff_cold.
     - ``design/vga/model.tcl``, which keeps every node of the op-amp and every unit of the string, compared with an ngspice AC run of the same small-signal circuit (``tests/vga_model.test``: within 0.1 % and 0.05 degrees at three frequencies, phase margin within 0.3 degrees); the sizing reports (model margin at tt, ss_cold and ff_cold of 68.6, 67.8 and 65.6 degrees on SKY130 and 74.0, 73.7 and 69.2 on SG13G2); ``tests/vga_size.test`` low_margin and one_degree (an unreachable margin refused, a target 0.1 degree above the model's refused and 0.1 degree below met) and pm_sky130, pm_sg13g2 (the model against a loop of the sized schematic broken by an inductor); ``loop`` on the schematic as in row 1. The extracted cell waits for the layout.
     - built on the schematic, extracted cell not built
   * - 5
     - The d_cosim decoder holds its outputs at 0 V in operating-point, AC and noise analyses, and takes the first node of a bracket list as the MSB.
     - high
     - Native XSPICE gates for the decoder in op, AC and noise benches, d_cosim only in transient benches with the code applied after t = 0. Every bench stops unless exactly the intended select is high.
     - ``benches/vga/decoder_gates.sp`` and ``benches/vga/decoder_cosim.sp``; ``tests/decoder_spice.test`` (the gate form at every code at 1.8 V and 1.2 V at the operating point and in AC and noise, the seven selects at code 6 at the operating point and in a transient, code 1 lighting ``sel1`` alone and code 4 ``sel4`` through d_cosim, and the reversed bit order lighting ``sel2`` for code 1); ``tests/gain_decoder.test`` (Icarus over every code, and two planted RTL bugs failing); every bench's select check, which stops a run of ``signoff sim`` with a reversed decoder (``tests/vga_write.test``, vga_write-5.2).
     - mended
   * - 6
     - Flicker noise dominates at 1 MHz on SKY130, and a 4/1 um NMOS load gives 22 nV/rtHz at ``vin`` against the 20 nV/rtHz row.
     - medium
     - First-stage load of at least 16 um2 per side, flicker noise taken from ngspice noise runs of the kit models in the sizing script.
     - the gm/Id tables' thermal and flicker columns at 1 MHz (``characterisation/KIT/gmid.tcl``, checked against independent ngspice runs in ``tests/gmid.test``); the sizing reports' noise budget; ``tests/vga_size.test`` noise_sky130 and noise_sg13g2 (the sizing total against a ``.noise`` run of the sized schematic at code 6: 11.50 against 11.67 nV/rtHz on SKY130 and 15.96 against 15.73 on SG13G2); ``noise`` on the schematic at every corner (at most 13.52 nV/rtHz on SKY130 and 18.23 on SG13G2). The load is 2:2 units of 8/2 um, 32 um2 per side, on SKY130 and 4:4 units of 8/1 um, 32 um2 per side, on SG13G2. The extracted cell waits for the layout.
     - built on the schematic, extracted cell not built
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
   * - 13
     - An NMOS pair whose p-tap guard ring stands on its source net ``s`` passes DRC and LVS alone, because the cell's substrate is then named ``s``. In a block every cell shares one p-substrate, so that ring shorts ``s`` to ``vss`` and to every other p-tap ring. The library accepted such calls, and the edge cells ``min_nfet_01v8_lvt`` (ring on ``s``), ``min_nfet_01v8`` (ring on ``tail``) and ``long_pmos`` (shield on ``s``) used them.
     - high
     - One substrate net for each call list. ``lah::ready``, which runs after the whole list and before anything is written, refuses a list whose p-tap rings and p-tap shields stand on more than one net, and names each ring and shield with its primitive and net. The dummies sit on their ring's net, so they follow. A ring on ``s`` stands on its own primitive's source, so ``s`` of two primitives counts as two nets. The edge cells' p-tap rings and shield moved to ``vss``, and ``make draw`` picks one substrate net for each list.
     - ``tests/substrate.test`` (substrate-1: rings on ``s`` and ``vss`` refused in either order of the calls with both nets named and nothing written, built on sg13g2 by ``lib/lah/build.tcl``, and a shield on ``sub`` beside a ring on ``vss`` refused; substrate-2: both rings on ``vss`` built, and n-tap rings on ``vdd`` and ``tail`` beside a p-tap ring and a shield on ``vss`` built; substrate-3: rings on ``s`` of two primitives, and a string's ring on ``vss`` beside a ring on ``tail``, refused; substrate-5: lists drawn for 12 seeds on both kits accepted whole); ``tests/limits.test`` limits-14 (200 drawn calls accepted as one list); the edge cells DRC and LVS clean in ``signoff run --only drc,lvs,pex`` of both ``prims`` configurations. LVS of the VGA block, the run that would show a short through the substrate, waits for ``lah::block``, which is not built yet.
     - mended in the library, block not built
   * - 14
     - An n-tap ring on the list's substrate net, such as ``-net tail`` on a PMOS pair beside p-tap rings on ``tail``, ties the n-well to the p-substrate. In a block its junctions are forward-biased, as with an n-tap ring on ``vss``, which ``lah::guard`` refuses. The library accepted it, and ``make draw`` could write it.
     - medium
     - ``lah::ready`` also refuses an n-tap ring on the substrate net of its list. ``make draw`` keeps its n-tap rings off that net.
     - ``tests/substrate.test`` (substrate-6: an n-tap ring on ``tail`` beside a p-tap ring on ``tail`` refused, and an n-tap ring on ``s`` beside another pair's p-tap ring on its own ``s`` accepted)
     - mended
   * - 15
     - The routed VGA on SKY130 had 1829 fF of wiring, 141 fF of it on ``vinn``, because the one-row string spread the switches over 218 um, and the extracted cell kept 52.6 degrees of phase margin at ff_cold against the 55 degree row.
     - high
     - The string is folded into 4 rows under the switches, which stand together under the op-amp, so the block is near square and ``vinn`` is short (F1 to F3, F17). The sizing against the routed block's wiring and junctions, and the 58 degree target, are the next issue's.
     - ``loop`` on the extracted cell of both kits at every corner in ``signoff run`` (57.2 degrees at ff_cold on SKY130, 64.6 on SG13G2, ``.ci/run`` on ``7f39b1b``); a second simulation with the loop broken by an inductor at ``vfb`` on the same extracted netlists gives 55.5 and 63.1 degrees at ff_cold (a run made for ``doc/vga_layout.rst``, not in CI)
     - mended for the row, target open
   * - 20
     - Folding the string and gathering the switches moves wiring from ``vinn`` to the tap nets, so ``vinn`` alone can shrink while the margin falls.
     - medium
     - The fold and the floorplan were chosen by the code-0 loop on the extracted cell, with the wiring of ``vinn`` and all seven taps listed (F2, F3).
     - the floorplan and wiring tables of ``doc/vga_layout.rst``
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
     - ``tests/place.test`` (place-12: joined for ``-net s`` with and without dummies and for ``-shield s``, not joined for ``-net tail``); edge cells ``min_pfet_01v8`` and ``min_nfet_01v8_lvt`` with a ring on ``s`` and ``long_pmos`` with a shield on ``s``, LVS clean on both kits in ``.ci/run`` on commit ``8ffd599``. Since row 13 the ring of ``min_nfet_01v8_lvt`` and the shield of ``long_pmos`` stand on ``vss``, so of the edge cells only ``min_pfet_01v8`` (an n-tap ring on ``s``) still holds the join in sign-off.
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
     - ``tests/check.test`` (check-4.5: the vias of a ring on ``s`` removed, on both kits). Since each net carries one label, on its pin, the ring cut off the source tracks is on no named net, and check-4.5 finds it so.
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
   * - V1
     - With the plan's budget of a 100 MHz GBW and a first stage of 2 x 40 uA, the SKY130 bandwidth on the schematic is 7.56 MHz at ss_hot, against the 8 MHz row. The sizing model had predicted 8.55 MHz, because the pair's Vsd at its real operating point is well below the tables' 0.6 V.
     - high
     - GBW target 125 MHz on SKY130 and 115 MHz on SG13G2 with a first stage of 2 x 60 uA, so that the model leaves room for its own optimism.
     - ``bandwidth`` on the schematic at every corner in ``signoff run`` of both ``vga`` configurations: 10.17 MHz at ss_hot on SKY130 and 9.54 MHz on SG13G2, the least of each kit
     - mended on the schematic
   * - V2
     - The plan's switch figures (0.2 kOhm at tt and 1.0 kOhm at ss_cold for 10/0.15 um) are those of the regular ``nfet_01v8``. The low-Vt switch gives 152 and 309 Ohm. On SKY130 its worst corner is ss_hot, not ss_cold where the plan sized it.
     - low
     - The switches are sized from the kits' switch tables for 300 Ohm at the worst of the four corners.
     - ``tests/gmid.test`` (the switch table against an independent ngspice run within 0.3 %); the sizing reports (SKY130 117 Ohm at tt and 296 Ohm at ss_hot; SG13G2 90 Ohm at tt and 288 Ohm at ss_cold)
     - mended
   * - V3
     - On SKY130 ``m=`` multiplies a transistor's current, but the kit's models draw one mismatch sample for all its units and divide it by the root of ``mult``, not of ``m``. The offset sigma of the first sizing was 10.2 mV with ``m=`` alone.
     - medium
     - ``lah::netlist`` writes ``mult=`` equal to ``m=`` on every SKY130 transistor. Netgen's SKY130 set-up deletes ``mult`` before it compares.
     - ``tests/netlist.test`` sky130_pair; the ``offset_sigma`` stretch row of ``vga_sky130`` on the schematic (2.04 mV for the same sizing with ``mult=``, 2.012 mV now). The primitive schematics that ``lah::schematic`` writes for the ``prims`` cells still carry ``m=`` alone, and no mismatch bench reads them.
     - mended for the VGA
   * - V4
     - On SKY130 a string unit of about 104 Ohm in ``res_high_po`` holds most of its resistance in its two contact heads (the shortest unit at 5.73 um is 101.65 Ohm). One unit drawn 50 % longer is 119.77 Ohm, 15 % more, and moves step 6 only to 3.211 dB at tt in the sizing model. The review found 3.12 to 3.14 dB at every CI corner on the schematic, and 3.42 dB even for a unit three times as long. The planted fault ``long_feedback_unit`` therefore cannot fail ``gain_step_6`` on SKY130. On SG13G2 the sizing model gives 3.386 dB, but on the schematic the fault moved step 6 to 3.303 to 3.319 dB on the first sizing and to only 3.264 to 3.292 dB after the load went to 8/1 um for phase margin, which lowered the first stage's gain from about 29 to about 17 and with it the loop gain at 18 dB.
     - high
     - None in the design: a longer or narrower unit would weaken the phase margin and noise to make a fault visible. The fault stays in ``signoff/pending`` and must be planned again, with its own review, before it is built.
     - the sizing reports' shift table; ``tests/vga_size.test`` fault_shift_sky130 and fault_shift_sg13g2; ``doc/review_vga_sizing.md``, findings 2 and 3 of both rounds
     - open
   * - V5
     - The gm/Id tables hold per-um figures that are right only near their reference width. ``sg13_lv_pmos`` fingers wider than 10 um fall apart (0.07 uA/um at 40 um), and an early sizing had a tail unit of 55 um on SG13G2.
     - medium
     - The sizing splits each device into fingers of at most 20 um on SKY130 and 10 um on SG13G2, and the SG13G2 tables are taken at 5 um.
     - ``tests/gmid.test`` (table figures against ngspice runs at another width, within 10 %); ``tests/vga_size.test`` gm1_sky130 and gm1_sg13g2 (0.8219 against 0.828 mS and 0.7497 against 0.746 mS)
     - mended
   * - V6
     - On SKY130 at fs and 85 C the first-stage load held the pair's drains at about 0.80 V, so the pair left saturation (Vsd 0.136 V against Vdsat 0.144 V). At fs, 1.62 V, 85 C with high R and C the bandwidth was 7.07 MHz, THD -44.6 dBc and noise 21.0 nV/rtHz, and at fs, 1.8 V, 85 C step 6 was 2.687 dB.
     - high
     - The load and the second stage are low-Vt NMOS, and the sizing script refuses an input pair with less than 0.2 V of Vsd over its Vdsat at any of the four corners (the least is now 0.284 V on SKY130, at ss_hot).
     - the sizing reports' headroom table; ``doc/review_vga_sizing.md``, second round: every binding row met at all 14 crossings on the schematic, with the least bandwidth 8.88 MHz, the worst THD -55.3 dBc and the most noise 14.53 nV/rtHz, all at fs, 1.62 V, 85 C. The pair keeps only 0.082 V over its Vdsat there, because the script's check covers the four CI corners only.
     - mended on the schematic, watch
   * - V7
     - On SG13G2 the second stage's Vgs differed from the load's, which gave a systematic input offset of -2.85 mV at tt and -3.31 mV at ss_hot, unseen by the ``offset_sigma`` row, which measures the spread only.
     - medium
     - The second stage's width is chosen so that its Vgs equals the load's at tt.
     - ``doc/review_vga_sizing.md``, second round: a mean offset of +0.89 mV at tt and +0.97 mV at ss_hot over 40 samples. The SG13G2 mirrors still run the supply current 19 % (tt) to 31 % (ff_cold) above the 370 uA of their ratios.
     - mended
   * - V8
     - On SG13G2 the output's low swing has little room over the second stage's saturation voltage, and THD was -43.1 dBc at ss_hot and -40.0 dBc at ff, 1.08 V, 85 C with ``vcm`` 50 mV low.
     - medium
     - With the systematic offset gone (V7) the output sits at ``vcm`` again. ``vcm`` cannot rise instead, because the 1.08 V supply leaves the tail 45 mV over its Vdsat at ss_cold.
     - ``doc/review_vga_sizing.md``, second round: with ``vcm`` 50 mV low or high the worst THD is -51.0 dBc (ff, 1.32 V, 85 C, high R and C), and -55.4 dBc over 40 mismatch samples at ss_hot
     - mended on the schematic
   * - V9
     - With Cc doubled the bandwidth still passes at ff_cold (8.23 MHz on SKY130 and 8.39 MHz on SG13G2 on the schematic), so the planted fault rests on the other corners.
     - low
     - None needed: the fault fails ``bandwidth`` at tt, ss_hot and ss_cold, and a row fails at any corner.
     - ``doc/review_vga_sizing.md``, both rounds: caught at tt, ss_hot and ss_cold on both kits; the ``[[fault]]`` itself is not built
     - watch
   * - V10
     - With ``ibias`` 20 % low at SKY130 ff, 1.62 V, 85 C and high R and C the bandwidth was 7.96 MHz on the first sizing. The specification gives no tolerance for ``ibias``.
     - low
     - None yet.
     - ``doc/review_vga_sizing.md``, second round: 7.80 MHz at fs, 1.62 V, 85 C with high R and C and ``ibias`` at 8 uA; every case passes at the four CI corners
     - open
   * - V11
     - Two d_cosim decoders in one ngspice 45 deck crash it (exit 139), and a d_cosim model file that is missing gives only a message and exit 0, with every select at 0.
     - low
     - Each transient bench carries one d_cosim decoder. The select check fails a run whose decoder loaded no model, and sign-off's log patterns do too.
     - ``tests/decoder_spice.test`` (a missing model file fails); the crash has no test
     - open
   * - D1
     - A dummy-less row ran its source tracks and the ring one whole finger pitch past its outer fingers. A single finger of 100 by 100 um on SKY130 then stood about 50 um from every tap, and Magic's full DRC failed it on LU.2 (n-diffusion more than 15 um from a p-tap). Pairs and mirrors without dummies share that code, so a long finger there would fail alike. No pair or mirror was built to show it, and no edge cell built one.
     - high
     - A row without dummies ends its tracks, its metal 3 joins and its ring just past its outer terminals, one metal 2 space and half a via2 landing away.
     - device edge cell ``dmax_nmos`` (100 by 100 um, no dummies) in ``signoff run`` of ``prims_sky130`` and ``prims_sg13g2`` (DRC, LVS, extraction); the pair edge cells without dummies (``min_sg13_lv_nmos``, ``min_pfet_01v8``) in the same runs
     - fixed
   * - D2
     - On SKY130 Magic's full DRC flags every resistor strip of 0.5 um that the kit's generator draws (P+ poly.1a, "resistor width < 0.35um"), at every width tried and for ``res_xhigh_po`` and ``res_high_po`` alike, while 0.51 um passes. The resistor table starts at 0.5 um, so ``lah::resarray`` with the smallest value at a width, and a device strip of 0.5 um, would have built a cell that fails DRC.
     - medium
     - Strips on SKY130 are at least 0.51 um (kit rule ``res_lmin``). A shorter strip is refused with the reason, and a value below the strip of 0.51 um is refused as below the smallest drawable unit (101.65 Ohm for ``res_high_po`` at 5.73 um).
     - ``tests/device.test`` device-3.1 (0.5 um refused, 0.51 um accepted); ``tests/limits.test`` limits-22 (each width's shortest strip from the README's table accepted, one step shorter refused); device edge cell ``dmin_res`` (0.35 by 0.51 um) in ``signoff run`` of ``prims_sky130``
     - fixed
   * - D3
     - The ``pin`` rule counted a port's labels only on the label layers of the transistor trace (li and metal 1 to metal 3 on SKY130, Metal1 to Metal3 on SG13G2). A capacitor's trace also reads labels on its spine and its top plate's bar (metal 5 on SKY130, Metal5 and TopMetal2 on SG13G2). A capacitor device of 4 units with the via2 under its ``top`` pin deleted and ``top`` labelled again on the bar passed ``lah::check`` on both kits, while ``signoff run --only drc,lvs`` on the same copy found port ``top`` open. A second label of a transistor's ``s`` or a resistor's ``p`` on a text layer that no trace reads (metal 4 text 71/5 on SKY130, Metal2 text 10/25 on SG13G2, which Magic reads as a label) also passed, although the rule fails a second label anywhere in the cell.
     - medium
     - The ``pin`` rule counts the labels of every layer of the flattened cell.
     - ``tests/check.test`` (check-KIT-9.4, 9.5 and 9.6 on the built ``sw``, ``rz`` and ``cc``, each passing ``lah::check`` before the fix and failing it after); ``tests/caparray_check.test`` caparray_check-sg13g2-8.6 (see Q1); ``make check`` on the example and edge cells (34 clean on each kit) and on the 640 cells of ``make draw`` seeds 1 to 8
     - fixed
   * - D4
     - No rule held a PMOS finger inside the n-well that its n-tap ring ties. A device ``pw`` (4 PMOS fingers of 2 by 0.5 um, 2 dummies at each end) with one finger flattened and the n-well under it cut away, its own well included, passed ``lah::check`` on both kits. ``signoff run --only drc,lvs`` fails that copy (on both kits LVS finds ``d`` and ``s`` shorted through the substrate, and DRC fails the n-well spacing).
     - low
     - The ``ring`` rule fails an n-tap ring whose n-well, the well that the ring's taps stand in, leaves any finger of the primitive outside it.
     - ``tests/check.test`` (check-KIT-4.7: the n-well cut from under one finger of pair ``pair`` passes before the fix and fails after, on both kits); ``make check`` on the example, edge and drawn cells as in D3
     - fixed
   * - D5
     - ``tests/caparray_check.test`` caparray_check-sky130-7.4 failed on ``main`` from commit ``cff3d49`` on, because the test expected exactly one failure line and its damage, a second label ``b5`` on metal 3, also fails the ``pin`` rule. With D3 it failed on SG13G2 as well.
     - low
     - The test expects both lines, the ``finger`` line and the ``pin`` line.
     - ``tests/caparray_check.test`` (caparray_check-KIT-7.4)
     - mended
   * - Q1
     - ``make check`` passes array ``cdac`` with the via under the pin of ``b3`` deleted, so that the pin is cut off from its net, where a second label ``b3`` sits on the spine of ``b3``. The check traces each net from every label and holds only the nets of the units to one piece. ``signoff run --only drc,lvs,pex`` on the same copy fails LVS on both kits (the port ``b3`` is open). A built array carries one label per net, on its pin, so only a damaged or changed layout can show this.
     - medium
     - The ``pin`` rule of ``lah::check`` fails a net labelled more than once. Since D3 it counts the labels of every layer, so the spine's label on SG13G2 (Metal5) counts too.
     - ``tests/caparray_check.test`` (caparray_check-sky130-8.6 and caparray_check-sg13g2-8.6, both passing; on ``main`` at ``d3c271e`` the SG13G2 case still failed); a cut pin without the second label fails too (8.4 on both kits)
     - mended
   * - Q2
     - ``tests/caparray.test`` caparray-4.5 failed from commit ``c1c5e20`` on, because the call record gained its ``ports`` line and the test still expected the record without it.
     - low
     - The test expects the ``ports`` line.
     - ``tests/caparray.test`` (caparray-4.5)
     - mended
   * - P1
     - On SKY130 the via1 that takes a ring's net up to its pin had a metal 1 land of 0.32 um on the ring's 0.29 um metal. In the first column over the ring from the left, the land's overhang left a notch narrower than 0.14 um against the metal of the ring's left side. ``long_nmos``, ``long_pmos`` and ``min_sg13_lv_nmos`` had 2 errors of KLayout's m1.2 and 6 to 8 of Magic's met1.2 each.
     - high
     - The ring's via takes no metal 1 land, because the ring's metal encloses the via on both kits.
     - ``signoff run signoff/prims_sky130.toml --only drc,lvs,pex`` after ``make example edges KIT=sky130`` (13 of 13 cells DRC clean); ``make draw SEED=1 COUNT=40`` on both kits (40 of 40 cells DRC, LVS and pex clean each); ``tests/pins.test`` (pins-KIT-1.rings: the ring and shield pins on via1 over their ring's top side)
     - mended
   * - P2
     - The array ``cdac`` has no pins yet, so the ``pin`` rule fails it on both kits and ``make check`` fails. The planted faults ``dropped_dummy`` and ``open_ring`` of both ``prims`` configurations then error, because their command fails on the clean copy too.
     - medium
     - The capacitor array's pins, drawn by the array's own placer.
     - ``make check`` after ``make example edges`` (34 cells clean on each kit) and ``signoff run`` of both ``prims`` configurations, whose planted faults are each caught; the two faults applied by hand to copies of ``in`` and checked alone are caught (``FAIL dummy: in``, ``FAIL ring: in``) and the clean ``in`` passes on both kits
     - fixed
   * - B1
     - A spine standing right of every row (right of the 622 um string) gives ``x1`` and ``vinn`` over 1.1 mm of metal 3 each. On the extracted VGA (wire resistance included) the phase margin at tt fell to 51.9 degrees against 55.
     - high
     - Each net's spine stands just right of the rows it crosses, clear of other spines that share a channel with it.
     - ``loop`` on the extracted VGA at tt (``signoff sim signoff/vga_sky130.toml loop``): 57.3 degrees with spines beside the rows they cross; ``signoff run signoff/vga_sky130.toml`` in CI (row B18)
     - mended, phase margin open (B18)
   * - B2
     - The string's taps form a matched group, but with the switches packed from the left their trunks overlap and land on five depths, and ``t3`` and ``t4`` leave the string at the bottom. The equal-depth rule refuses the VGA.
     - high
     - ``lah::resarray -pins top`` takes every tap and end out at the top edge, over the string. The floorplan stands each switch with its drain in the column of its tap (``{sw0 d fb t0}``), so every tap is one column.
     - the VGA's build prints equal branches of 0.785 um for all seven taps on SKY130 (0.385 um on SG13G2); ``tests/block.test`` floorplan-align-1 and -2
     - mended
   * - B3
     - Which of the pair's two matched groups takes the track next to the pair follows the left ends of the trunks, so moving ``drive`` within its row refuses a legal block.
     - medium
     - The groups of a primitive are assigned in a fixed order (drains, then gates), each at the first depth where every member fits, before the other trunks.
     - the VGA and the small block route with equal branches on both kits; the row ``drive tail in source`` was not built
     - mended, not tested at the reviewer's row
   * - B4
     - A channel filled from the bottom, with the vertical constraint written only for top-down filling, would put two branches of different nets in one column over each other.
     - medium
     - The constraint is turned round in a channel filled from the bottom.
     - ``tests/block.test`` left-edge-constraint-1 (both orders); DRC and LVS of the small block and the VGA on both kits, whose channels above the pair and above the string fill from the bottom
     - mended
   * - B5
     - Supply pins reach a channel from both sides, so a chance shared column can close a cycle of vertical constraints.
     - medium
     - A cycle is refused with the channel and its nets. The library does not shift a row and retry, so the floorplan must be changed by hand.
     - ``tests/block.test`` left-edge-cycle-1
     - open, refused
   * - B6
     - The size check refuses the copies that the VGA's two planted faults build: Cc doubled in the call list gives ``m=10`` against ``m=5``, and a longer unit ``l=0.825`` against ``l=0.55``.
     - medium
     - The Cc fault must patch the sizing parameters, so that the netlist and the call list change together. The longer-unit fault must patch the drawing of the one unit below the claim.
     - not built; the faults stand in ``signoff/pending``
     - open
   * - B7
     - The netlist names the one-strip resistor ``Xrz``, while its own schematic names it ``Xrz_1``.
     - medium
     - A resistor device of one strip is claimed as ``XNAME``.
     - ``make vga KIT=sky130`` and ``tests/block.test`` claim-sky130-1
     - mended
   * - B8
     - The claim checked only a primitive's ports, so a tap drawn one unit away from the netlist's passed and reached LVS.
     - medium
     - An inner net of a primitive must meet no other primitive and no port.
     - ``tests/block.test`` claim-inner-1 and claim-inner-2
     - mended
   * - B9
     - A minimum-width metal 2 branch cannot hold a via2.
     - medium
     - Every via2 takes a metal 2 land of 0.28 by 0.37 um on SKY130 and 0.2 by 0.29 um on SG13G2, and a metal 3 land, from the kit table's ``route`` entry.
     - DRC of the small block and of the VGA on both kits (``tests/block_build.test``, ``signoff run``)
     - mended
   * - B10
     - A metal 4 strap at the block's edge could land on a row's first cell, whose metal 4 (the MIM capacitor's) it would short or crowd.
     - medium
     - The straps stand in a lane between the port labels and the first cells, and right of the spines, one gap from every cell.
     - DRC and LVS of the VGA on both kits; no block with ``cc`` first in its row was built
     - mended, not tested with ``cc`` first
   * - B11
     - Equal depth makes the matched nets' branches alike, but beyond them ``x1`` (drain B) reaches the second stage, Rz and the load, and ``da`` only the load.
     - low
     - The README says that only the branches are alike. The block's extraction gives each side's capacitance.
     - README, Blocks
     - open, stated
   * - B12
     - Two trunks of one column each, 920 nm apart, can share a track and leave 220 nm of metal 3 between them against 300 nm.
     - low
     - Every trunk shorter than the kit's least length is widened before tracks are assigned, so the clearance holds for the drawn metal.
     - DRC of the VGA, whose seven tap trunks and ``vin`` share one track
     - mended
   * - B13
     - Trunks with equal left ends would take tracks in the order given.
     - low
     - Trunks are sorted by left end, right end and name.
     - ``tests/block.test`` left-edge-order-1
     - mended
   * - B14
     - Nothing keeps ``vout`` from running beside ``vfb``, ``vinn`` or a tap.
     - low
     - ``vfb`` leaves at the right edge and ``vout`` at the left, in other channels. No rule holds this for other floorplans.
     - the VGA's channel listing in its build log
     - open, held by the floorplan only
   * - B15
     - A hand estimate of wiring capacitance from length alone cannot catch a factor of 2, because a trunk between two neighbours has 2.5 times the capacitance of one alone.
     - low
     - The estimate counts neighbours.
     - ``make wiring`` in ``.ci/run`` (``benches/wiring_cap.tcl``) on both kits, figures of the folded layout in ``doc/vga_layout.rst`` (ratios 1.01 to 1.24, bound 0.67 to 1.5). On the one-row layout of ``06d7ab5`` it gave 5.377 against 4.620 fF on ``vfb``, 158.8 against 141.3 fF on ``vout`` and 141.0 against 124.8 fF on ``vinn`` on SKY130, and 4.766 against 4.891, 275.3 against 252.3 and 170.0 against 165.6 fF on SG13G2. ``tests/wiring_cap.test``, the SG13G2 cases 6.1 to 6.8 included; one SG13G2 metal 3 trunk of ``vfb`` worked out by hand from the tech file's coefficients (3.733 fF) equals the script's figure for it.
     - mended
   * - B16
     - The plan gave no trunk, pitch, land or margin numbers for SG13G2.
     - low
     - The kit table's ``route`` entry, each number held to a rule of the kit's KLayout deck.
     - ``tests/block_draw.test`` (DRC fails with one step less on each land and gap); ``tests/block_build.test`` on SG13G2
     - mended
   * - B17
     - Magic writes a resistor cell's precision-resistor marker (RPM, 86/20) only where that cell is the top cell. In the block, LVS read the string and Rz as generic poly resistors.
     - high
     - The block copies the marker from each resistor cell's own GDS into the block's GDS (``lib/lah/markers.py``).
     - LVS of the VGA on SKY130 in ``signoff run``
     - mended
   * - B18
     - On the extracted SKY130 VGA, with wire resistance, the phase margin at code 0 is 52.6 degrees at ff_cold (56.2 at ss_cold, 57.3 at tt, 60.6 at ss_hot) against 73.0 to 79.0 on the schematic. With every wiring capacitor taken out of the extracted netlist it is 65.8 at ff_cold, and with the transistors' drain and source areas taken out 55.7. Taking out the capacitors of one net at a time gains 5.4 degrees on ``vinn``, 2.3 on ``da``, 2.3 on ``tail`` and 2.1 on ``x1``, and most of them lie inside the cells or beside the rails. Standing the load with its reference under the pair's ``da`` gained 0.1 degree, and packing the switches together is refused by the taps' equal-depth rule. The extracted SG13G2 VGA keeps 57.5 degrees at ff_cold (``.ci/run`` on ``1b938be``).
     - high
     - None in this issue. The sizing must take the routed wiring and the drain junctions, and the rows after extraction are the next issue's work.
     - ``loop`` in ``signoff run signoff/vga_sky130.toml``. With the string folded (rows 15 and 20, F1 to F3) the extracted cell keeps 57.2 degrees at ff_cold and meets the row, and the row left ``signoff/pending``.
     - row met, sizing against the layout open
   * - B19
     - Every SG13G2 primitive names its transistor PCell variant ``pmos`` or ``nmos`` whatever its size, so reading the primitives into one block by cell name would give every pair the first one's gate length.
     - medium
     - The block copies each primitive's cell tree and reuses a cell only where its name and contents both match.
     - ``tests/block_draw.test`` 1.3 and 1.4
     - mended
   * - B20
     - A block named like one of its primitives would overwrite that primitive's GDS.
     - low
     - Refused by ``lah::block`` and by the SG13G2 back end.
     - ``tests/block_draw.test`` 2.9
     - mended
   * - B21
     - On SKY130 every block that holds a ``res_xhigh_po`` resistor (``rppd`` by its other name), as a device or a string, stopped in ``markers.py``, because the block copied the marker 86/20 of ``res_high_po`` for every resistor, while ``res_xhigh_po`` carries 79/20. The README's own example string could not stand in a SKY130 block.
     - high
     - The block copies each resistor cell's marker by its model, the last layer of the model's entry in the kit table.
     - ``tests/block_build.test`` markers-sky130-1 and -2: a block of a ``res_xhigh_po`` string, a ``res_xhigh_po`` device and a ``res_high_po`` device builds and passes ``signoff run --only drc,lvs,pex``. With 79/20 deleted from a copy of that block's GDS, LVS read the four ``res_xhigh_po`` resistors as ``res_generic_po`` and failed (one run made while mending, not a test).
     - mended
   * - B22
     - A cell aligned to a cell that stands in a later row and has an alignment of its own stopped with a raw Tcl error (``key "xb" not known in dictionary``), because the placer took the aligned rows in floorplan order. The floorplan check had accepted it.
     - medium
     - Each cell stands after the cell before it in its row and after the cell it is aligned to, in that dependency order. Alignments may chain, and a cycle among these is refused with its cells before anything is written.
     - ``tests/block_build.test`` align-sky130-1 to -3 and align-sg13g2-1 to -3: the five-transistor floorplan of the report builds on both kits with each aligned cell in its target's column and passes DRC and LVS, and two cells aligned to each other are refused with both names and an empty build folder; ``tests/block.test`` floorplan-order-1 to -4 and floorplan-align-3
     - mended
   * - B23
     - The matched groups took their depths before the column constraints were known. A pair over a capacitor whose top is gate B, with the top's pin in the column of the pair's source, got drains at depth 0 and gates at depth 1 on SG13G2, and the source, which must lie above gate B, found no track before it, so a routable block was refused.
     - medium
     - A group's depth leaves room for every trunk that must lie before one of its members. The groups take their depths in the order of the constraints, groups that share a trunk keep one depth, and a group moves one track further wherever the fill still puts such a trunk at or past it. Groups that the columns ask to lie both before and after one another are refused with their nets.
     - ``tests/block_build.test`` groups-sg13g2-1 to -3: the pair over the capacitor routes with the source before gate B and passes DRC and LVS on SG13G2, and a pair whose shared columns ask each group before the other is refused with both groups; ``tests/block.test`` groups-depth-1 to -3, groups-order-1 and -2, groups-merge-1 and groups-fit-1. The VGA's layout is unchanged on both kits (equal channel listings and records, and a KLayout XOR of every layer of ``vga`` against a build of ``94c1fa2`` found no difference).
     - mended
   * - B24
     - A port of a primitive that meets two nets was refused without the instance whose pin differs (``net ref of mr3 meets net1 and net0 in the netlist``), and so were a ring net that meets another net and an inner net that another primitive meets.
     - low
     - Every refusal of the claim names its instances, and the README gives an example of each.
     - ``tests/block.test`` claim-net-1 and -2, claim-ring-1, claim-inner-2 and -3, claim-nodes-1, claim-key-1, claim-twice-1, claim-instance-1, and the earlier claim tests
     - mended
   * - B25
     - A string tap that meets no other pin and is no port has no trunk, and the build stopped with a raw Tcl error when it measured that tap's branch. A tap on a supply net was left out of its group's routing but still measured, so the block was refused for unequal branches.
     - high
     - A group's member without a trunk, or on a supply, is left out of the group, and only routed members are measured and listed.
     - ``tests/block_build.test`` probe-sky130-1 and -2, probe-sg13g2-1 and -2: both strings build with equal branches on the routed taps and pass DRC and LVS on both kits
     - mended
   * - B26
     - A pair beside a cell taller by an odd number of 5 nm steps stood 2.5 nm off centre after snapping, so its drains' branches differed by 5 nm (7205 against 7200 nm on SG13G2) and the block was refused. On SKY130 sizes step by 10 nm, and no such case was found there.
     - medium
     - The row grows by one grid step where that centres every cell with matched nets at its top and bottom. Two such cells in one row whose heights differ by an odd number of steps are refused with both names, because no row height centres both.
     - ``tests/block_build.test`` probe-sg13g2-4 (equal branches, DRC and LVS) and probe-sg13g2-5 (two pairs of 1.165 and 1.17 um fingers refused)
     - mended, two cells of unlike parity refused
   * - B27
     - A cell that stands first in its row, aligned to a pin near the block's left edge, was refused with a message that blamed the cell before it in its row, which did not exist. The left margin was what blocked it.
     - medium
     - Such a cell takes its column, and every cell then moves right by whole metal 2 pitches until the block's left margin holds.
     - ``tests/block_build.test`` probe-sky130-3 and probe-sg13g2-3 (the block builds with every box right of the origin, DRC and LVS pass)
     - mended
   * - B28
     - The claim compared only the sizes that a primitive's schematic gives, so a resistor strip with ``m=2`` in the netlist was claimed, the block built, and LVS failed on the strip's width.
     - medium
     - A ``w``, ``l`` or ``m`` that the primitive does not give is refused where the netlist has it, except ``m=1``.
     - ``tests/block.test`` claim-count-1 and -2
     - mended

   * - F1
     - At the trial fold of 3 rows on SG13G2 the pins of t1 and t3 stand 4.3 um apart, and at 4 rows on SKY130 some pins stand 12.4 um apart, so a switch with its ring cannot stand with its drain over its tap, as the plan's floorplan (a) asked.
     - high
     - The switches are gathered under the op-amp in the order of their taps along the string's top edge, not aligned to them, and each tap runs as a trunk in the channel between the switches and the string.
     - ``design/vga/vga.tcl``; the VGA builds on both kits and passes DRC, LVS and extraction in ``signoff run``
     - mended
   * - F2
     - At code 0 the wiring of t1 weighs 70 % and of t2 45 % of t0's (ladder model, checked in ngspice to 1 mdeg), with ``vinn`` at 107 to 131 %, so the plan's reading that the other taps matter little was wrong.
     - medium
     - Floorplans are judged by the probe's margin at every corner on the extracted cell, with the wiring of ``vinn`` and all seven taps listed.
     - ``doc/vga_layout.rst``, the floorplans compared and the final one, per-net wiring and phase margin at each corner
     - mended
   * - F3
     - Where t0 lands depends on the fold: at the far end for 2 rows, at the centre for 3, at the ``vin`` end for 4, so the row count and the switches' order must be chosen together with where the pair stands.
     - medium
     - The fold and floorplan were chosen from six floorplans built and extracted on SKY130 and three on SG13G2 (``doc/vga_layout.rst``). Every SKY130 candidate came within 0.6 degree of the others at ff_cold, so no option for the string's direction was added.
     - the floorplan table of ``doc/vga_layout.rst``
     - mended
   * - F4
     - A rough model put the gain of the folded floorplan at a part of the 2.4 to 4.2 degree shortfall at ff_cold, so the phase margin row could still miss.
     - medium
     - The row stays pending if the extracted cell misses it, and the next issue sizes against the layout.
     - ``loop`` in ``signoff run`` of both ``vga`` configurations
     - see ``doc/vga_layout.rst``
   * - F5
     - With 2 rows there is one link, and a check that compares links only with each other never holds it. A detour of 300 um of metal 1 (about 75 Ohm) moves the tap ratios by 0.73 to 0.83 %, past the 0.5 % row, and would pass.
     - high
     - Each link must stay in the column of its two units and be one straight strip of metal 1 across the gap between the rows, and all links must be of one size.
     - ``tests/resarray_fold.test``: damaged copies with a cut link, a detour over the next column and a link carried on metal 2 fail rule ``string`` on both kits. No copy with links of unequal size, and none with the walk in another order, was made.
     - mended
   * - F6
     - At 3 rows the link from row 1 to row 2 carries t2's via and metal 2 column. A check that took those as layers of the link would fail a clean string.
     - medium
     - The check holds only the metal 1 of the link's net in the link's column, and only that net's metal 1 outside the column.
     - clean strings of 2, 3 and 4 rows pass ``lah::check`` on both kits in ``tests/resarray_fold.test`` and ``tests/fold_build.test``, and the edge cell ``fold_most`` (10 rows on SKY130, 5 on SG13G2) in ``make check``
     - mended
   * - F7
     - The filler dummies of a short last row, and a row shifted by one pitch, were not held by the planned check.
     - medium
     - Every row must hold its bodies on the columns of the first row, so a missing filler or a shifted row fails rule ``string``, and each row end must hold K dummies.
     - ``tests/resarray_fold.test``: a filler of the short last row removed, and row-end dummies removed in row 2 and in a middle row, fail on both kits
     - mended
   * - F8
     - With 3 rows or more the outer rows face the guard ring and the inner rows face other rows, so the units lose equal surroundings. A 1 % shift of the outer rows (an assumed figure) gives tap errors of 0.34 % at 3 rows to 0.79 % at 9.
     - medium
     - A string of 3 rows or more has K rows of dummies above its first row and below its last, and the ``dummy`` rule fails a unit in them.
     - ``tests/resarray_fold.test``: a dummy of a dummy row removed fails on both kits; the VGA's string (4 rows) in ``signoff run``
     - mended
   * - F9
     - The check does not test a unit's orientation, so a row drawn mirrored would pass.
     - low
     - None. Both kits draw the unit symmetric about its body's centre line, so a mirrored unit is the same device, and a mirrored unit's heads still meet the walk of the string.
     - none
     - watch
   * - F10
     - A matched net might have to cross a folded string, which the router cannot draw over a row.
     - medium
     - None needed. A net that reaches both sides of a row takes a spine right of the rows it crosses, never over a cell, and a folded string is a cell like any other there. In the VGA the string is the last row and every tap leaves at its top edge.
     - ``doc/vga_layout.rst``, channels and nets
     - watch
   * - F11
     - "The most rows the kit allows" was not defined. 97 units fold only into 1 to 9, 11, 14, 20, 33 or 97 rows, and a narrow unit has too few metal 2 columns for every tap at many rows.
     - medium
     - A fold that leaves a row empty, or whose taps find no free column, is refused naming ``-rows``. The edge cells are a string of 30 units in 1 row and in the most rows whose pins each kit takes out (10 on SKY130 and 5 on SG13G2, where 6 and 10 rows are refused).
     - edge cells ``fold_least`` and ``fold_most`` in ``signoff run`` of ``prims_sky130`` and ``prims_sg13g2``; ``tests/resarray_fold.test`` refusals
     - mended
   * - F12
     - A metal 2 column next to a via land of another column could break metal 2 spacing.
     - low
     - Columns keep one metal 2 pitch from each other over the heights they share, which leaves 0.23 um on SKY130 and 0.235 um on SG13G2 between a land and a wire, above both kits' metal 2 space.
     - DRC of the strings of 2 and 4 rows in ``tests/fold_build.test`` and of ``fold_most`` in ``signoff run`` of both ``prims`` configurations
     - mended
   * - F13
     - With 2 rows and ``-pins near`` the link carrying t0 lies on the middle of the array, so "upper half" decides nothing.
     - low
     - A tap belongs to the row of the unit before it, so a link's tap leaves from the upper row.
     - ``tests/resarray_fold.test``: the string ``two`` (30 units in 2 rows, ``-pins near``) has t0 on its link and passes the ``pin`` rule on both kits
     - mended
   * - F14
     - If the fold's entry rule held for 1 row, today's one-row string would change.
     - low
     - One row keeps today's drawing.
     - a KLayout XOR of every layer of the VGA built with one row against the build of ``06d7ab5`` found no difference on either kit (a run made while building, not a test)
     - mended
   * - F15
     - ``fb_tap_error`` sees the links only if the extraction carries wire resistance.
     - medium
     - None needed. The ``fb`` cell of ``prims_*`` is extracted with ``parasitics = "rc"``.
     - ``signoff/prims_sky130.toml`` and ``signoff/prims_sg13g2.toml``; bench ``res`` on the example's ``fb``, now folded into 4 rows, gives a worst tap error of 0.093 % on SKY130 and 0.057 % on SG13G2 at ff_cold against the 0.5 % row (0.049 % and 0.041 % in one row), in ``.ci/run`` on ``7f39b1b``
     - watch
   * - F16
     - ``-rows 010`` could read as 8 in Tcl, and ``0x4`` as 4.
     - low
     - ``-rows`` takes decimal digits only.
     - ``tests/resarray_fold.test`` refusals
     - mended
   * - F17
     - With the switches gathered, the tap trunks overlap in their channel and cannot share one track depth, so the block was refused with "find no common track depth".
     - high
     - A folded string's taps are plain nets. A tap carries no DC current, because its switch is in series with the op-amp's input, so its wire sets no ratio. A one-row string's taps stay matched.
     - the VGA on both kits in ``signoff run``
     - mended
   * - F18
     - The first SG13G2 fold put its rows 0.30 um apart, and KLayout's deck failed pSD.b and EXTB.b (0.31 um) between the rows.
     - medium
     - Rows of a string stand 0.31 um apart on SG13G2 (kit rule ``res_row_space``) and 0.48 um on SKY130.
     - ``tests/fold_build.test`` (97 units in 1, 2 and 4 rows, DRC, LVS and extraction on both kits)
     - mended
   * - F19
     - The VGA's floorplan written over several lines put line breaks into the block record's ``call`` line, and ``lah::check`` could not read the record.
     - medium
     - A record writes each call on one line, with its white space run together.
     - ``make check`` on the VGA of both kits
     - mended
   * - F20
     - The first check of a folded string compared its rows only where the record gave two rows or more, so a two-row string without dummies passed against a record of one row. It took the columns from row 1, so a dummy missing there was reported as every other row off the grid, and it found a unit's place by its index in the row, so a missing dummy also reported a unit out of place.
     - medium
     - The rows are compared for every string, the columns are those that most rows share, and a unit's place is its column of that grid.
     - ``tests/resarray_fold.test`` fold-7 (record of 1 row), fold-5 3 and 7, on both kits
     - mended
   * - F21
     - A fold refused for want of metal 2 columns is refused while it is placed. A call list with a clean string before it had already written that string's GDS, schematic and record.
     - medium
     - ``lah::build`` places every primitive of the list before it draws any, and a refusal while placing leaves no cell, schematic or record.
     - ``tests/resarray_fold.test`` fold-1.sky130.7 and fold-1.sg13g2.7
     - mended
   * - F22
     - A whole column of bodies moved 10 nm in every row passed ``lah::check``, because every row shared the moved columns. A one-row string had the same gap.
     - medium
     - The columns of a string must stand at one pitch.
     - ``tests/resarray_fold.test`` fold-4.KIT.8 on both kits
     - mended
   * - F23
     - The one link of a two-row string widened by 100 nm passed on SKY130, because links were held only to each other and the widened strip was still a rectangle.
     - low
     - Every link must be as wide as a head, measured from the plate that joins the string's first two units.
     - ``tests/resarray_fold.test`` fold-4.KIT.7 on both kits
     - mended
   * - F24
     - A tap takes a metal 2 column only over its own head or link, so folds with free metal 2 over the dummy columns are refused: 4 units in 4 rows and 15 in 15 rows on both kits, 6 in 6 rows on SKY130, and 30 in 10 rows, 97 in 20 rows and 97 in 33 rows on SG13G2.
     - low
     - None yet. The refusal names ``-rows`` and the reason, so no cell is drawn wrong. A search that jogs metal 2 over to a free column would draw these folds.
     - ``tests/resarray_fold.test`` fold-1.sg13g2.8, a listed miss that does not fail CI
     - open
   * - F25
     - The folded VGA's extracted netlists made ngspice's default sparse solver fill in far more: the SG13G2 ``thd`` transient at tt took 476 s on one core against 168 s for the one-row layout, with the same 6062 time points and iterations, 204 s of it in factoring. ``.ci/run`` pinned to 2 cores took 4119 s on ``255b004``, past the 60-minute limit, 3144 s of it in sign-off (``vga_sg13g2`` spec 2065 s).
     - high
     - On SG13G2 every VGA bench but ``noise`` solves with KLU (``.options klu``, written by ``benches/vga/write.tcl``), which ngspice 45 does not offer for a noise analysis. The same ``thd`` deck then takes 43 s, and on the same extracted netlist KLU gives ``thd_dbc`` -57.80979225 against -57.80979237 and ``pm_deg`` at ff_cold 64.586951363 against 64.586951374. SKY130 keeps the default solver: its ``thd`` deck at ss_hot took 131 s with it, and KLU had not ended after 7 minutes (runs made for this row, one core each).
     - ``tests/vga_write.test`` vga_write-1.6; ``tests/vga_benches.test``; the CI stage times pinned to 2 cores in the closing note of this change
     - mended
   * - F26
     - On the extracted SKY130 VGA the phase margin fails the 55 degree row at ss, 85 C, 1.62 V with res and cap low, a crossing that CI does not run.
     - high
     - None yet.
     - the pending row ``lahprims:study:crossings``
     - open
   * - L1
     - On SG13G2 the middle of the channel of the edge cell ``dmax_nmos``, one NMOS finger of 100 by 100 um in a p-tap ring, lay 51.2 um from the ring, past the 20 um that LU.b allows from any part of N+ Activ to a p-tap. The kit's deck passed it, because its LU.b fails only an N+ shape that comes within 20 um of no p-tap at all, so ``signoff run`` passed it too. An NMOS row of 40 fingers 60 um wide, built for this row, passed the deck as well. A PMOS finger of 100 by 100 um failed the deck on LU.a, which holds every part of P+ Activ, but the library had accepted the call.
     - high
     - On SG13G2 the placer holds every part of each finger's diffusion, channel included, within 20 um of its guard ring's taps (kit rule ``tie_reach``) and refuses the row otherwise, with the unit, its distance and the widest finger in reach. ``lah::check`` holds every SG13G2 cell to LU.b as the table words it (rule ``latchup``). On SG13G2 ``dmax_nmos`` is 100 by 37.53 um, the longest finger 100 um wide that is in reach.
     - ``tests/tie_reach.test`` (a finger 37.02 um wide and 100 um long placed at 20.000 um, one 10 nm wider refused at 20.005 um, 100 by 100 um refused, the placer's figure within 5 nm of points tried over the diffusion, the PMOS rule); ``tests/check.test`` check-sg13g2-10.1 to 10.7 (N+ diffusion 20.000 um from the ring passes and 20.005 um fails, garbled and missing inputs fail); ``make check`` on every SG13G2 cell; ``dmax_nmos`` in ``signoff run`` of ``prims_sg13g2``
     - mended
   * - L2
     - On SKY130 the kit table gives the placer no latch-up reach, so ``lah::device n -dev nfet_01v8 -w 100 -l 0.15 -nf 64`` in a p-tap ring is accepted, and Magic's full rules in ``signoff run --only drc`` fail it 72 times on LU.2 (n-diffusion more than 15 um from a p-tap). Magic counts the source and drain diffusion there, not the channel.
     - high
     - None yet. It lies outside the report that L1 answers.
     - ``tests/tie_reach.test`` tie_reach-4.1, a listed miss that does not fail CI
     - open

Watch items from the probe of the repaired code, judged no fault: a string whose two taps on one side are both block ports is refused as a group that finds no common depth, because both trunks run out to the same edge and overlap. The refusal of a group that must lie before itself names the nets but not the channel. The left-edge fill takes trunks by their left ends, so a trunk that must lie before a matched group can land past a free track, and the group then moves one track further than it needs: in the pair over a capacitor (``tests/cases/block_paircap.tcl``) the gates lie at depth 3 with depth 2 of the channel above the pair empty, and their branches are 1.885 um against 0.385 um for the drains.

Watch items from the second probe, which no rule promises and on which DRC, LVS and extraction were not run: a string link moved to metal 2 with its vias passes, and on SKY130 a string unit moved 200 nm out of the row passes, because the merged markers still cover it. On SG13G2 the same move fails the ``finger`` rule. Since F22 the columns of a string must stand at one pitch and its rows at one height each, which such a move breaks, but the probe's case was not run again.

Watch items from the probe of ``lah::device``, judged no fault: the record of a single device asks for no place of a finger or unit, because a single device has no centroid. A SKY130 transistor finger moved by 200 nm along its row, a finger lifted by 200 to 300 nm on either kit, a capacitor unit moved by 200 nm on either kit or lifted by 200 nm on SG13G2, and an SG13G2 resistor unit moved by 100 nm all pass ``lah::check``. ``signoff run --only drc,lvs`` on these copies failed the SKY130 finger moved 200 nm in DRC (difftap.3, m1.2) and in LVS (Magic reads mcon cuts 0.19 um apart as one contact, so ``d`` and ``s`` meet), the SKY130 finger lifted 200 nm in DRC (m1.2), the SKY130 capacitor unit in DRC (capm.11) and the SG13G2 resistor unit in DRC (pSD.b, EXTB.b). The lifted SG13G2 finger, the single SKY130 finger moved by 200 nm or lifted by 300 nm, the single SG13G2 finger lifted by 300 nm and the SG13G2 capacitor units passed both, so they are still the device that the record asks for. A label of a name that is no port, such as ``foo`` on the SG13G2 Metal2 text layer over ``d``, also passes ``lah::check``, and DRC and LVS pass it too.

Watch item from the probe, judged no fault: where the guard ring's metal 1 is cut beside a row end, the metal 1 on the taps can still close through the part of the dummy plate that lies over the ring, so the ring passes. The metal over the taps is then still one closed loop, which is what the ``ring`` rule asks for.

Watch items from the VGA's review, on the schematic: the SG13G2 noise at ss_hot is 18.23 nV/rtHz against the 20 nV/rtHz row (18.64 with ``ibias`` at 8 uA). The sizing model's phase margin is 7 to 10 degrees below the probe's on SKY130 and its bandwidth up to 14 % above the bench's, so the model alone cannot hold the rows and the benches decide. The plan named ss_cold as the tightest THD case on SG13G2, but the hot corners are tighter (a 1 % gain loss at 0.199 V of output at ss_hot against 0.142 V at ss_cold). The SKY130 offset sigma is 2.012 mV against the 2 mV stretch row, which gates nothing and which sign-off prints as missed.

Watch items from the datasheet of the single devices (``doc/device_vga.rst``, figures from ``.ci/run`` on commit ``e436394`` and an ngspice run at tt made for that page): the extracted ``cc`` holds wiring between its plates of 5.0 % of Cc on SKY130 and 0.72 % on SG13G2, so the extracted cell simulates 1.082 pF against the 1.030 pF of its schematic (1.022 against 1.014 pF on SG13G2). Whether Magic counts there a part of what the MIM model already holds is not known. On SG13G2 the extraction puts 9.298 fF between the gate of ``drive`` and ``vss`` (1.860 fF on SKY130), which may overlap the transistor model's own gate capacitance. Both move the VGA's compensation once the block is extracted, and the block's benches must decide.

Watch items from the block, judged no fault yet: ``lah::check`` holds a primitive inside a block by cutting its recorded box out of the flattened block, so a primitive that the block moved is caught only because its pins, rings and tracks no longer sit where its record puts them (a move of 5 nm failed each kind in ``tests/block_check.test``). A routing shape inside a box is checked as part of that primitive, and two boxes that overlap are not refused. The wiring comparison estimates 12 to 16 % below the extracted sums on every SKY130 net of the one-row layout, because it leaves out the fringe from an edge onto the layer below and takes an edge that faces a neighbour as fully shielded. On SG13G2 it lies 3 % above to 9 % below, and it leaves out the gate area that SG13G2's Magic counts as capacitance on the gate's net (about 1.75 fF of ``vinn``'s 170 fF). On the folded SKY130 layout the extracted ``tail``, the input pair's n-well net, is 1.60 times its estimate, outside the bound, and ``make wiring`` does not hold ``tail``. The planted cut falls on ``vinn`` and the planted short joins ``sel1`` to ``sel2`` in today's routing, and another floorplan may move them, so each fault prints the shapes it damaged.
