# lahprims

lahprims is a Tcl library of matched analog primitives. You describe a matched structure once, as a short call list, and the library draws it on SKY130 and on IHP SG13G2 with the same placement, the same routing and the same matching rules. Each primitive comes with its SPICE schematic, written from the call and not from the layout, so that LVS compares two independent views.

The primitives are the matched pair, the current mirror and the tapped resistor string, each in its guard ring, and the binary-weighted capacitor array. Single devices (switches, bias devices, a nulling resistor, a Miller capacitor) are drawn alone with the same rules. The example call list builds the input pair of a PMOS differential stage, a 1:4 NMOS mirror, the feedback string of a programmable-gain amplifier with 3 dB steps and a 6-bit capacitor array:

```tcl
lah::pair in -dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2
lah::guard in -ring ntap -shield vss
lah::mirror tail -dev sg13_lv_nmos -ratio 1:4 -l 1 -centroid
lah::guard tail -ring ptap
lah::resarray fb -dev rppd -unit 2k -taps {1 1.41 2 2.82 4 5.62 8}
lah::guard fb -ring ptap
lah::caparray cdac -dev cap_cmim -bits 6 -centroid -dummyring 1
```

It also builds four single devices of the VGA (a gain switch, the second-stage NMOS, Rz and Cc) at the sizes of the VGA's sizing script, which it reads from `build/KIT/vga.params.tcl` through `lah::params vga`. `make example` runs the sizing script first where that file is missing or older than its sources.

## Set-up and use

You need a Debian machine with Magic, KLayout, Netgen, ngspice, Icarus Verilog, Verilator and the sign-off command `signoff` on the PATH, `PDK_ROOT` pointing at a folder that holds `sky130A` and `ihp-sg13g2`, and `PYTHON_EXE` naming a Python that has the `klayout` module. Both commands below install Tcl, tcllib, patch and g++ with apt where they are missing, and stop with a message where a tool or kit is missing.

Build the example on both kits:

```sh
make example
```

Run the tests:

```sh
make test
```

The test command ends with a line `N passed, N failed`. `make example KIT=sky130` builds one kit, and `make example CALLS=FILE` builds another call list. The build writes, for each kit and each primitive, the layout `build/KIT/gds/NAME.gds` and the schematic `build/KIT/NAME.spice`. It runs the whole call list and places every primitive before it draws any, so a list refused while it runs or while a primitive is placed (such as a fold whose taps find no metal 2 column) writes no cell, schematic or record.

## Sign-off

The project's sign-off is the `signoff` command, which this project needs but does not contain. `make signoff` builds the example and the edge call lists and the VGA, and runs `signoff run` on `signoff/prims_sky130.toml`, `signoff/prims_sg13g2.toml`, `signoff/vga_sky130.toml` and `signoff/vga_sg13g2.toml`. Each run checks DRC with the kit's decks, LVS, extraction and the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.

The `prims` configurations hold three rows, each measured by a bench of its own on the extracted cell.

| Row | Bench | Figure | Limit |
|---|---|---|---|
| `pair_cap_mismatch` | `benches/pair_cap.tcl` | extracted capacitance of A against B, worst of the drain and gate nets of pair `in` | at most 3 % |
| `fb_tap_error` | `benches/res_taps.tcl` | worst tap of string `fb`, its resistance ratio against its unit-count ratio, from an operating point at 10 mV | at most 0.5 % |
| `cdac_weight_error` | `benches/cdac_weights.tcl` | worst bit of array `cdac`, its weight from an AC run against its binary weight, in % of full scale | at most 0.1 % (stretch, gates nothing) |

String `fb` is extracted with wire resistance, so that the string sees its links and port wiring. `make crosscheck`, after `make signoff`, works the figures of the string and the array out a second time by hand from the netlist that the bench simulated at tt (`tests/crosscheck_signoff.tcl`). It solves the string by nodal analysis in Tcl and sums each bit's capacitors from the kit model's formula, and it fails where either disagrees with its bench. The datasheets in `doc/` give the figures of each example cell.

Each configuration also plants three faults, each in a copy of the project with its build (`tests/faults/`). The first deletes one dummy of pair `in` from its built GDS, and `make check` must fail and print `dummy`. The second cuts the guard ring of pair `in` across its top side, and `make check` must fail and print `ring`. The third sets the Makefile's kits to `nokit`, and `make example` must fail with the list of known kits. Each leaves the call list as it is, so the call record still asks for what was meant.

`.ci/run` runs the test command, builds every layout and netlist from source (`make example edges vga`), runs `make check`, runs `signoff run` on all four configurations and then `make crosscheck wiring`.

## The VGA

The library's first block is the programmable-gain baseband amplifier (VGA) of a 2.4 GHz direct-conversion receiver. It is an inverting amplifier around a two-stage Miller op-amp with a PMOS input pair. One string of 97 equal resistor units runs from `vin` to `vfb`, and seven NMOS switches join the string's taps to the op-amp's inverting input, so that the gain steps by 3 dB from 0 dB (code 0) to 18 dB (code 6). The VGA is sized, netlisted and held to its rows on the schematic of both kits. Its layout is built from the call list `design/vga/vga.tcl` by `lah::block` on both kits and held to DRC, LVS and extraction, and its rows are held to the extracted cell (`doc/vga_layout.rst`). Its string is folded into 4 rows under the switches, so the cell is about as tall as it is wide, and every binding row holds on the extracted cell of both kits at the four CI corners.

```sh
make vga
```

For each kit `make vga` runs these steps and first builds the gain decoder's Verilator model (`make rtl`).

| Step | Writes |
|---|---|
| `design/vga/size.tcl KIT` sizes every device from the kit's gm/Id tables and a small-signal model of the whole loop | `build/KIT/vga.params.tcl` and the sizing report `build/KIT/vga.sizing.txt` |
| `lib/lah/write_netlist.tcl` runs `lah::netlist` on the kit-neutral schematic `design/vga/vga.sp` | `build/KIT/vga.spice`, the cell `vga` |
| `benches/vga/write.tcl KIT` fills in the kit's common-mode voltage, the string's taps and the paths of the netlist and decoder | `build/KIT/benches/NAME.sp` |
| `design/vga/vga.tcl` through `lah::build`, on the kits of `VGA_LAYOUT` (both by default) | `build/KIT/gds/vga.gds`, the block record `build/KIT/vga.lah` and the primitives in `build/KIT/vga/` |

The sizing script stops with the reason when a target cannot be met: a phase margin below 60 degrees in the model at tt, ss_cold or ff_cold, a headroom below a device's saturation voltage at any corner, a gm/Id outside the tables, or a resistor unit below the kit's smallest drawable unit. `-set KEY=VALUE` changes a target for a study. Its report gives the loop at each corner, the poles and zeros, the noise budget at 1 MHz, the supply current, the headroom, the string with the step shift of one unit drawn 50 % longer at each position, and every size. The committed reports `doc/vga_sizing_sky130.txt` and `doc/vga_sizing_sg13g2.txt` must equal the ones that `make vga` writes, which `signoff run` checks. `doc/vga.rst` is the VGA's datasheet.

### Ports

