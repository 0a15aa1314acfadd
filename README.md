# lahprims

lahprims is a Tcl library of matched analog primitives. You describe a matched structure once, as a short call list, and the library draws it on SKY130 and on IHP SG13G2 with the same placement, the same routing and the same matching rules. Each primitive comes with its SPICE schematic, written from the call and not from the layout, so that LVS compares two independent views.

The first primitive is the matched pair with its guard ring. The example call list builds the input pair of a PMOS differential stage:

```tcl
lah::pair in -dev sg13_lv_pmos -w 4 -l 0.5 -nf 8 -pattern ABBA -dummies 2
lah::guard in -ring ntap -shield vss
```

## Set-up and use

You need a Debian machine with Magic, KLayout, Netgen, ngspice and the sign-off command `signoff` on the PATH, `PDK_ROOT` pointing at a folder that holds `sky130A` and `ihp-sg13g2`, and `PYTHON_EXE` naming a Python that has the `klayout` module. Both commands below install Tcl and tcllib with apt where they are missing, and stop with a message where a tool or kit is missing.

Build the example on both kits:

```sh
make example
```

Run the tests:

```sh
make test
```

The test command ends with a line `N passed, N failed`. `make example KIT=sky130` builds one kit, and `make example CALLS=FILE` builds another call list. The build writes, for each kit and each primitive, the layout `build/KIT/gds/NAME.gds` and the schematic `build/KIT/NAME.spice`.

## Sign-off

The project's sign-off is the `signoff` command, which this project needs but does not contain. `make signoff` builds the example and the edge call lists and runs `signoff run signoff/prims_sky130.toml` and `signoff run signoff/prims_sg13g2.toml`. Each run checks DRC with the kit's decks, LVS, extraction and the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.

`.ci/run` runs the test command, builds every layout and netlist from source and runs `signoff run` on both configurations.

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

The edge call lists `tests/cases/edges_sky130.tcl` and `tests/cases/edges_sg13g2.tcl` build every call name at its kit's smallest W and L, and NMOS and PMOS pairs of 10 um length, with 0 and 16 dummies and with a ring and a shield on the source net, and the pair `short` (5 um by 0.15 um), which once broke the metal 1 spacing on SG13G2. `make edges` builds them, and both `prims` configurations sign their cells off beside the example. `make draw SEED=1 COUNT=40` goes further outside CI. It writes COUNT random calls that the library accepts for each kit (`tests/draw_calls.tcl`), with W up to 6 um, L up to 12 um, up to 16 fingers, dummies from 0 to 3 or 16, and rings and shields on `s`, `tail`, `sub` and the rails. It builds them into `build/draw/seed1` for seed 1 and runs `signoff run --only drc,lvs,pex` on their cells.

### lah::guard NAME -ring ntap|ptap [-net NET] [-shield NET]

Draws a closed ring of tap diffusion, with contacts and metal 1 all round, around primitive NAME. The ring ties the well of the pair, so a PMOS pair takes an `ntap` ring and an NMOS pair a `ptap` ring. `-net` names the ring's net, `vdd` for `ntap` and `vss` for `ptap` by default. The dummies tie to this net, which is the net of their well. A ring on the pair's source net (`-net s` or `-shield s`) is joined to both source tracks inside the cell. `-shield` adds an outer ring of substrate taps on another net around an `ntap` ring. A pair must have a guard before it can be built.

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

Fingers of A keep their gate contact on top and fingers of B are mirrored about the row's centre line. The metal 2 tracks are therefore mirror-symmetric: gate A, drain B and source above the row, and gate B, drain A and source below. Each matched track spans the same length, so A and B nets see the same coupling. Metal 1 straps join each finger to its tracks, and metal 3 joins the two source tracks at both row ends. The dummies are covered by a metal 1 plate that runs into the guard ring, so gate, source and drain of each dummy sit on the ring's net, as does its well. Where a ring is on the source net, both source tracks run out on metal 2 to the ring's two sides and drop onto its metal 1 there. Port labels sit on the tracks and on the rings.

## Repository

| Path | Contents |
|---|---|
| `lib/lah/` | the Tcl package, kit tables in `kits/`, the Magic and KLayout back ends |
| `design/examples/` | the example call list |
| `benches/` | the measurement scripts that `signoff` runs |
| `signoff/` | sign-off configurations, locked limits, `pending` |
| `tests/` | tcltest suites, `cases/` for inputs written here |
| `doc/` | design review table and datasheets |
