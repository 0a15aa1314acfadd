# VGA sizing review

This review works concrete cases through the sized VGA of commit `c686599` on the schematic netlists that `make vga` writes (`build/KIT/vga.spice`). Nothing here was extracted, so every figure is a schematic figure. Each finding names the case, the numbers, the row it breaks, a fix and the run that must show it gone.

## How the runs were made

The CI corners ran through sign-off itself.

```
make vga
signoff run signoff/vga_sky130.toml --only spec
signoff run signoff/vga_sg13g2.toml --only spec
```

Every other case is a copy of sign-off's own deck of a bench at tt (`build/signoff/vga_KIT/spec/BENCH/tt/run.sp` with its `cells.spice`), with the model header replaced by the kit's files for the wanted process, supply, temperature, R and C. On SKY130 the header is the same list of `libs.tech/combined` files that sign-off writes, with `parameters_fet_PROCESS`, `corners/PROCESS`, `parameters_res_*`, `parameters_cap_*` and `rescap/res_*__cap_*` chosen for the case. On SG13G2 it is `cornerMOSlv.lib mos_PROCESS`, `cornerMOShv.lib mos_PROCESS`, `cornerRES.lib res_R`, `cornerCAP.lib cap_C`, `hbt_typ`, `dio_tt` for sf and fs, and the bondpad file. Each run folder holds a `.spiceinit` with the lines sign-off writes (`num_threads=1`, `numdgt=10`, `ngbehavior=hsa` on SKY130, the kit's OSDI files on SG13G2), and seed 1. Run this way at the four CI corners, all six binding benches reproduced the 88 figures of both `values.csv` files within a relative difference of 5e-6.

Faults were planted in copies. Cc doubled is `cc_units` 10 (SKY130) and 20 (SG13G2) in a copy of `build/KIT/vga.params.tcl`, netlisted with `tclsh lib/lah/write_netlist.tcl KIT design/vga/vga.sp PARAMS OUT`. The long unit is the `Xfb_12` line of a copy of `build/KIT/vga.spice` with `l=0.825` (SKY130, from 0.55) and `l=2.0025u` (SG13G2, from 1.335u).

Crossing names used below:

| Name | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| `fs_hot_low` | fs | low | 85 C | high (SKY130), wcs (SG13G2) |
| `fs_hot_nom` | fs | nominal | 85 C | typical |
| `ff_hot_low` | ff | low | 85 C | typical |
| `ff_hot_low_hRC` | ff | low | 85 C | high, wcs |
| `ff_hot_high_hRC` | ff | high | 85 C | high, wcs |
| `ff_cold_hRC` | ff | high | -40 C | high, wcs |
| `ss_hot_lRC`, `ss_cold_lRC` | ss | low | 85 C, -40 C | low, bcs |
| `sf_tt`, `fs_tt` | sf, fs | nominal | 27 C | typical |
| `sf_hot_low`, `sf_cold_low`, `fs_cold_low` | sf, sf, fs | low | 85 C, -40 C, -40 C | high or wcs when hot, typical when cold |
| `sf_cold_high`, `fs_cold_high` | sf, fs | high | -40 C | low, bcs |

Low and high supply are 1.62 V and 1.98 V on SKY130, 1.08 V and 1.32 V on SG13G2.

## Summary

| # | Failing case | Row | Severity |
|---|---|---|---|
| 1 | SKY130 at fs and 85 C, the input pair runs in triode | `bandwidth`, `thd`, `input_noise`, `gain_step_6` | high |
| 2 | SKY130, one feedback unit 50 % longer cannot fail `gain_step_6` | planted fault not caught | high |
| 3 | SG13G2, the same planted fault is caught by 3 to 19 mdB | planted fault, fragile | medium |
| 4 | SG13G2 with `vcm` 50 mV low, THD at 85 C | `thd` | medium |
| 5 | `tests/vga_size.test` fails `gm1_sky130` and `gm1_sg13g2` | test command | medium |
| 6 | SG13G2 mirrors run 14 to 24 % above their ratios, with a systematic offset near -3 mV | none (stretch `offset_sigma` cannot see it) | medium |
| 7 | SKY130, `ibias` 20 % low at ff, 85 C, high R and C | `bandwidth` | low |
| 8 | Sizing model against simulation | none at the CI corners | low |
| 9 | Two statements of the sizing report | none | low |

## Finding 1: the SKY130 input pair leaves saturation at fs and 85 C

The first-stage load (`nfet_01v8`, 8/2 um) holds the pair's drains at 0.76 to 0.83 V in every case run, above `vcm` at 0.70 V. The pair's source-drain voltage is therefore its source-gate voltage less about 0.1 V, and it stays saturated only while its source-gate voltage exceeds that 0.1 V plus its saturation voltage. The kit's `fs` section shifts `pfet_01v8_lvt` by +0.155 V in `vth0`, which lowers its threshold, and at 85 C the threshold falls to 0.139 V and the source-gate voltage to 0.237 V.

Operating point, `supply` bench with device figures printed (`@m.xvga.xin_a.msky130_fd_pr__pfet_01v8_lvt[...]`):

| Case | Pair threshold | Vsg | Vsd | Vdsat | gm/gds of pair | Tail node | Drain `da` |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.427 V | 0.466 V | 0.377 V | 0.098 V | 17.5 | 1.166 V | 0.789 V |
| fs, 1.8 V, 27 C | 0.260 V | 0.329 V | 0.213 V | 0.116 V | 9.8 | 1.030 V | 0.818 V |
| ff, 1.62 V, 85 C | 0.205 V | 0.278 V | 0.220 V | 0.128 V | 9.3 | 0.979 V | 0.758 V |
| fs, 1.62 V, 85 C, high R and C | 0.139 V | 0.237 V | 0.136 V | 0.144 V | 3.2 | 0.940 V | 0.803 V |

The loop gain collapses. The DC gain at code 6 is -6.47 against -7.55 at tt, and g6 at 1 MHz is 16.13 dB.

| Case | step6 (dB) | f3dB (MHz) | THD (dBc) | Noise (nV/rtHz) | PM (deg) |
|---|---|---|---|---|---|
| `fs_hot_low` (1.62 V, high R and C) | 2.710 | **7.07** | **-44.6** | **21.00** | 86.5 |
| `fs_hot_nom` (1.8 V, typical) | **2.687** | 8.13 | **-43.7** | **20.94** | 83.7 |
| fs, 1.62 V, 85 C, typical | **2.688** | 8.11 | **-44.0** | **20.97** | not run |
| fs, 1.62 V, 70 C, high R and C | not run | **7.88** | -47.0 | 19.09 | not run |
| fs, 1.62 V, 50 C, high R and C | not run | 8.87 | -51.3 | 17.51 | not run |

Supply current stays at 361 uA. SG13G2 shows no such case (its pair has 0.42 V of source-drain voltage at tt with `vcm` 0.40 V and the load at 0.47 V).

Severity is high, because four binding rows fail at a crossing inside the kit's own corners and the CI corners cannot see it.

Fix: hold the load's gate voltage below `vcm` plus the pair's least source-gate voltage less its saturation voltage, with margin. Two schematic probes were run on a copy of the netlist.

| Load | Case | step6 (dB) | f3dB (MHz) | THD (dBc) | Noise (nV/rtHz) | PM (deg) |
|---|---|---|---|---|---|---|
| `nfet_01v8_lvt` 8/2 um | `fs_hot_low` | 2.806 | 8.78 | -48.8 | 15.69 | 84.3 |
| `nfet_01v8_lvt` 8/2 um | tt | 3.023 | 12.83 | -73.4 | 11.70 | 76.5 |
| `nfet_01v8_lvt` 8/2 um | ff_cold | 3.033 | 17.45 | -72.4 | 9.62 | 73.3 |
| `nfet_01v8` 16/2 um | `fs_hot_low` | 2.800 | 8.88 | -48.4 | **20.27** | 82.9 |

The low-Vt load clears every row at `fs_hot_low` with 0.78 MHz, 3.8 dB and 4.3 nV/rtHz to spare. It was run with `gain`, `bw`, `loop`, `thd` and `noise` at tt, ss_hot, ss_cold, ff_cold, `fs_hot_low` and `fs_hot_nom` only, and its matching and offset were not checked. The sizing script's headroom table must also cover fs and ff at 85 C and refuse a negative pair margin.

Shown gone by: `gain`, `bw`, `thd` and `noise` at fs, 1.62 V and 1.8 V, 85 C, typical and high R and C, on the extracted cell, and a tcltest that the sizing script refuses a pair whose source-drain margin is negative at fs and 85 C. Under the plan's rule the case then becomes a row or is listed.

## Finding 2: the long-unit fault cannot fail on SKY130

On SKY130 the `res_high_po_5p73` unit at L = 0.55 um is 103.9 Ohm, and a unit 50 % longer is only 119.8 Ohm (+15 %), so about 46 Ohm of the unit is body and the rest is in its heads. The sizing report says so itself ("units 12 to 15: worst at unit 12, step 6 at 3.211 dB"), and the plan's 3.4 dB holds only on SG13G2.

| Xfb_12 length | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0.55 um (clean) | 3.023 | 3.014 | 3.044 | 3.035 |
| 0.825 um (50 % longer, the planted fault) | 3.122 | 3.116 | 3.142 | 3.131 |
| 1.1 um (twice) | 3.221 | 3.216 | 3.239 | 3.227 |
| 1.47 um | 3.352 | 3.350 | 3.369 | 3.354 |
| 1.65 um (three times) | 3.415 | 3.415 | 3.431 | 3.416 |

Values are `step6_db` in dB. The planted fault stays 0.16 dB inside the 3.3 dB limit at every CI corner, so `faults` on `vga_sky130` cannot pass. `tests/vga_size.test` checks the printed fault shift on SG13G2 only, so nothing flagged the SKY130 figure.

Severity is high, because the planned sign-off of `vga_sky130` cannot pass its faults check.

Fix: either draw the SKY130 units so that the body dominates, or plant a SKY130 fault that the row can see, such as unit 12 drawn three times as long or shorted. From the kit model's head and body terms (not simulated), a body-dominated unit of about 104 Ohm with a quarter in the heads is near 13 um wide and 2.9 um long, about 12 times the present unit's area, which lowers the feedback pole. Also let the sizing script refuse a kit whose printed fault shift stays inside the row, and run `fault_shift` on both kits.

Shown gone by: `signoff run signoff/vga_sky130.toml --only faults` reports the long-unit fault caught, and `fault_shift` passes on both kits.

## Finding 3: the long-unit fault on SG13G2 is caught by 3 to 19 mdB

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step6_db` with `Xfb_12` at l = 2.0025u | 3.312 | 3.303 | 3.319 | 3.315 |

The sizing model predicts 3.386 dB from resistor ratios alone. The simulated clean step 6 is 0.07 dB below the ratio (3.038 against 3.108 dB at tt) because the loop gain at 1 MHz is finite, and the fault's margin shrinks by the same amount. Wiring resistance in series with each unit after extraction dilutes the long unit further, so the catch can be lost on the extracted cell.

Severity is medium.

Fix: give the fault a margin of at least 0.1 dB in simulation, for example by sizing the SG13G2 unit with a longer body, or by planting unit 12 at twice its length. The sizing script should predict the fault with the 1 MHz loop-gain error included.

Shown gone by: `[[fault]]` long unit on `vga_sg13g2` failing `gain_step_6` on the extracted cell at tt and ss_hot by at least 0.1 dB.

## Finding 4: SG13G2 THD with `vcm` 50 mV low

`thd` with `vcm` changed in the deck's `.param` line:

| Case | `vcm` 0.35 V | 0.375 V | 0.40 V | 0.45 V |
|---|---|---|---|---|
| tt | -49.2 | -54.4 | -57.8 | -61.1 |
| ss_hot | **-43.1** | -48.8 | -53.5 | -59.5 |
| ss_cold | -58.3 | not run | -61.7 | -64.1 |
| ff_cold | -55.7 | not run | -60.8 | -62.8 |
| ff, 1.08 V, 85 C, typical | **-40.0** | not run | -53.3 | not run |

Values are `thd_dbc` in dBc. At ss_cold `vcm` 0.30 V still gives -47.4 dBc. On SKY130 every CI corner stays below -62.9 dBc with `vcm` 0.65 V or 0.75 V.

The plan's watch item names ss_cold as the tightest point, but the hot corners are. A DC sweep of `vin` at code 6 gives the output at which the closed-loop gain has lost 1 %.

| SG13G2 corner | Lowest output with the gain within 1 % | Drive Vdsat |
|---|---|---|
| tt | 0.176 V | 0.156 V |
| ss_hot | 0.199 V | 0.178 V |
| ss_cold | 0.142 V | 0.125 V |
| ff_cold | 0.154 V | not printed |

The output also rests 27 to 31 mV below `vcm` (finding 6), so at ss_hot the 0.4 Vpp tone reaches down to 0.169 V. With 40 mismatch samples (`mos_ss_mismatch`, `res_wcs_mismatch`, `cap_wcs_mismatch`, seeds 1 to 40) at ss_hot the worst THD is -49.6 dBc, with a mean of -53.6 dBc.

Severity is medium. The lock names no `vcm` tolerance, but `vcm` comes from the receiver's reference generator, and 50 mV breaks the row.

Fix: state the `vcm` tolerance in the plan, size the SG13G2 drive for a saturation voltage well below 0.15 V at ss_hot, remove the systematic offset, and move the watch item to ss_hot.

Shown gone by: `thd` at ss_hot and at ff, 1.08 V, 85 C with `vcm` at the stated tolerance on the extracted cell.

## Finding 5: `vga_size.test` fails two cases

`tclsh tests/all.tcl vga_size.test` ends with 10 passed and 2 failed. `gm1_sky130` simulates 0.587 mS against 0.828 mS sized, and `gm1_sg13g2` 0.582 mS against 0.746 mS. The test drives the pair from `Itail 0 tail 80u`, the tail of the earlier 2 x 40 uA sizing, while the sizing now uses 2 x 60 uA. A copy of the test with 120u passes both (0.822 against 0.828 mS, 0.750 against 0.746 mS).

Severity is medium, because the README's test command fails in CI.

Fix: take the tail current from the sizing parameters in the test, not a literal.

Shown gone by: `tclsh tests/all.tcl vga_size.test` with 12 passed.

## Finding 6: SG13G2 mirrors and systematic offset

The sizing report gives 370 uA on both kits. SKY130 simulates 344 to 368 uA. SG13G2 simulates 441 uA at tt, 406 uA at ss_hot, 389 uA at ss_cold and 485 uA at ff_cold, because the short mirrors carry more than their ratios at the operating point (tt):

| Branch | Ratio | Simulated |
|---|---|---|
| bias output (1:2 of 10 uA) | 20 uA | 23.3 uA |
| tail (6:36) | 120 uA | 137 uA |
| second stage (6:66) | 220 uA | 273 uA |

At tt the second stage conducts its current with 0.382 V at its gate while the load's gate sits at 0.471 V, so the first stage must run unbalanced, and the output rests at 0.373 V at tt and 0.369 V at ss_hot with `vcm` 0.40 V. Over the 40 offset samples that sign-off ran at tt, `vos_mv` has a mean of -2.85 mV and a sigma of 1.25 mV. At ss_hot the mean is -3.31 mV. `offset_sigma` is a sigma, so it passes at 1.25 mV while the op-amp has a -3 mV systematic offset. On SKY130 the mean is +0.41 mV.

Severity is medium, because the offset lowers the output into the swing limit of finding 4. No binding row fails on it alone.

Fix: size the SG13G2 mirrors for their ratios at their own drain voltages (longer devices, or the source matched to the reference's drain voltage), match the second stage's current density to the load's, and report the mean offset beside its sigma.

Shown gone by: `supply` within 5 % of the sizing report at every corner on SG13G2, and the mean of `vos_mv` within 0.5 mV of zero.

## Finding 7: `ibias` 20 % low with fast transistors hot

At the CI corners `ibias` at 8 uA and 12 uA passes every binding row on both kits. The least margins are `bandwidth` 8.58 MHz (SKY130 ss_hot, 8 uA), 8.80 MHz (SG13G2 ss_hot, 8 uA) and `thd` -51.7 dBc (SG13G2 ss_hot, 12 uA). At crossings, SKY130 `ff_hot_low_hRC` with 8 uA gives 7.96 MHz, below the row. SG13G2 `fs_hot_low` and `sf_hot_low` with 8 uA give 9.08 and 9.27 MHz, and SG13G2 `ff_hot_high_hRC` with 12 uA gives -47.2 dBc.

Severity is low, since the lock states no tolerance for `ibias`.

Fix: state the `ibias` tolerance and keep 5 % of `bandwidth` margin at ss_hot and `ff_hot_low_hRC` with it.

Shown gone by: `bw` at SKY130 ff, 1.62 V, 85 C, high R and C with `ibias` at the stated low limit.

## Finding 8: the sizing model against the simulation

| Figure | Kit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PM, model / `loop` (deg) | SKY130 | 69.2 / 76.6 | 72.3 / 79.6 | 68.3 / 77.6 | 66.1 / 73.3 |
| PM, model / `loop` (deg) | SG13G2 | 69.8 / 71.7 | 72.9 / 74.8 | 69.8 / 72.4 | 65.2 / 66.5 |
| UGF, model / `loop` (MHz) | SG13G2 | 50.4 / 54.8 | 40.6 / 40.4 | 59.6 / 57.7 | 64.6 / 77.1 |
| f3dB, model / `bw` (MHz) | SKY130 | 13.45 / 12.76 | 10.82 / 10.10 | 16.26 / 14.43 | 18.06 / 17.37 |
| f3dB, model / `bw` (MHz) | SG13G2 | 12.36 / 13.07 | 9.79 / 9.85 | 14.19 / 13.48 | 16.36 / 18.09 |
| Noise, model / `noise` (nV/rtHz) | SKY130 | 14.89 / 15.21 | 16.22 / 16.68 | 12.89 / 13.50 | 13.18 / 13.38 |
| Supply, model / `supply` (uA) | SG13G2 | 370 / 441 | 370 / 406 | 370 / 389 | 370 / 485 |

A loop broken by a 1 GH inductor and a 1 F capacitor gives 75.4, 78.6, 76.4 and 71.9 degrees on SKY130 and 71.0, 74.2, 71.8 and 65.6 degrees on SG13G2, within 1.5 degrees of the probe. The model is therefore 7 to 9 degrees pessimistic on SKY130. It is up to 12.7 % optimistic on SKY130 bandwidth (ss_cold) and 16 % below the simulated SG13G2 crossover at ff_cold. None of these exceeds the margin that its row leaves at the CI corners. The disagreements that matter are the missing fs and ff hot headroom (finding 1), the fault prediction (finding 3) and the SG13G2 supply (finding 6).

Severity is low.

Fix: a tcltest of `f3db` against `bw` within 10 % at each CI corner, and of the supply within 10 %.

## Finding 9: two statements of the sizing report

The report prints the nulling zero as a positive frequency (104.2 MHz at tt on SKY130) for Rz above 1/gm2, which is a left half-plane zero, yet says "The null zero is in the left half-plane where it is negative". On SKY130 the switch's on-resistance is largest at ss_hot (366 Ohm in the report, and 360 Ohm from `gds` of `Xsw6` at `fs_hot_low`), not at ss_cold (295 Ohm), where the plan sizes it.

Severity is low.

Fix: correct the sentence and size the switch at its largest on-resistance over the corners.

## What passed

| Case | Runs | Result |
|---|---|---|
| CI corners, both kits, `signoff run --only spec` | 4 corners, 11 binding rows | every row met on the schematic. Least margins: SKY130 `bandwidth` 10.10 MHz (ss_hot), `phase_margin` 73.3 deg (ff_cold), `thd` -68.0 dBc (ss_hot), `input_noise` 16.68 (ss_hot). SG13G2 `bandwidth` 9.85 MHz (ss_hot), `phase_margin` 66.5 deg (ff_cold), `thd` -53.5 dBc (ss_hot), `input_noise` 17.03 (ss_hot). Steps 2.879 to 3.049 dB |
| Crossings, six binding benches | 14 crossings per kit | SG13G2 all met (least: f3dB 10.15 MHz `fs_hot_low`, PM 65.5 deg `ss_hot_lRC`, THD -50.7 dBc `ff_hot_high_hRC`, noise 16.91 `ss_hot_lRC`, supply 485 uA). SKY130 all met except `fs_hot_low` (finding 1). Least otherwise: f3dB 9.11 MHz `ff_hot_low_hRC`, PM 68.2 deg `ss_hot_lRC`, THD -54.6 dBc `ff_hot_high_hRC`, noise 17.57 |
| `vcm` +-50 mV, `thd`, `bw`, `noise`, `loop` | 4 CI corners per kit | all met except SG13G2 `thd` at 0.35 V (finding 4) |
| `ibias` 8 and 12 uA, six benches | 4 CI corners per kit | all met, supply at most 569.5 uA (SG13G2 ff_cold, 12 uA) |
| Code steps in transient with d_cosim, `vin` -25 mV DC | 12 codes including 7 and three skewed changes through 7 and 0, CI corners and `fs_hot_low` | code 7 gives the output of code 6. Every code settles within 111 ns to 1 % of its distance from `vcm` (at least 1 mV). The largest excursion past the levels a change passes is 10.4 mV (SG13G2 ff_cold, code 6 to 0). Only the start-up, where d_cosim holds every select low at the operating point, reaches a rail (1.687 V on SKY130 tt), and the output settles 36 to 110 ns after the code is applied |
| Overdrive recovery, `vin` +-0.3 V at codes 6 and 0 | CI corners and SKY130 `fs_hot_low` | code 6 back from either rail to within 4 mV in 39 to 123 ns, code 0 in 2 to 27 ns, no latch |
| Phase margin at codes 1 to 6 | CI corners per kit | code 0 has the least margin at every corner (SG13G2 ff_cold: 66.5 at code 0, 70.8 at code 1) |
| Cc doubled, `bw` | CI corners per kit | fault caught. SKY130 6.07, 4.82 and 6.83 MHz at tt, ss_hot and ss_cold, 8.22 MHz at ff_cold. SG13G2 6.20, 4.69 and 6.40 MHz, 8.50 MHz at ff_cold |
| `mult=` with `m=` on SKY130 | 24 seeds, `nfet_01v8` 10/0.5 um diode | sigma of Vgs 0.579 mV with `m=14 mult=14`, 2.079 mV with `m=14` alone, 1.796 mV for one unit |
| SG13G2 THD with mismatch | 40 seeds at tt and ss_hot | worst -55.0 dBc (tt) and -49.6 dBc (ss_hot) |
| Tests | `vga_benches`, `vga_loop`, `vga_model`, `vga_thd`, `vga_write`, `netlist`, `gmid`, `decoder_spice` | all passed |

## Open points

- Every figure is on the schematic. The crossings must be repeated on the extracted cell, as the plan requires.
- The load probes of finding 1 were run at six cases only, and their offset and mirror matching were not checked.
- `gain` and `supply` were not run with mismatch at the crossings, and `offset` ran with mismatch at tt (sign-off) and SG13G2 ss_hot only.
- The SKY130 sf and fs sections of the combined models skew the lvt PMOS far more than the regular devices (+0.155 V and -0.149 V in `vth0`), so the fs hot case depends on those model files.

## Second round

The second round repeats the cases above on commit `2f132b3` (`2f132b368c6bf5fd99bebcadfecc76129d11d0c4`). In that design the first-stage load and the drive are low-Vt NMOS (`nfet_01v8_lvt` on SKY130, `sg13_lv_nmos` on SG13G2), the drive's width gives it the load's Vgs at tt, the switches are sized for 300 Ohm at their worst CI corner, and the sizing script refuses an input pair with less than 0.2 V of Vsd over Vdsat at a CI corner. The SG13G2 load is 4:4 of 8/1 um and its Rz factor is 2.0. Every figure is again a schematic figure.

### How the second round was run

```
make vga
signoff run signoff/vga_sky130.toml --only spec
signoff run signoff/vga_sg13g2.toml --only spec
tclsh tests/all.tcl vga_size.test
```

Every other case used the deck copies described in "How the runs were made", taken from the new `build/signoff/vga_KIT/spec/BENCH/tt/run.sp`. Run this way at the four CI corners, the six binding benches reproduced the 88 figures of both `values.csv` files within a relative difference of 4.6e-6. The faults were planted as before, in copies of the new netlists (`cc_units` 10 and 20, `Xfb_12` at `l=0.825` and `l=2.0025u`).

The mean offset is taken from the 40 samples that sign-off ran at tt (seeds 1 to 40). The same 40 seeds were also run with the netlist of `c686599`, which gives back the first round's -2.85 mV and 1.25 mV on SG13G2. Operating points are the `supply` bench with device figures printed, at the CI corners and at every crossing.

Four crossings were run beyond the first round's table, with all six benches:

| Name | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| `fs_hot_nom` | fs | nominal | 85 C | typical |
| `fs_hot_low_typ` | fs | low | 85 C | typical |
| `ff_hot_nom_hRC` | ff | nominal | 85 C | high, wcs |
| `tt_hot_low_hRC` | tt | low | 85 C | high, wcs |

| Case set | Runs |
|---|---|
| CI corners reproduced, six benches | 48 |
| 14 crossings, six benches | 168 |
| `vcm` 50 mV low and high, `thd` and `bw` at the CI corners, `thd` at the 14 crossings | 88 |
| `ibias` 8 and 12 uA, six benches at the CI corners, `bw` at 8 uA and `thd` at 12 uA at the 14 crossings | 152 |
| Cc doubled (`bw`) and long unit (`gain`) at the CI corners | 16 |
| Four extra crossings, six benches | 48 |
| Operating points with device figures | 38 |
| Operating point and `loop` at tt on the netlist of `c686599` | 2 |
| DC sweeps of `vin` at code 6 | 11 |
| Mismatch, 40 seeds: `offset` at tt and ss_hot, `thd` at ss_hot (both kits) and tt (SG13G2), `offset` at tt on the old netlist | 360 |

All 931 runs ended with their figures printed. The transient code steps, the overdrive recovery, the phase margin at codes 1 to 6 and the `mult=` test of the first round were not repeated.

### Summary of the second round

| # | First-round finding | Second round |
|---|---|---|
| 1 | SKY130 pair in triode at fs and 85 C | rows met at every crossing, but the pair keeps only 0.08 V of margin there, and two variations fail or come close (finding 1 below) |
| 2 | SKY130 long-unit fault cannot fail | remains |
| 3 | SG13G2 long-unit fault caught by 3 to 19 mdB | worse, the fault now escapes at every CI corner |
| 4 | SG13G2 THD with `vcm` 50 mV low | gone on the schematic |
| 5 | `vga_size.test` fails two cases | gone |
| 6 | SG13G2 mirrors and systematic offset | mean offset down to +0.89 mV, mirrors unchanged, sigma up to 1.65 mV |
| 7 | `ibias` 20 % low with fast transistors hot | remains, now at SKY130 `fs_hot_low` |
| 8 | Sizing model against simulation | no row affected, figures updated below |
| 9 | Two statements of the sizing report | gone, one printed label left |
| 10 | new: SKY130 `offset_sigma` above 2 mV | stretch row missed on the schematic |
| 11 | new: SG13G2 noise and bandwidth margins at ss_hot shrank | no row fails |

### Worst figure of each binding row over the crossings

Each figure is the worst of the 14 crossings of the first round's table, against the worst of the four CI corners from sign-off and the worst of the same 14 crossings in the first round. A gain step's worst is the one nearest to a limit.

SKY130:

| Row | Limit | Worst over crossings | Crossing | CI corners (sign-off) | First round, crossings |
|---|---|---|---|---|---|
| `gain_step_1` | 2.7 to 3.3 dB | 2.875 | `fs_hot_low` | 2.881 (ss_hot) | 2.858 (`fs_hot_low`) |
| `gain_step_2` | 2.7 to 3.3 dB | 3.035 | `sf_cold_low` | 3.034 (ss_cold) | 3.035 (`sf_cold_low`) |
| `gain_step_3` | 2.7 to 3.3 dB | 2.928 | `fs_hot_low` | 2.949 (ss_hot) | 2.850 (`fs_hot_low`) |
| `gain_step_4` | 2.7 to 3.3 dB | 2.914 | `fs_hot_low` | 2.947 (ss_hot) | 2.798 (`fs_hot_low`) |
| `gain_step_5` | 2.7 to 3.3 dB | 2.940 | `fs_hot_low` | 2.989 (ss_hot) | 2.771 (`fs_hot_low`) |
| `gain_step_6` | 2.7 to 3.3 dB | 2.948 | `fs_hot_low` | 3.043 (ss_cold) | 2.710 (`fs_hot_low`) |
| `bandwidth` | at least 8 MHz | 8.88 | `fs_hot_low` | 10.17 (ss_hot) | **7.07** (`fs_hot_low`) |
| `phase_margin` | at least 55 deg | 67.7 | `ss_hot_lRC` | 73.0 (ff_cold) | 68.2 (`ss_hot_lRC`) |
| `thd` | at most -45 dBc | -55.3 | `fs_hot_low` | -71.4 (ss_hot) | **-44.6** (`fs_hot_low`) |
| `input_noise` | at most 20 nV/rtHz | 14.53 | `fs_hot_low` | 13.52 (ss_hot) | **21.00** (`fs_hot_low`) |
| `supply_current` | at most 800 uA | 376.7 | `ff_hot_high_hRC` | 367.7 (ff_cold) | 376.6 (`ff_hot_high_hRC`) |

SG13G2:

| Row | Limit | Worst over crossings | Crossing | CI corners (sign-off) | First round, crossings |
|---|---|---|---|---|---|
| `gain_step_1` | 2.7 to 3.3 dB | 2.873 | `ff_hot_low_hRC` | 2.873 (ss_hot) | 2.876 (`ff_hot_high_hRC`) |
| `gain_step_2` | 2.7 to 3.3 dB | 3.028 | `fs_cold_high` | 3.028 (ss_cold) | 3.034 (`fs_cold_high`) |
| `gain_step_3` | 2.7 to 3.3 dB | 2.936 | `ff_hot_low` | 2.937 (ss_hot) | 2.942 (`ff_hot_high_hRC`) |
| `gain_step_4` | 2.7 to 3.3 dB | 2.930 | `ff_hot_low` | 2.931 (ss_hot) | 2.939 (`ff_hot_high_hRC`) |
| `gain_step_5` | 2.7 to 3.3 dB | 2.965 | `fs_hot_low` | 2.966 (ss_hot) | 2.978 (`ff_hot_high_hRC`) |
| `gain_step_6` | 2.7 to 3.3 dB | 3.025 | `fs_cold_high` | 3.024 (ff_cold) | 3.051 (`fs_cold_high`) |
| `bandwidth` | at least 8 MHz | 9.83 | `fs_hot_low` | 9.54 (ss_hot) | 10.15 (`fs_hot_low`) |
| `phase_margin` | at least 55 deg | 71.6 | `ss_hot_lRC` | 71.4 (ff_cold) | 65.5 (`ss_hot_lRC`) |
| `thd` | at most -45 dBc | -55.9 | `ff_hot_high_hRC` | -56.9 (ss_hot) | -50.7 (`ff_hot_high_hRC`) |
| `input_noise` | at most 20 nV/rtHz | 18.12 | `ss_hot_lRC` | 18.23 (ss_hot) | 16.91 (`ss_hot_lRC`) |
| `supply_current` | at most 800 uA | 484.4 | `ff_cold_hRC` | 484.4 (ff_cold) | 485.3 (`ff_cold_hRC`) |

Every binding row is met at every crossing on both kits. The four extra crossings stay within these figures except on SKY130, where `fs_hot_low_typ` gives steps 3 to 6 up to 6 mdB lower (step 6 at 2.942 dB) and `fs_hot_nom` gives `thd` at -54.3 dBc. On SG13G2 the CI corners are tighter than any crossing in `bandwidth` and `input_noise` (ss_hot) and in `phase_margin` (ff_cold).

### Finding 1, second round: the SKY130 pair at fs and 85 C

The low-Vt load holds the pair's drains at 0.70 to 0.71 V at fs and 85 C, against 0.80 V before, and every row is met there. The pair still has its least margin there, 0.08 V against the 0.2 V that the sizing script demands. The script's headroom table covers the CI corners only, and three other crossings also fall just under 0.2 V.

| Case | Pair threshold | Vsg | Vsd | Vdsat | Margin | gm/gds of pair | Drain `da` |
|---|---|---|---|---|---|---|---|
| tt | 0.427 V | 0.460 V | 0.477 V | 0.095 V | 0.381 V | 19.3 | 0.683 V |
| ss_hot | 0.407 V | 0.446 V | 0.451 V | 0.109 V | 0.342 V | 19.4 | 0.695 V |
| `fs_tt` | 0.260 V | 0.321 V | 0.303 V | 0.112 V | 0.191 V | 15.4 | 0.713 V |
| `ff_hot_low` | 0.205 V | 0.271 V | 0.315 V | 0.124 V | 0.192 V | 14.9 | 0.654 V |
| `ff_hot_high_hRC` | 0.205 V | 0.274 V | 0.312 V | 0.126 V | 0.187 V | 14.7 | 0.661 V |
| `fs_hot_low` | 0.139 V | 0.222 V | 0.217 V | 0.134 V | 0.082 V | 8.9 | 0.705 V |
| `fs_hot_nom` | 0.139 V | 0.224 V | 0.215 V | 0.136 V | 0.079 V | 8.7 | 0.709 V |

The sizing model gives 0.324, 0.284, 0.541 and 0.390 V at tt, ss_hot, ss_cold and ff_cold, 0.035 to 0.058 V below the simulated 0.381, 0.342, 0.576 and 0.438 V.

The fs hot crossings meet every row, with the worst THD of any SKY130 case:

| Case | step6 (dB) | f3dB (MHz) | THD (dBc) | Noise (nV/rtHz) | PM (deg) |
|---|---|---|---|---|---|
| `fs_hot_low` | 2.948 | 8.88 | -55.3 | 14.53 | 81.4 |
| `fs_hot_nom` | 2.943 | 10.36 | -54.3 | 14.25 | 77.0 |
| `fs_hot_low_typ` | 2.942 | 10.24 | -54.8 | 14.42 | 76.7 |
| tt (sign-off) | 3.027 | 12.81 | -74.1 | 11.67 | 76.2 |

THD at fs and 85 C is 19 dB worse than at tt. A DC sweep of `vin` at code 6 keeps the gain within 1 % only down to 0.489 V at `fs_hot_low` (`vcm` less 0.211 V), against 0.315 V at tt and 0.344 V at ss_hot. Two variations of `fs_hot_low` come close to a row or fail it:

| Variation at `fs_hot_low` | Figure | Row |
|---|---|---|
| `vcm` 0.65 V | `thd` -48.3 dBc (-62.3 dBc at 0.75 V) | met by 3.3 dB |
| `ibias` 12 uA | `thd` -52.9 dBc | met |
| `ibias` 8 uA | `bw` **7.80 MHz** | fails (finding 7) |

No tcltest shows the script refusing a pair with too little margin at fs and 85 C, and the script has no fs or hot ff corner to check.

Severity is medium. Nothing fails at the nominal `vcm` and `ibias`, but the pair's margin at fs and 85 C is 0.08 V.

Fix: add fs and ff at 85 C and low supply to the sizing script's headroom table and hold the pair there to the same 0.2 V, for example by a wider load whose Vgs is about 0.12 V lower at that corner, with the drive matched to it again. Add the refusal test.

Shown gone by: the sizing report printing the pair's margin at fs, 1.62 V, 85 C above 0.2 V, and `thd` at `fs_hot_low` with `vcm` 0.65 V below -55 dBc on the extracted cell.

### Finding 2, second round: the SKY130 long-unit fault

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step6_db`, clean (sign-off) | 3.027 | 3.020 | 3.043 | 3.038 |
| `step6_db` with `Xfb_12` at l = 0.825 | 3.127 | 3.121 | 3.141 | 3.134 |

The fault stays 0.16 dB inside the 3.3 dB limit at every CI corner, as in the first round. `fault_shift` in `tests/vga_size.test` still runs on SG13G2 only, and the sizing report still prints 3.211 dB for this fault. The finding stands unchanged, with severity high.

### Finding 3, second round: the SG13G2 long-unit fault now escapes

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `step6_db`, clean (sign-off) | 3.007 | 2.987 | 3.022 | 3.024 |
| `step6_db` with `Xfb_12` at l = 2.0025u | **3.279** | **3.264** | **3.292** | **3.289** |
| First round, with the fault | 3.312 | 3.303 | 3.319 | 3.315 |

The fault stays 8 to 36 mdB inside the limit at every CI corner, so `faults` on `vga_sg13g2` cannot pass. The sizing report still predicts 3.386 dB. The clean step 6 at tt is now 0.101 dB below the resistor ratio (3.007 against 3.108 dB), against 0.07 dB before, because the loop gain at 1 MHz fell. Code 6 gives 17.48 dB at tt against 17.61 dB in the first round and 17.86 dB from the ratio.

The operating point at tt points to the new load. With L = 1 um its output conductance is 39 uS per side against 15.5 uS for the old 6/2 um load, while the pair's is 9 uS. The first stage's gain falls from about 29 to about 17.

Severity is high, because the planned sign-off of `vga_sg13g2` can no longer pass its faults check.

Fix: the first round's fixes still apply (a fault that the row can see with 0.1 dB of margin, and a prediction that includes the loop-gain error at 1 MHz). A longer SG13G2 load would restore the first-stage gain and also lower the offset sigma (finding 6, second round).

Shown gone by: `step6_db` with the planted fault above 3.4 dB at every CI corner on the schematic, then on the extracted cell.

### Finding 4, second round: SG13G2 THD with `vcm` 50 mV low is gone

| Case | `vcm` 0.35 V | 0.40 V | 0.45 V |
|---|---|---|---|
| tt | -55.9 | -58.2 | -59.5 |
| ss_hot | -53.2 | -56.9 | -59.1 |
| ss_cold | -58.8 | -60.2 | -62.1 |
| ff_cold | -57.9 | -59.3 | -60.4 |
| `ff_hot_low` (first round -40.0 at 0.35 V) | -52.2 | -57.3 | -59.9 |
| `ff_hot_high_hRC` | **-51.0** | -55.9 | -58.0 |

Values are `thd_dbc` in dBc. The worst over the CI corners and the 14 crossings is -51.0 dBc. With 40 mismatch samples at ss_hot the worst THD is -55.4 dBc (mean -56.9), against -49.6 dBc before. `bw` with `vcm` moved stays at or above 9.36 MHz (SG13G2 ss_hot, 0.45 V) and 10.16 MHz (SKY130 ss_hot, 0.65 V).

The lowest output at which the closed-loop gain holds within 1 % moved little (tt 0.170 V, ss_hot 0.191 V, ss_cold 0.136 V, ff_cold 0.147 V, against 0.176, 0.199, 0.142 and 0.154 V). The output's resting level moved more, to 6 mV above `vcm` at tt and 7 mV at ss_hot from 27 to 31 mV below, which raises the bottom of the tone by about 35 mV. The hot corners remain the tightest ones, not ss_cold as the plan's watch item says, and the plan still states no `vcm` tolerance.

### Finding 5, second round: `vga_size.test` is gone

`tclsh tests/all.tcl vga_size.test` ends with 12 passed and 0 failed. `gm1_sky130` simulates 0.822 mS against 0.828 mS sized, and `gm1_sg13g2` 0.750 against 0.746 mS.

### Finding 6, second round: SG13G2 offset and mirrors

| Figure | First round | Second round |
|---|---|---|
| Mean of `vos_mv`, 40 samples at tt | -2.85 mV | +0.89 mV |
| Mean of `vos_mv`, 40 samples at ss_hot | -3.31 mV | +0.97 mV |
| Sigma of `vos_mv` at tt (sign-off's `offset_sigma`) | 1.25 mV | 1.65 mV |
| Output at rest, tt (`vcm` 0.40 V) | 0.373 V | 0.406 V |
| `supply` at tt, ss_hot, ss_cold, ff_cold (sized 370 uA) | 441, 406, 389, 485 uA | 440, 405, 388, 484 uA |
| Tail, second stage, bias output at tt (ratios 120, 220, 20 uA) | 137, 273, 23.3 uA | 137, 269, 23.3 uA |

The matched Vgs removes most of the systematic offset. The mean is still 0.89 mV, above the 0.5 mV named in the first round. The drive carries 269 uA and not the 220 uA it was matched for, and x1 rests at 0.338 V against 0.326 V at `da`. The mirrors are unchanged, so `supply` is still 19 % above the report at tt and 31 % at ff_cold.

The sigma rose with the load's gm. A threshold mismatch of the load is referred to the input multiplied by the load's gm over the pair's, which is now 0.97 over 0.81 mS (1.19) at tt, against 0.51 over 0.81 mS (0.63) with the old load.

Severity is medium. No binding row fails.

Fix: size the SG13G2 mirrors for their ratios at their own drain voltages, then match the drive at the current it really carries, and lower the load's gm/Id with a longer device.

Shown gone by: `supply` within 5 % of the sizing report at every corner on SG13G2, and the mean of `vos_mv` within 0.5 mV of zero.

### Finding 7, second round: `ibias` 20 % low

At the CI corners `ibias` at 8 uA and 12 uA passes every binding row on both kits. The least margins are `bandwidth` 8.61 MHz (SKY130 ss_hot, 8 uA) and 8.51 MHz (SG13G2 ss_hot, 8 uA, against 8.80 MHz before), `input_noise` 18.64 nV/rtHz (SG13G2 ss_hot, 8 uA) and `thd` -56.1 dBc (SG13G2 ss_hot, 8 uA).

At the crossings, `bw` with 8 uA and `thd` with 12 uA:

| Case | First round | Second round |
|---|---|---|
| SKY130 `fs_hot_low`, 8 uA, `bw` | 6.60 MHz | **7.80 MHz** |
| SKY130 `ff_hot_low_hRC`, 8 uA, `bw` | **7.96 MHz** | 8.28 MHz |
| SG13G2 `fs_hot_low`, 8 uA, `bw` | 9.08 MHz | 8.79 MHz |
| SG13G2 `sf_hot_low`, 8 uA, `bw` | 9.27 MHz | 8.97 MHz |
| SKY130 `fs_hot_low`, 12 uA, `thd` | not run | -52.9 dBc |
| SG13G2 `ff_hot_high_hRC`, 12 uA, `thd` | -47.2 dBc | -55.5 dBc |

SKY130 `fs_hot_low` with 8 uA is the one failing case. Severity stays low while the lock states no `ibias` tolerance. The fix and the run that shows it gone are those of the first round, with `fs_hot_low` added.

### Finding 8, second round: the sizing model against the simulation

| Figure | Kit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| PM, model / `loop` (deg) | SKY130 | 68.6 / 76.2 | 71.8 / 79.0 | 67.8 / 77.3 | 65.6 / 73.0 |
| PM, model / `loop` (deg) | SG13G2 | 74.0 / 77.0 | 77.6 / 80.1 | 73.7 / 77.1 | 69.2 / 71.4 |
| UGF, model / `loop` (MHz) | SG13G2 | 52.3 / 55.5 | 42.1 / 41.0 | 62.7 / 58.8 | 67.7 / 78.6 |
| f3dB, model / `bw` (MHz) | SKY130 | 13.50 / 12.81 | 10.85 / 10.17 | 16.33 / 14.43 | 18.12 / 17.39 |
| f3dB, model / `bw` (MHz) | SG13G2 | 12.14 / 12.55 | 9.65 / 9.54 | 13.94 / 12.98 | 16.04 / 17.23 |
| Noise, model / `noise` (nV/rtHz) | SKY130 | 11.50 / 11.67 | 13.27 / 13.52 | 9.47 / 9.76 | 9.47 / 9.58 |
| Noise, model / `noise` (nV/rtHz) | SG13G2 | 15.96 / 15.73 | 18.34 / 18.23 | 14.02 / 14.03 | 13.30 / 13.05 |
| Supply, model / `supply` (uA) | SG13G2 | 370 / 440 | 370 / 405 | 370 / 388 | 370 / 484 |

The model is 7.2 to 9.5 degrees pessimistic on SKY130, up to 13 % optimistic on SKY130 bandwidth (ss_cold) and 14 % below the SG13G2 crossover at ff_cold. No row depends on these gaps at the CI corners. No tcltest of `f3db` against `bw` or of the supply was added.

### Finding 9, second round: the sizing report's statements

The report now says "A positive null zero lies in the left half-plane." The switches are sized at their worst CI corner. The model gives 296 Ohm at ss_hot on SKY130, and `gds` of `Xsw6` gives 284 Ohm at ss_hot and at most 285 Ohm over the crossings (`fs_hot_low`). On SG13G2 the model gives 288 Ohm at ss_cold and the simulation at most 243 Ohm (ss_cold). One label is left. The report's "switches" line still names ss_cold (238 Ohm on SKY130), not the corner that sized them. Severity is low.

Fix: print the on-resistance at the worst corner in the "switches" line.

### Finding 10, second round (new): SKY130 `offset_sigma` above 2 mV

Sign-off reports the stretch row `offset_sigma` missed on the schematic at 2.012 mV (at most 2). The same 40 seeds on the netlist of `c686599` give 1.95 mV, so the change of design raised it by 0.06 mV. The mean is -0.22 mV at tt and -0.36 mV at ss_hot, and the sigma at ss_hot is 2.01 mV. The row gates nothing. Severity is low.

Fix: a larger load area on SKY130, or a note in the datasheet that the stretch row is missed.

### Finding 11, second round (new): SG13G2 margins at ss_hot shrank

| Row at SG13G2 ss_hot | First round | Second round | With `ibias` 8 uA |
|---|---|---|---|
| `bandwidth` | 9.85 MHz | 9.54 MHz | 8.51 MHz |
| `input_noise` | 17.03 nV/rtHz | 18.23 nV/rtHz | 18.64 nV/rtHz |

The noise margin at ss_hot is now 1.8 nV/rtHz (9 %) on the schematic, before wiring and the extracted switch are added. The sizing model gives the load 9.76 nV/rtHz at ss_hot against 6.98 before, because its gm has almost doubled. No row fails. Severity is low.

Fix: the longer SG13G2 load of findings 3 and 6 lowers its gm and its noise.

Shown gone by: `noise` at SG13G2 ss_hot on the extracted cell at least 2 nV/rtHz below the row.

### Faults at the CI corners

| Fault | Kit | tt | ss_hot | ss_cold | ff_cold | Caught |
|---|---|---|---|---|---|---|
| Cc doubled, `f3db_mhz` | SKY130 | 6.09 | 4.84 | 6.83 | 8.23 | at tt, ss_hot and ss_cold |
| Cc doubled, `f3db_mhz` | SG13G2 | 6.15 | 4.69 | 6.34 | 8.39 | at tt, ss_hot and ss_cold |
| Long unit, `step6_db` | SKY130 | 3.127 | 3.121 | 3.141 | 3.134 | no (finding 2) |
| Long unit, `step6_db` | SG13G2 | 3.279 | 3.264 | 3.292 | 3.289 | no (finding 3) |

### Open points of the second round

- Every figure is still on the schematic. The crossings must be repeated on the extracted cell.
- The pair's margin at fs and 85 C was read from operating points only, and the fs hot cases were not run with mismatch.
- The transient code steps, the overdrive recovery and the phase margin at codes 1 to 6 were not repeated on the new design.