| Port | Description |
|---|---|
| `vin` | signal input, referred to `vcm`. The gain rows hold for an ideal source. `vin` sees the n_K string units below the selected tap (1.14 kOhm at code 6), and a source resistance Rs adds to them, so the gain of code K is (97 - n_K) Ru / (n_K Ru + Rs), with Ru the string unit. |
| `vout` | op-amp output, which drives 2 pF |
| `vfb` | top of the feedback string, joined to `vout` by the level above |
| `vcm` | common-mode reference, 0.70 V on SKY130 and 0.40 V on SG13G2 |
| `ibias` | 10 uA reference current into the block |
| `sel0` to `sel6` | one-hot gain selects, high at `vdd` |
| `vdd`, `vss` | 1.8 V on SKY130, 1.2 V on SG13G2 |

### The kit-neutral schematic

`design/vga/vga.sp` is plain SPICE with device names of the library's device table, sizing parameters in braces and w and l in um. `lah::netlist SOURCE -params FILE ?-out FILE?` writes the selected kit's SPICE from it: the kit's model names, its units, its own device parameters, and on SKY130 `mult=` beside each transistor's `m=`, because the kit's models divide a device's mismatch by the root of `mult` and not of `m`. A resistor with `units=N` and `taps=` is written as a string of N devices `NAME_1` to `NAME_N` with each tap net at its unit count from the first node. A parameter the file lacks, a size off the kit's grid or below the device's least, and an unknown device or key are refused with the file's line.

### Gain decoder

`rtl/gain_decoder.v` turns a 3-bit code into the seven one-hot selects, and code 7 also selects 18 dB. `tests/gain_decoder_tb.v` tests it over every code in Icarus Verilog. The benches drive the selects through the decoder in two forms with the same ports. Operating-point, AC and noise benches use native XSPICE gates (`benches/vga/decoder_gates.sp`). The transient bench uses d_cosim with the Verilator model (`benches/vga/decoder_cosim.sp`), because a d_cosim model holds its outputs at 0 in the other analyses, and applies the code after 10 ns. Every bench reads the seven select voltages and stops with an ngspice error unless the intended select is above 0.9 `vdd` and every other below 0.1 `vdd`.

### Rows and benches

`signoff/vga_sky130.toml` and `signoff/vga_sg13g2.toml` run eight benches at the four corners of the specification. They run on the netlist that signoff extracts from the layout, with wire resistance. On SG13G2 every bench but `noise` solves with ngspice's KLU solver, because the default solver's fill-in on the extracted wire resistors made the `thd` transient ten times slower, and ngspice offers no KLU noise analysis. SKY130 keeps the default solver, which is faster there.

| Row | Bench | Figure | Limit |
|---|---|---|---|
| `gain_step_1` to `gain_step_6` | `gain`, AC at each code | gain at 1 MHz of code K less that of code K - 1 | 2.7 to 3.3 dB |
| `bandwidth` | `bw`, AC at code 6 | closed-loop -3 dB frequency | at least 8 MHz |
| `phase_margin` | `loop`, Tian's probe between `vout` and `vfb` at code 0 | phase margin, with the unity-gain frequency and gain margin | at least 55 degrees |
| `thd` | `thd`, transient at code 6, 1 MHz, 0.4 Vpp at the output | distortion from the harmonics 2 to 9 in a coherent window | at most -45 dBc |
| `input_noise` | `noise` at code 6 | noise density at 1 MHz referred to `vin` | at most 20 nV/rtHz |
| `supply_current` | `supply`, operating point at code 6 | current from `vdd` plus the reference current | at most 800 uA |
| `offset_sigma` (stretch) | `offset`, 40 mismatch samples | output offset over the noise gain | at most 2 mV |
| `psrr` (stretch) | `psrr`, AC from `vdd` at code 6 | gain from `vin` over gain from `vdd` at 1 MHz | at least 40 dB |

The VGA's layout is built as well, and `signoff/vga_sky130.toml` and `signoff/vga_sg13g2.toml` each plant two faults in its routing with `tests/faults/damage_block.tcl`. One cuts the longest signal trunk that has two vias or more, in the widest gap between its vias. The other joins the lowest pair of signal trunks on neighbouring tracks that run over the same x. LVS must fail on both.

`make wiring`, after `signoff run signoff/vga_KIT.toml` on each kit, sums every extracted capacitor on `vfb`, `vout` and `vinn` (the op-amp's inverting input) and compares each sum with a hand estimate from the net's drawn shapes (`benches/wiring_cap.tcl`). The estimate takes each wire's area and perimeter over the substrate, its overlap with other nets' wires above and below, and the sidewall coupling of each edge that faces another net, at the nominal values of the extract section of Magic's tech file of the kit (`sky130A.tech`, and the extract file that the SG13G2 tech file includes). On SG13G2 the MIM plate shields top metal 1 from metal 5, as it does in Magic's extraction. The check fails where the extracted sum is below 0.67 or above 1.5 times the estimate.

`make characterise` writes the gm/Id, noise and switch tables of both kits (`characterisation/KIT/gmid.tcl`, read through `characterisation/lookup.tcl`) and the resistor tables, from ngspice runs of the kit models at the four corners. The tables are committed, so `make vga` needs no characterisation run.

## Calls

Lengths are in micrometres and must lie on the kit's 5 nm grid. A call checks all its arguments and records the primitive. Nothing is written until the whole call list has run, so a call list with one refused call writes no file at all.

### lah::kit NAME

Selects the kit, `sky130` or `sg13g2`. Any other name fails with a message that lists the known kits. The build selects the kit before it runs the call list, so a call list does not name its kit.

### lah::pair NAME -dev D -w W -l L -nf N -pattern P -dummies K

Builds two matched transistors A and B, each of N fingers of width W and length L. The pattern, a string of A and B, is repeated until each device has N fingers. K dummy fingers stand at each row end.

| Option | Meaning | Refused when |
|---|---|---|
| `-dev` | device name of either kit (table below) | unknown on the selected kit |
| `-w` | width of one finger, um | not positive, off the 5 nm grid, off the kit's step, below the device's smallest W, or above 100 um |
| `-l` | channel length, um | not positive, off the 5 nm grid, off the kit's step, below the device's smallest L, or above 100 um |
| `-nf` | fingers of each device | not a whole number from 1 to 256, or not a multiple of the pattern's fingers per device |
| `-pattern` | finger order, such as `ABBA` | other letters, unequal counts of A and B, or A and B centroids that differ |
| `-dummies` | dummy fingers at each row end | not a whole number from 0 to 16 |

| Call names | SKY130 builds | SG13G2 builds |
|---|---|---|
| `sg13_lv_nmos`, `nfet_01v8` | `sky130_fd_pr__nfet_01v8` | `sg13_lv_nmos` |
| `sg13_lv_pmos`, `pfet_01v8` | `sky130_fd_pr__pfet_01v8` | `sg13_lv_pmos` |
| `pfet_01v8_lvt` | `sky130_fd_pr__pfet_01v8_lvt` | `sg13_lv_pmos` |
| `nfet_01v8_lvt` | `sky130_fd_pr__nfet_01v8_lvt` | `sg13_lv_nmos` |

Each kit draws a device only at some sizes, and a call that asks for another size is refused, because the kit would draw it at a size the schematic does not have. On SKY130 Magic's device generator grows W and L from the device's centre, so it draws them only in steps of 10 nm. On SG13G2 the PCell draws a finger under 0.3 um without contacts unless it is a multiple of 10 nm.

| Kit | Call names | Smallest W, um | Smallest L, um | Step of W and L, nm | Step of W under 0.3 um, nm |
|---|---|---|---|---|---|
| SKY130 | `sg13_lv_nmos`, `nfet_01v8`, `nfet_01v8_lvt`, `sg13_lv_pmos`, `pfet_01v8` | 0.42 | 0.15 | 10 | 10 |
| SKY130 | `pfet_01v8_lvt` | 0.42 | 0.35 | 10 | 10 |
| SG13G2 | `sg13_lv_nmos`, `nfet_01v8`, `nfet_01v8_lvt`, `sg13_lv_pmos`, `pfet_01v8`, `pfet_01v8_lvt` | 0.15 | 0.13 | 5 | 10 |

On SG13G2 every part of a transistor's diffusion must lie within 20 um of a tap of its well, the channel under the gate included (the kit's latch-up rules LU.a and LU.b). A row's taps are its guard ring, so the library refuses a pair, mirror or transistor whose diffusion reaches farther from its ring when it places the row. The refusal names the unit and its distance and gives the widest finger that would be in reach. A single NMOS finger of `lah::device` in its p-tap ring can be at most 37.53 um long at 100 um wide, and at most 37.02 um wide at 100 um long. For a wider device, ask for more fingers of a smaller W. On SKY130 Magic's full rules in `signoff run` hold the source and drain diffusion to the kit's latch-up rules (LU.2 and LU.3).

The edge call lists `tests/cases/edges_sky130.tcl` and `tests/cases/edges_sg13g2.tcl` build every call name at its kit's smallest W and L, and NMOS and PMOS pairs of 10 um length, with 0 and 16 dummies, with n-tap rings on the source net and on `tail`, and the pair `short` (5 um by 0.15 um), which once broke the metal 1 spacing on SG13G2. Every p-tap ring and shield of these lists stands on `vss`, their one substrate net (see `lah::guard`). `make edges` builds them and the capacitor array's edge list, and both `prims` configurations sign their cells off beside the example. `make draw SEED=1 COUNT=40` goes further outside CI. It writes COUNT random calls that the library accepts for each kit (`tests/draw_calls.tcl`), cells `c0` to `c39` for a count of 40. About two in five are pairs, with W up to 6 um, L up to 12 um, up to 16 fingers, dummies from 0 to 3 or 16, n-tap rings on `vdd`, `s` and `tail`, and shields. The others are single devices of `lah::device` in equal shares. A transistor takes the pair's sizes, 1 to 16 fingers and 0 to 3 dummies. A resistor takes any width of the kit's table and either a value (from the shortest strip at that width up to four of the longest, so one to four strips) or a strip length within the table, with 0 to 3 dummies. A capacitor has 1 to 12 units with sides from 2.4 to 12 um. Each list draws one substrate net, `vss`, `tail` or `sub`, for all its p-tap rings and shields, and keeps its n-tap rings off that net. It builds them into `build/draw/seed1` for seed 1 and runs `signoff run --only drc,lvs,pex` on their cells.

### lah::mirror NAME -dev D -ratio K:M -l L [-w W] [-dummies N] [-centroid]

Builds a current mirror of K reference units and M output units in one row. Each unit is one finger of width W and length L. The reference is diode-connected inside the cell, so every gate sits on the reference drain. N dummy fingers stand at each row end and are tied as the pair's dummies are.

| Option | Meaning | Refused when |
|---|---|---|
| `-dev` | transistor name of either kit (table above) | unknown on the selected kit |
| `-ratio` | reference and output units, such as `1:4` | not two whole numbers from 1 to 256 joined by a colon, or both numbers odd with `-centroid` |
| `-l` | channel length, um | as `-l` of a pair |
| `-w` | width of one finger, um, 1 by default | as `-w` of a pair |
| `-dummies` | dummy fingers at each row end, 1 by default | not a whole number from 0 to 16 |
| `-centroid` | a flag without a value, which arranges the units about one centroid | given twice or with a value |

With `-centroid` the row reads the same from both ends, so the reference and the output share one centroid exactly. A 1:4 mirror is drawn as `OOROO` and a 2:2 mirror as `ROOR`, where R is a reference unit and O an output unit. Where one count is odd, one of its units takes the centre. The device with fewer units in each half is spread evenly over that half, so a 2:6 mirror is drawn as `OOROOROO` and a 4:4 mirror as `ROROOROR`.

A ratio whose two numbers are both odd, such as 1:1, 1:3 or 3:5, is refused with `-centroid`. The common centre then falls halfway between two units, where an odd number of units cannot balance, so no row puts both devices on it. Ask for 2:2 instead of 1:1, or build a 1:1 load with `lah::pair`. Without `-centroid` the K reference units are followed by the M output units, and every ratio is accepted.

| Port | Description |
|---|---|
| `ref` | reference drain, joined to every gate inside the cell |
| `out` | output drain |
| `s` | common source |
| ring net | well and dummies (`-net`, default `vdd` or `vss`) |
| shield net | outer substrate ring (`-shield`), where given |

In the schematic the devices are `XNAME_ref` with `m` equal to K and `XNAME_out` with `m` equal to M. A guard ring or shield on `ref` or `out` is refused.

### lah::resarray NAME -dev D -unit R -taps {G ...} [-w W] [-dummies K] [-bound DB] [-pins near|top] [-rows R]

Builds a string of N equal unit resistors from port `vin` to port `vfb`, with a tap after every unit count that the gains ask for. The string serves an inverting amplifier whose input resistor runs from `vin` to a tap and whose feedback resistor runs from that tap to `vfb`. A tap n units from `vin` therefore gives the gain (N - n)/n, and tap `tK` serves gain K of the list.

| Option | Meaning | Refused when |
|---|---|---|
| `-dev` | resistor name of either kit (table below) | unknown on the selected kit, or no resistor |
| `-unit` | resistance of one unit, in ohms, with an optional `k` or `meg` | no number, not positive, below the smallest unit the kit draws at the width, or above the longest unit of the kit's table |
| `-taps` | the gains, rising, one tap each | fewer than two, not rising, a gain below 1, or no number |
| `-w` | width of the unit, um, 1.41 on SKY130 and 1 on SG13G2 by default | a width that the kit's resistor table does not hold |
| `-dummies` | dummy units at each end, 1 by default | not a whole number from 0 to 16 |
| `-bound` | largest step error allowed, dB, 0.12 by default | not a positive number, or no string of up to 256 units meets it |
| `-pins` | `near` takes each tap and end out at the edge of its head, `top` takes every tap and end out at the top edge, over the string, so that a row of cells above the string reaches every tap alike | another word |
| `-rows` | rows that the string is folded into, 1 by default | not a whole number from 1 to N, a fold that leaves the last row empty, or a fold whose taps find no free metal 2 column to their edge |

| Call names | SKY130 builds | SG13G2 builds |
|---|---|---|
| `rppd`, `res_xhigh_po` | `sky130_fd_pr__res_xhigh_po_W` | `rppd` |
| `res_high_po` | `sky130_fd_pr__res_high_po_W` | `rppd` |

On SKY130 W is the width's tag, such as `1p41`, because the kit has one model for each width (0.35, 0.69, 1.41, 2.85 and 5.73 um). On SG13G2 the table holds `rppd` at 0.5, 1, 2, 4 and 8 um.

The unit counts come from the gains. The first tap takes the count nearest its gain, and every other tap the count nearest its gain relative to the first tap's realised gain, because a gain error that every code shares is no step error. The step error of tap K is its realised step from tap K - 1 in dB against the step that the gains ask for. The call takes the smallest N, from 2 up, whose worst step error is within `-bound`, and prints each tap's count, realised gain, gain error and step error. The example's gains give N = 97 with taps of 49, 41, 33, 26, 20, 15 and 11 units and a worst step error of 0.097 dB. Exact 3 dB steps give the same string with 0.113 dB.

The unit's length comes from the kit's resistor table, `characterisation/KIT/resistors.tcl`. It holds each device's resistance against its length at every width, heads included, from ngspice runs of the kit's models at tt and 27 C (on SKY130 the combined models, which sign-off simulates). `make resistors` writes it again. The call interpolates the length for the asked resistance, snaps it to the kit's step and prints the value it realises. A 2 kOhm unit is 1.32 um of `res_xhigh_po` at 1.41 um on SKY130 (1998.4 Ohm) and 7.51 um of `rppd` at 1 um on SG13G2 (1999.4 Ohm). A unit below the shortest unit at its width is refused with that unit's value and the smallest value at any width. For example, 104 Ohm of `res_high_po` needs `-w 5.73` on SKY130, where the shortest unit is 101.65 Ohm. On SKY130 no unit is shorter than 0.51 um, because Magic's full DRC flags every 0.5 um strip of the kit's generator (P+ poly.1a).

| Port | Description |
|---|---|
| `vin` | the string's end where taps are counted from |
| `vfb` | the string's other end |
| `t0` ... | one tap per gain, `t0` for the first |
| ring net | resistor body and dummies (`-net` of the guard, `vss` by default) |

A folded string draws the same N units, so its schematic, unit counts and tap errors are those of the one-row string. With R rows the first R - 1 rows hold c = N/R units, rounded up, and the last row the rest. With three rows or more c is raised to the next odd number, because a row between the first and the last enters at its top head and leaves at its bottom head. A fold that leaves the last row empty is refused with c, so 97 units fold into 1 to 9, 11, 14, 20, 33 or 97 rows at most, and a fold whose taps find no metal 2 column to their edge (Pins, below) is refused as well. The VGA's string of 97 units in 4 rows holds 25, 25, 25 and 22 units.

In the schematic the units are `XNAME_1` to `XNAME_N` from `vin`, and the nets between them `n1`, `n2` and so on where no tap sits. A string needs a `ptap` guard ring, which ties the resistors' body.

### lah::caparray NAME -dev D -bits B [-centroid] [-dummyring K] [-w W] [-l L]

Builds a binary-weighted array of unit MIM capacitors. Bit k has 2^k units, and one terminating unit completes the array, so B bits make 2^B units. K complete rings of dummy units of the same size surround the active units. The array needs no guard ring, and a guard on it is refused.

| Option | Meaning | Refused when |
|---|---|---|
| `-dev` | capacitor name of either kit, `cap_cmim` or `cap_mim_m3_1` | unknown on the selected kit, or a transistor or a resistor |
| `-bits` | number of bits | not a whole number from 1 to 8 |
| `-w` | width of one unit along the rows, um, 4 by default | off the kit's 5 nm grid, below 2.4 um or above 30 um, or on SKY130 no multiple of 10 nm |
| `-l` | length of one unit across the rows, um, 4 by default | as `-w` |
| `-dummyring` | complete rings of dummy units round the active units, 1 by default | not a whole number from 0 to 4 |
| `-centroid` | a flag without a value, which arranges each bit about one centre | given twice or with a value |

The least side of 2.4 um comes from the via that joins each top plate to the common top plate. On SG13G2 the `cmim` PCell draws its top plate in steps of 1.26 um, and below 2.4 um it draws one step, too narrow to enclose that via. On SKY130 the via on a unit of 2.2 or 2.3 um leaves parts of the generator's MIM contact narrower than Magic's contact rule. Eight bits make 256 units, the largest array that the library draws. On SKY130 the generator also draws each side only in steps of 10 nm, as it does for transistors.

The call list `tests/cases/caparray_edges.tcl` holds arrays at these edges: 1 and 8 bits, 4 dummy rings, and sides of 2.4 um and 30 um. `make edges` builds it on both kits, and both `prims` configurations sign its cells off with DRC, LVS and extraction of the wiring capacitance, as they do `cdac`.

| Port | Description |
|---|---|
| `top` | the common top plates |
| `b0` ... | the bottom plates of bit 0 and each further bit |
| `bt` | the bottom plate of the terminating unit |
| `vss` | both plates of every dummy unit, where K is 1 or more |

The active units stand in R rows of C cells, where R is 2 to the power B/2 and C is 2 to the power (B+1)/2, each exponent rounded down, so 6 bits make 8 by 8 cells and 5 bits 4 by 8. With `-centroid` the cells are taken in groups of four that mirror into each other about both centre lines. Bit 0 and the terminating unit take one diagonal of the four cells round the centre and bit 1 the other, and each further bit k takes 2^(k-2) groups, the nearest groups first. Every bit of two units or more therefore has its centroid exactly on the centre, and bit 0 and the terminating unit sit in the cells next to it, since an even array has no cell on its centre. The call record of a 6-bit array with one dummy ring holds this plan, top row first, where D is a dummy and T the terminating unit:

```
D D D D D D D D D D
D 5 5 5 5 5 5 5 5 D
D 5 5 4 4 4 4 5 5 D
D 5 4 3 3 3 3 4 5 D
D 5 4 2 1 0 2 4 5 D
D 5 4 2 T 1 2 4 5 D
D 5 4 3 3 3 3 4 5 D
D 5 5 4 4 4 4 5 5 D
D 5 5 5 5 5 5 5 5 D
D D D D D D D D D D
```

Without `-centroid` the rows are filled in order from the top left, the terminating unit first and then each bit from bit 0.

SKY130 draws each unit with Magic's `sky130_fd_pr__cap_mim_m3_1` generator and SG13G2 with the `cmim` PCell. All units stand unmirrored on one grid. Each unit's bottom plate drops on a stub of its own metal into the channel below its row and meets a horizontal track of its net through one via. The tracks run left to one vertical spine for each net. Every unit has the same stub and the same via, so each bit is wired alike. Each active top plate rises through one via to a bar over its row, and one bar at the right joins the row bars. A dummy's stub runs to a track of `vss`, and a short piece of top-plate metal drops its top plate onto the same stub.

Every port is a metal 2 pin at the cell's top edge. The spines and the right bar rise above the top row, and a stack of vias at each pin takes its net down to metal 2. The stacks of the bits, `bt` and `vss` have the same shape, and the stack of `top` comes down from the top plate bars. Every pin ends on one line, the cell's top edge, which no other shape reaches, and the centre of each pin lies a whole number of metal 2 tracks from the cell's origin (0.46 um on SKY130, 0.48 um on SG13G2). Each net carries one label, on its pin. A second label elsewhere could let an extractor join a pin that is cut off from its net by name.

| Part | SKY130 | SG13G2 |
|---|---|---|
| bottom plate, stubs and spines | metal 3 | Metal5 |
| tracks, and the via to them | metal 2, via2 | Metal4, Via4 |
| top plate | metal 4 | TopMetal1 |
| top plate bars, and the via to them | metal 5, via4 | TopMetal2, TopVia2 |
| a dummy's via from top plate to stub | via3 | TopVia1 |
| pins at the top edge | metal 2 | Metal2 |
| stack from a spine to its pin | via2 | Via4, Metal4, Via3, Metal3, Via2 |
| stack from the right bar to the pin of `top` | via4, metal 4, via3, metal 3, via2 | TopVia2, TopMetal1, TopVia1, Metal5, Via4, Metal4, Via3, Metal3, Via2 |

In the schematic the devices are `XNAME_b0` to `XNAME_b{B-1}`, each with `m` equal to its units, and `XNAME_bt`, with the top plate first. The dummies are not in the schematic, because LVS drops them as shorted devices.

### lah::device NAME -dev D ...

Builds one unmatched device in a cell of its own: a transistor, a resistor or a MIM capacitor. The device name decides the kind, and each kind takes its own options. A transistor or a resistor needs a guard ring, as the primitives do, and a capacitor takes none.

| Kind | Call | Builds |
|---|---|---|
| transistor | `lah::device NAME -dev D -w W -l L [-nf N] [-dummies K]` | N fingers of W by L joined in parallel, with K dummy fingers at each row end |
| resistor | `lah::device NAME -dev D -unit R [-w W] [-dummies K]` | a resistor of value R, as one strip or as K equal strips in series where one strip cannot reach R |
| resistor | `lah::device NAME -dev D -w W -l L [-dummies K]` | one strip of W by L |
| capacitor | `lah::device NAME -dev D -w W -l L [-count K]` | K MIM units of W by L in parallel |

| Device option | Meaning | Refused when |
|---|---|---|
| `-dev` | a call name of the transistor, resistor or capacitor tables | unknown on the selected kit |
| `-w` | the finger width of a transistor, the strip width of a resistor, the unit width of a capacitor, um | as `-w` of a pair, of a resistor string or of a capacitor array |
| `-l` | the channel length, the strip length or the unit length, um | as `-l` of a pair or of a capacitor array, outside the strip lengths of the table below, or given with `-unit` |
| `-nf` | fingers, 1 by default | not a whole number from 1 to 256 |
| `-dummies` | dummy fingers or strips at each end, 0 by default | not a whole number from 0 to 16 |
| `-unit` | the resistor's value in ohms, with an optional `k` or `meg` | as `-unit` of a resistor string, or more than 256 strips |
| `-count` | capacitor units, 1 by default | not a whole number from 1 to 256 |

An option of another kind, such as `-nf` on a resistor, is refused with the options that the device's kind takes. A transistor takes the finger sizes of the pair's table. A resistor takes the widths of the kit's resistor table, and a strip's length must lie within the table and on the kit's step.

| Kit | Resistor call names | Widths, um | Shortest L, um | Longest L, um | Step of L, nm |
|---|---|---|---|---|---|
| SKY130 | `rppd`, `res_xhigh_po`, `res_high_po` | 0.35, 0.69, 1.41, 2.85, 5.73 | 0.51 | 50 | 10 |
| SG13G2 | `rppd`, `res_xhigh_po`, `res_high_po` | 0.5, 1, 2, 4, 8 | 0.5 | 50 | 5 |

With `-unit` the call takes the length from the table as `lah::resarray` does. A value above the longest strip at the width is split into the fewest equal strips that reach it, so 1 MOhm of `rppd` is 14 strips of 48.32 um at 1.41 um on SKY130. A capacitor's unit sides follow the capacitor array's rules (2.4 to 30 um), and the K units stand in the rows and columns nearest a square that hold them exactly.

The call prints what it realises. A resistor's value comes from the kit's resistor table. A capacitor's value comes from the kit's MIM model at tt, 2 fF/um2 over each side grown by 0.15 um on SKY130, and 1.5 fF/um2 with 0.04 fF/um of perimeter on SG13G2. The example builds the VGA's Rz and Cc at the sizes of the VGA's sizing script.

| Kit | Device | Size | Printed value |
|---|---|---|---|
| SKY130 | `rz` | 1.41 by 6.87 um of `res_high_po` | 1860.1 ohm |
| SKY130 | `cc` | 5 units of 10 by 10 um | 1.03 pF |
| SG13G2 | `rz` | 1 by 7.14 um of `rppd` | 1904.4 ohm |
| SG13G2 | `cc` | 10 units of 8.17 by 8.17 um | 1.014 pF |

`tests/device.test` compares these values with an ngspice run of each device's schematic at tt.

| Kind | Ports |
|---|---|
| transistor | `d`, `g`, `s`, the ring net (the body) and the shield net, where given |
| resistor | `p`, `n` and the ring net (the body) |
| capacitor | `top` (the top plate) and `bottom` |

In the schematic a transistor is `XNAME` with `m` equal to N, a resistor is `XNAME_1` to `XNAME_K` from `p` to `n`, and a capacitor is `XNAME` with `m` equal to K. A transistor is drawn as a row of fingers with its gate track above the row and its drain and source tracks below, a resistor as a string and a capacitor as an array without dummies. The edge call lists `tests/cases/device_edges_sky130.tcl` and `tests/cases/device_edges_sg13g2.tcl` build each kind at the smallest and largest sizes that the library accepts, and `make edges` builds them.

### lah::guard NAME -ring ntap|ptap [-net NET] [-shield NET]

Draws a closed ring of tap diffusion, with contacts and metal 1 all round, around primitive NAME. The ring ties the well of the primitive, so a PMOS primitive takes an `ntap` ring and an NMOS primitive a `ptap` ring. `-net` names the ring's net, `vdd` for `ntap` and `vss` for `ptap` by default. The dummies tie to this net, which is the net of their well. A ring on the source net (`-net s` or `-shield s`) is joined to the source tracks inside the cell. `-shield` adds an outer ring of substrate taps on another net around an `ntap` ring. Every primitive must have a guard before it can be built.

A `ptap` ring and a shield ring tap the p-substrate, which every cell of a block shares. Every `ptap` ring and shield of a call list must therefore stand on one net, the list's substrate net, and the dummies on them follow, because they sit on their ring's net. The substrate is the chip's ground, so this net is normally `vss`. A cell whose `ptap` ring stands on `s` passes DRC and LVS alone, because its substrate is then named `s`, but in a block it shorts `s` to every other cell's substrate. A ring or shield on `s` stands on its own primitive's source, so `s` of two primitives counts as two nets. An `ntap` ring ties an n-well of its own, such as the input pair's n-well on `s`, and may stand on any other net. An `ntap` ring on the substrate net is refused, as one on `vss` is, because it would forward-bias the well's junctions.

The build holds the list to this rule in `lah::ready`, after the whole call list has run and before anything is written. Only the whole list shows every ring, and the verdict then does not depend on the order of the calls. A list that breaks the rule is refused with each ring and shield and its net, and no file is written:

```
lah::build: p-tap rings and shields tie the p-substrate, which every cell of a block shares, so they must all stand on one net, but this list puts them on 2 nets: pair one's ring on its own source s, pair two's ring on vss; put every p-tap ring and shield on one net, such as vss
```

### lah::block NAME -netlist FILE -floorplan {ROW ...} [-supplies {NET ...}]

Places the list's primitives in rows, routes every net of the block's schematic between their pins and writes one top cell NAME that holds the primitive cells. It is the list's last call, and a list builds one block, so a second `lah::block` is refused. NAME must start with a lower-case letter and hold only a-z, 0-9 and _, and a name of one of the list's primitives is refused, because the block's GDS would overwrite that primitive's.

```tcl
lah::block vga -netlist [lah::built vga.spice] -floorplan [list \
    {bias} {tail in source drive} {load rz cc} {{sw6 d fb t6} ... {sw0 d fb t0}} {fb}]
```

| Option | Meaning | Refused when |
|---|---|---|
| `-netlist` | the block's kit SPICE, with one `.subckt NAME` whose ports become the block's ports | the file cannot be read, holds no `.subckt NAME`, or holds a line other than an X instance inside it |
| `-floorplan` | the rows from top to bottom, each a list of cells from left to right. A cell is a primitive's name, or `{NAME PIN OTHER OTHER_PIN}` to stand NAME so that its pin PIN lies in the column of OTHER's pin OTHER_PIN, in another row | the floorplan or a row is empty, a cell is neither a name nor four words, a primitive is left out or placed twice, a name is unknown, a cell is aligned to a cell of its own row or to a port the cell lacks, the alignments and rows form a cycle, or the cell before it in its row reaches past the aligned column |
| `-supplies` | the nets that run as rails, `vdd vss` by default | empty |

`lah::built NAME` gives the path of a built file of the selected kit, such as the netlist that `make vga` writes, while `lah::build` runs the list.

Before anything is drawn, the block holds every primitive to the netlist. Each primitive's own schematic names its instances: `XNAME_a` and `XNAME_b` of a pair, `XNAME_ref` and `XNAME_out` of a mirror, `XNAME_1` to `XNAME_N` of a string, `XNAME` of a single device (a resistor of several strips, `XNAME_1` and up). Each must be in the netlist with the same model and the same `w`, `l` and `m` (`mult` is not compared). A `w`, `l` or `m` that the primitive's schematic does not give, such as `m` on a resistor strip, must be absent from the netlist, and only `m=1` passes. The nets that a primitive's instances meet map its ports onto the block's nets. A ring or shield net is the block's net of the same name. Every refusal names the instance, and the table gives an example of each.

| Refused | Message |
|---|---|
| an instance that no primitive claims | `no primitive of the call list claims Xspare` |
| a primitive instance that the netlist lacks | `primitive ld needs instance Xld, which netlist FILE lacks` |
| an instance that two primitives claim | `instance Xtail_ref is claimed by two primitives, tail and tail_ref` |
| a model that differs | `instance Xld is sky130_fd_pr__pfet_01v8_lvt in the netlist but sky130_fd_pr__pfet_01v8 in ld` |
| a size that differs or is missing | `instance Xtail_out has w=2.5 in the netlist but w=2 in tail`, `instance Xld has no l in the netlist, but l=0.5 in ld` |
| a size that the primitive does not give | `instance Xrz has m=2 in the netlist, which rz does not give` |
| another number of nodes | `instance Xld has 3 nodes in the netlist and 4 in ld` |
| a port that meets two nets | `net ref of tail meets ibias at Xtail_ref and bias2 at Xtail_out in the netlist` |
| a ring net that meets another net | `ring net vdd of ld is vdd2 at Xld in the netlist` |
| an inner net of a primitive (such as a string's node between two units) that another primitive meets or that is a port | `inner net n4 of fb (Xfb_4, Xfb_5) is t0 in the netlist, which is met by sw (Xsw)` |
| an instance line without nodes or model | `FILE line 8: instance Xbare has no nodes or no model` |

A tap drawn one unit away from where the netlist puts it is therefore refused here and not only in LVS.

The floorplan is checked before anything is drawn too. A cell stands after the cell before it in its row and after the cell it is aligned to, so an aligned cell may take its column from a cell of a later row, and alignments may chain. A cycle among these is refused with its cells, for example `the floorplan's alignments and rows form a cycle, so no cell of it can stand first: a waits for b, b waits for a`.

The placer and router are described under Blocks in the Layout section. The build writes the primitives to `build/KIT/NAME/` (their GDS, schematics and records), so that they do not overwrite the library's own cells, and the block to `build/KIT/gds/NAME.gds` and its record `build/KIT/NAME.lah`. It prints the branch length of every matched net, and refuses a group whose branches differ in length.

### Ports of a pair cell

| Port | Description |
|---|---|
| `da`, `db` | drains of A and B |
| `ga`, `gb` | gates of A and B |
| `s` | common source |
| ring net | well and dummies (`-net`, default `vdd` or `vss`) |
| shield net | outer substrate ring (`-shield`), where given |

In the schematic the devices are `XNAME_a` and `XNAME_b`, each with `m` equal to the finger count. The dummies are not in the schematic, because LVS drops them as shorted devices.

## Layout

Every finger is a unit device of its own with its own diffusion, drawn by the kit. On SKY130 Magic's device generator draws it with its own guard ring turned off. On SG13G2 the `SG13_dev` PCell draws it, and the library adds a gate contact above the diffusion. At short L the PCell's source and drain metal come close to that contact, so the contact is raised until its metal clears theirs by 0.18 um, the kit's metal 1 space. A probe run of KLayout records each distinct unit's box and terminals in `build/sg13g2/abstracts/` before anything is placed. On SKY130 Magic writes the unit and the same reader records it. The row pitch is the widest layer of the unit plus the kit's spacing for that layer.

Fingers of A keep their gate contact on top and fingers of B are mirrored about the row's centre line. The metal 2 tracks are therefore mirror-symmetric: gate A, drain B and source above the row, and gate B, drain A and source below. Each matched track spans the same length, so A and B nets see the same coupling. Metal 1 straps join each finger to its tracks, and metal 3 joins the two source tracks at both row ends. The dummies are covered by a metal 1 plate that runs into the guard ring, so gate, source and drain of each dummy sit on the ring's net, as does its well. Where a ring is on the source net, both source tracks run out on metal 2 to the ring's two sides and drop onto its metal 1 there.

Every unit of a mirror keeps its gate contact on top. One metal 2 track above the row joins every gate. Below the row the reference drains, the output drains and the common source each have a track, in that order from the row outward. Metal 3 joins the gate track to the reference drain track at both row ends, which diode-connects the reference. The gate, reference drain and source tracks run to the row ends, and the output track spans the fingers, as the pair's gate and drain tracks do. A ring on the source net is joined to the source track as for the pair.

A string stands in one row, or in the rows of `-rows`. Each unit is drawn upright by the kit, Magic's generator on SKY130 and the `rppd` PCell on SG13G2, and the units stand side by side at the kit's resistor spacing (0.48 um on SKY130 and 0.3 um on SG13G2, so that the implant and resistor markers of neighbours merge). In one row, unit j is joined to unit j + 1 by metal 1 across their heads, at the top for odd j and at the bottom for even j, so every link is the same shape. The dummies at each end are covered by metal 1 plates that run into the guard ring, so both their heads and their body sit on the ring's net. A folded string stands its rows under one another, the first on top, every unit in the same orientation. Odd rows run left to right and even rows right to left, so a row's last unit stands over the next row's first, and one straight metal 1 strip, as wide as the head, joins the two heads across the gap between the rows. Every link therefore has the same length and layer. Each row has the K dummies of `-dummies` at both ends, a shorter last row fills its free columns with dummies, and with three rows or more K rows of dummies stand above the first row and below the last, so that every unit faces a row of units or dummies on both sides. The gap between rows is 0.48 um on SKY130 and 0.31 um on SG13G2, where it is the space of the p+ implant and of EXTBlock. One guard ring encloses the whole array. On SKY130 the string is drawn flat, because Magic writes the markers of each unit cell apart and leaves them broken between units.

### Pins

Every port of a cell has exactly one pin, a metal 2 rectangle at the cell's top or bottom edge. All pins of a side end at one height beyond every other shape of the cell, wells and implants included, so the pins set the cell's outline. Each pin is centred on the kit's metal 2 pitch from the cell's origin, 0.46 um on SKY130 and 0.48 um on SG13G2. Each net carries one label, a metal 2 label on its pin. A second label of the same name elsewhere would let the extractor join broken pieces by name and hide a broken pin from LVS.

A track's pin leaves on the track's own side of the row. A net with tracks on both sides takes one pin, on the track that crosses fewer tracks on its way out, and at the bottom on a tie, because the ring pins take the top. The pin of an inner track jumps the tracks outside it on metal 3. A via2 on the track takes it up to metal 3, which runs out past the outer tracks and the rings, and a second via2 drops it onto the metal 2 pin beyond them. Tracks at the same distance from the row share one column on both sides, so the pins of `ga` and `gb` mirror each other about the row's centre line, as do those of `da` and `db`. The columns are two metal 2 pitches apart about the centre of the active fingers, and the columns of jumped pins are the nearest to the centre, clear of the metal 3 joins at the row ends. Where a short row has no room for its columns, its tracks are lengthened to reach them, and matched tracks stay alike. The ring and shield nets take their pins at the top, through via1 from the top side of their ring, in the first column over the ring's metal from the left. A ring on a track's net takes no pin of its own.

A string's taps and ends go out from their links and end heads through via1 and metal 2 to the nearer edge. The via sits in the column nearest the middle of its link or head, and where a head is narrower than the via's land, the via sits in the middle and metal 2 jogs over to the column. A folded string takes the taps of its upper half of rows to the top edge and the rest to the bottom, or all of them to the top with `-pins top`, each over the rows on its way. A tap after a row's last unit leaves from that unit's bottom head. Every column keeps one metal 2 pitch from each other column that runs over the same heights, the narrowest pieces choosing first, and a fold in which a tap finds no such column is refused.

| Cell | Pins at the top | Pins at the bottom | Jumped on metal 3 |
|---|---|---|---|
| pair | `ga`, `db`, ring net, shield net | `gb`, `da`, `s` | `ga`, `gb`, `da`, `db` |
| mirror | `ref`, ring net, shield net | `out`, `s` | `out` |
| string | taps after an odd unit count, `vfb` where N is odd, ring net | `vin`, taps after an even unit count, `vfb` where N is even | none |
| folded string | taps and ends of the upper half of rows, ring net | taps and ends of the lower half | none |
| device, transistor | `g`, ring net, shield net | `d`, `s` | `d` |
| device, resistor | as a string, `p` for `vin` and `n` for `vfb` | as a string | none |
| device, capacitor | `top`, `bottom` | none | none |

A capacitor array's pins and a capacitor's are all at the top, as the capacitor array's section describes.

### Blocks

A block stands in rows, the floorplan's first row at the top. The cells of a row stand left to right with a gap between them, and every cell's offset is a multiple of the metal 2 pitch, so every pin of the block lies on one metal 2 grid. Each cell is centred on its row, and the row is as tall as its tallest cell. Where a cell with matched nets at its top and bottom (a pair, or a string with `-pins near`) would then stand half a grid step off centre, the row grows by one grid step, and two such cells in one row whose heights differ by an odd number of grid steps are refused. A cell aligned to another row's pin may stand first in its row and reach left of the block's margin, and then every cell moves right by whole metal 2 pitches. A channel runs above each row and below the last one.

Each pin leaves its cell on a metal 2 branch, straight up from a top pin or down from a bottom pin, into the channel on its side. There it meets its net's trunk, a horizontal metal 3 wire, through a via2. A net has one trunk in each channel where it has pins, from its leftmost to its rightmost connection. A net with pins in more than one channel also gets a spine, a metal 2 column just right of the rows it crosses, which joins its trunks. Branches and spines cross other nets' trunks on another metal and never touch them.

The trunks of a channel take tracks by the constrained left-edge algorithm. Trunks are taken in order of their left end, then their right end, then their name, so the order of the netlist does not matter. Each track is filled in turn with every trunk that keeps its clearance from the trunks already there, so two trunks that touch or come within one via land and one metal 3 space never share a track. Where a pin from the row above and a pin of another net from the row below share a column, both branches run in that column, so the upper net's trunk must lie above the lower one's. A trunk waits for the trunks that must lie before it. A cycle of such constraints, or a channel that needs more than 48 tracks, is refused with the channel (`c0` at the top) and the nets.

The supplies run as metal 3 rails through every channel from the block's left edge to its right edge, and one metal 4 strap per supply at each side joins a supply's rails through via3. Every port of the netlist is a labelled metal 3 pin at the block's edge: the port's trunk in its first channel runs out to the nearer side, and the supplies are labelled on their rails in the top channel. A port that meets no pin of a primitive is refused.

A pair's drains and gates, and the taps of a string in one row, are matched nets. A channel that holds matched nets is filled from their primitive's side, and each group takes one depth, the same number of tracks from its primitive for every member, before the other trunks. With the cells centred in their rows, each member therefore has a branch of the same length and the same vias. Groups that share a trunk keep one depth together. A member on a supply net, or one that meets no other pin and is no port, has no trunk and is left out of its group, and the build lists only the members it routes. A group's depth leaves room for every trunk that must lie before one of its members where branches share a column. The groups take their depths in the order that these constraints give, and otherwise in floorplan order, each at the first depth from that room where all its members fit. Where the left-edge fill still puts a trunk at or past the depth of a group that it must lie before, that group moves one track further and the channels are filled again. Refused: a channel that holds matched nets of the rows above and below it, groups that the shared columns ask to lie both before and after one another (such as a pair whose gate A must lie nearer the pair than drain B in the channel above it, and drain A nearer than gate B in the channel below), and a group that finds no common track. The trunks beyond the branches follow the circuit, so the drain of the pair that feeds the second stage carries more wire than the other.

The kit table's `route` entry gives the numbers, each held to a rule of the kit's DRC deck. A land is given along the trunk by across it.

| Number | SKY130 | SG13G2 |
|---|---|---|
| metal 2 branch | 0.14 um | 0.2 um |
| metal 3 trunk and rail | 0.37 um | 0.29 um |
| track pitch | 0.69 um | 0.5 um |
| cell edge to first trunk | 0.6 um | 0.24 um |
| gap between cells | 2.3 um | 1.92 um |
| via2 land on metal 2 | 0.28 by 0.37 um | 0.2 by 0.29 um |
| via2 land on metal 3 | 0.37 by 0.37 um | 0.5 by 0.29 um |
| least trunk length | 0.7 um | 0.5 um |
| metal 4 strap, and its space | 0.6 um, 0.3 um | 0.6 um, 0.24 um |

On SKY130 Magic places each primitive's cell in the block's top cell and paints the routing. On SG13G2 a KLayout script copies each primitive's cell tree from its own GDS into the block and draws the routing. Every SG13G2 primitive names its transistor PCell variant `pmos` or `nmos` whatever its size, so a cell is shared only where its name and its contents both match, and otherwise the copy takes a new name. Port labels go on the pin layer of their metal and again on its text layer, which the kit's KLayout LVS deck reads.

On SKY130 Magic writes a resistor cell's marker layer only where that cell is the top cell, so the block copies it from each resistor cell's own GDS into the block's GDS. The marker follows the model, the last layer of the model's entry in the kit table: 86/20 (RPM) for `res_high_po` and 79/20 for `res_xhigh_po`. Without it, LVS reads the string and Rz as generic poly resistors.

## Layout checks

`make check` holds every built cell of each kit to what its calls asked for. Beside each cell's layout the build writes a call record, `build/KIT/NAME.lah`. It holds the primitive's calls and what they ask for in nanometres: the device, the finger size, the dummies at each row end, the order of the fingers, the nets of each device's gate, drain and source, and the rings. A string's record holds its unit size and value, its length and each tap's unit count. The record comes from the calls, never from the layout. It also lists the cell's ports and the metal 2 pin that the placer gave each, so that the check can find each pin in the layout. `lah::check` reads the GDS back with KLayout's Python API (`$PYTHON_EXE`), traces each net from the port labels, and holds the layout to the record by seven rules.

| Rule | Fails when |
|---|---|
| `dummy` | a row end has fewer dummy fingers than the call asked for, or a finger is neither a device of the call nor a dummy with its gate, source and drain on the guard ring's net. For a string, an end of any row has fewer dummy units with both heads on the ring's net, a unit stands in a dummy row, or a unit has one head on it. For a capacitor array, fewer than K complete rings of unit-size dummies surround the active units, or a unit is neither a unit of a bit nor a dummy with both plates on the dummy net. |
| `centroid` | the gate-area centroid of a device (A or B of a pair, the reference or output of a mirror) lies more than one grid step (5 nm) from the centre of the active fingers in x or in y, or from the centroid of another device of the primitive. A bit of a capacitor array that has one unit, and the array's terminating unit, must instead lie in a unit cell next to the centre, within one unit pitch of it in x and in y. A mirror built without `-centroid` is not held to this rule. |
| `ring` | a guard or shield ring is not one closed loop of tap diffusion of its kind (n-well and implant), with a closed loop of metal 1 on it, round every finger, on the net that the call names and joined to every finger terminal of that net, or an n-tap ring's n-well leaves a finger outside it. Shapes that touch only at a corner do not close a loop. |
| `finger` | a finger's drawn W or L differs from the call, its gate is no rectangle, or a device has more or fewer fingers than the call asked for. For a string, a unit's drawn body differs from the call's W and L, a layer that makes the recorded resistor does not cover its whole body (on SKY130 the poly, p+ implant and resistor marker, on SG13G2 the p+ implant, salicide block and EXTBlock), or the cell holds another number of units than the string and its dummies |
| `string` | a resistor string breaks or branches, does not run from `vin` to `vfb` (a resistor from `p` to `n`) through the units the call asked for, or a tap's net does not follow the unit count that the call gave it. For a folded string, the bodies do not stand in the recorded rows on one column grid, a unit is not where the fold puts it (each row in turn, odd rows left to right), or a link between rows leaves the column of its two units, is not one straight strip of metal 1 across the gap, is not as wide as a head or differs in size from another link. The columns of every string must stand at one pitch |
| `latchup` | on SG13G2, a part of the N+ diffusion outside an n-well, the channel under a gate included, lies more than 20 um from every p-tap. This is the kit's rule LU.b as its rule table words it. The kit's DRC deck fails only an N+ shape that comes within 20 um of no p-tap at all, so it passes a wide finger whose edge lies near the ring. The check grows the taps by a polygon of 64 corners inside the circle of 20 um, so a point straight across from a tap's side is reached exactly and one past a tap's corner up to 0.12 % short. |
| `pin` | a port of the record's `ports` line has no `pin` line or more than one, a `pin` line names no port, a pin is not on metal 2 or its centre is off the kit's metal 2 pitch, no metal 2 shape covers the recorded pin, that shape carries no metal 2 label of the net, the shape does not reach the cell's top or bottom edge on the pin's side, or the net carries a second label anywhere in the cell, on any layer. The edge is the bounding box of every shape of the flattened cell. |

Each failure prints a line `lah::check: FAIL RULE: PRIMITIVE: ...` with the place in um, and the command exits with a non-zero code. A GDS or record that is missing or cannot be read fails too, and so does a record written on another kit. For every cell the check also prints the centre of the active fingers and each device's centroid with its offset from the centre in nm. `make check KIT=sg13g2` checks one kit. Inside Tcl, `lah::check ?-build FOLDER? ?CELL ...?` checks cells of the selected kit, all cells of `build/KIT` by default.

A capacitor array's record holds the unit's size, the dummy rings, the net of the top plates and of each bit with its units, the dummy net and the plan of unit cells. For an array the check finds each unit capacitor and the nets of its two plates. A unit's top plate is its dielectric's own electrode, which reaches the top plate's metal only through the vias on that dielectric, so a unit whose vias are missing is on no net. The `dummy` rule fails where the active units are not surrounded by K complete rings of dummies of the unit's size with both plates on the dummy net, where a unit is neither a unit of a bit nor such a dummy, or where the dummy net lies in pieces that are not joined. The `centroid` rule takes each bit as a device, with the one-unit exception above, and also fails a unit that stands in a cell where the record's plan puts another bit. The `finger` rule holds each unit's drawn W and L to the record, counts each bit's units, fails a bottom plate that leaves part of its dielectric bare, and fails the top net or a bit's net where it lies in pieces that are not joined, even when each piece carries the net's label. The unit pitch is the smallest step between unit centres that is no shorter than the unit, so that a unit moved by a few nanometres does not shrink it.

A single device's record names its kind. A transistor is held as a mirror without `-centroid` is, by the `dummy`, `finger`, `ring` and `pin` rules, with one device of N fingers. A resistor is held as a string from `p` to `n` without taps, so a strip of another length or a missing strip fails. A capacitor is held as an array of one bit, `bottom`, without dummy rings, so a missing or resized unit fails.

A block's record, `build/KIT/BLOCK.lah`, holds a `block` line and one line `place PRIM RECORD X Y X0 Y0 X1 Y1` for each primitive that `lah::block` placed. It gives the path of the primitive's own record from the block record's folder, the offset of the primitive cell's origin in the block and the cell's box in the block, all in nanometres. The check flattens the block's GDS, cuts out the shapes and labels of every layer inside each box, moves them back to the primitive's origin and holds them to the primitive's record by the same rules as a primitive checked alone. Each failure names the primitive, and the block fails when any of its primitives fails. A primitive that the block moved off its recorded origin is held to pins where its record puts them, so it fails as a primitive drawn off its own origin would. A routing shape or label inside a box is checked as part of that primitive. A record without a `place` line, a `place` line that cannot be read, a missing primitive record, a box that holds no shape and a block GDS without the block's cell fail as well.

## Repository

| Path | Contents |
|---|---|
| `lib/lah/` | the Tcl package, kit tables in `kits/`, the Magic and KLayout back ends |
| `design/examples/` | the example call list |
| `design/vga/` | the VGA's kit-neutral schematic, sizing script, small-signal model and call list |
| `rtl/` | the gain decoder |
| `characterisation/` | the resistor and gm/Id table generators, their tables for each kit and the gm/Id lookup |
| `benches/` | the measurement scripts that `signoff` runs, and in `vga/` the VGA's decks, decoders and deck writer |
| `signoff/` | sign-off configurations, locked limits, `pending` |
| `tests/` | tcltest suites, `cases/` for inputs written here, `faults/` for the planted faults |
| `doc/` | design review table, datasheets, the VGA's sizing reports and layout page, and the layout picture script |
