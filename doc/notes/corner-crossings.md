# Corner crossings

The locked corners pair slow devices with the cold end and worst-case passives, and fast devices
with the hot end and best-case passives. The supply and temperature ranges of the specification
(1.08 to 1.32 V, -40 to 85 C) also allow the crossings between them. We ran every block testbench
and the snm, qcrit, weak_write and column_read benches once at five such crossings, outside CI and
without mismatch, to see whether a block stops working or misses its budget there.

## Crossings

| Crossing | Devices | Temperature | Supply | res and cap | How it runs |
|---|---|---|---|---|---|
| ss_cold_lo | ss | -40 C | 1.08 V | wcs | `signoff sim --corner ss_cold`, the ss_cold corner itself |
| ss_cold_hi | ss | -40 C | 1.32 V | wcs | `signoff sim --corner ss_cold --at vdd=1.32` |
| ff_hot_lo | ff | 85 C | 1.08 V | bcs | `signoff sim --corner ff_hot --at vdd=1.08` |
| ss_bcs | ss | -40 C | 1.08 V | bcs | copy of the ss_cold_lo run deck with the passives changed |
| ff_wcs | ff | 85 C | 1.32 V | wcs | copy of the ff_hot run deck with the passives changed |

ss_bcs and ff_wcs keep the supply and temperature of their device corner (ss_cold and ff_hot), so
the passives are the only change from a locked corner and any shift in a figure is theirs. The
HBT models follow the resistor and capacitor models, as they do in the locked corners. No block
holds an HBT.

`signoff sim` takes the corner, the supply and the temperature (`--corner`, `--at vdd=`,
`--at temp=`), but the resistor, capacitor and HBT models belong to the corner entry of the locked
limits. The passives crossings are therefore run from a copy of signoff's own `run.sp`, with its
`.lib` lines for cornerRES, cornerCAP and cornerHBT rewritten, beside signoff's `cells.spice` and
`.spiceinit`. The post script of a bench (the butterfly measurement of snm) is rerun on the copy's
folder.

Note that the kit's capacitor corners scale only its capacitor models (cparasitic by 0.9 or 1.1)
and its resistor corners only its resistors. The estimated wire loads are cparasitic instances, so
they follow the corner. The capacitors of the Magic extractions (bitcell, precharge, writedrv,
senseamp, timer) are plain elements and do not, nor does the extracted bitline load of the other
rows that column_read adds as a plain capacitor. No block holds a kit resistor, so res_bcs and
res_wcs change nothing in these benches.

## How it runs

```
make layout all
make crossings
```

`make crossings` runs `tclsh scripts/crossings.tcl`. Names of benches on its command line keep
only those benches (`tclsh scripts/crossings.tcl precharge snm`). Everything is written under
build/crossings.

- Each block deck in benches/blocks is copied to build/crossings/blocks/CROSSING/ with its
  cornerMOSlv and cornerCAP `.lib` lines, its `.temp` and its `.param vdd` rewritten, and its cells
  included by absolute path. The block decks load no resistor models. The unchanged deck is run as
  well, as the block's own corner.
- The four cell and column benches run through `signoff sim signoff/kunqcell.toml BENCH --corner C
  --samples 0 --at vdd=V -j 1`, each into its own `--out` folder. ff_hot at 1.32 V is run too, as
  the source of ff_wcs and as the reference beside it.
- Every header line that sets the corner must be found, or the run fails.
- A run fails on a non-zero exit, an ngspice error, a failed measure, a figure that is not a
  number, or no figure at all. All runs are made before the target fails.
- build/crossings/results.txt holds one line per bench and crossing, `ok` or `FAILED` with the
  cause, then every figure that the deck prints as `name = value`. The measures that the signoff
  decks print along the way are not copied.
- At most two runs go at once, each ngspice on one thread. The whole target took 7.9 minutes on
  two cores (15.6 CPU minutes) at commit 011e7bc.

When the runner was written, we printed the supply, the temperature, `cap_cpara` and the kit's
`sg13g2_lv_nmos_ctl` from inside rewritten copies of the precharge deck and of snm's run deck. ss_bcs
gave 1.08 V, -40 C, 0.9 and 0.4939 (the mos_ss value), and ff_wcs gave 1.32 V, 85 C, 1.1 and 1.431
(mos_ff). On a scratch copy of the tree, a block deck without `.temp`, a deck with a failing measure
and a tree without the signoff configuration were each recorded as FAILED.

## What was run

The run was made in a clone of the tree at commit 011e7bc, with no uncommitted changes, by
`make layout all` and then `make crossings`. Every drawn block reported no DRC error in Magic. All
78 runs produced their figures, and none failed. The target took 7.9 minutes of wall time and
15.6 CPU minutes, with at most two runs at once on a machine that other jobs shared.

Which netlist each bench simulates was read from the decks and from the netlists/ folder of each
signoff run:

| Bench | Simulates |
|---|---|
| block decks (ctrl, precharge, rowdec, senseamp, senseamp_standby, sleep, sleep_standby, timer, writedrv) | schematics only. They include cells/*.spice and run in plain ngspice, so the bitcells and replica cells in them are schematic too. |
| snm | the schematic cell (bitcell_schematic), with the bitlines held 166 mV above VDD |
| qcrit | the bitcell extracted by Magic from build/layout |
| weak_write | the extracted precharge and write driver, the schematic cell under test (bitcell_schematic), the other rows as lumped access devices, kit buffers |
| column_read | the extracted bitcell, precharge, write driver, sense amplifier and timer, schematic replica cells, a schematic copy of the row 15 decode path with its extracted wire, and the access path of ctrl as kit cells |

## Block testbenches

The own corner is tt for ctrl, sf_cold for writedrv, ff_hot (1.32 V, 85 C, bcs) for
senseamp_standby and sleep_standby, and ss_cold for the rest, where it is the same run as ss_cold_lo.
Every figure below is from the schematic.

| Bench | Figure | Own corner | ss_cold_lo | ss_cold_hi | ff_hot_lo | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ctrl | read_wlen_ns | 0.313 | 0.49 | 0.291 | 0.322 | 0.491 | 0.231 |
| ctrl | read_rwlen_ns | 0.375 | 0.595 | 0.352 | 0.388 | 0.596 | 0.277 |
| ctrl | pre_lead_ns | 0.0568 | 0.0903 | 0.0531 | 0.0581 | 0.0964 | 0.0388 |
| ctrl | read_wlen_off_ns | 0.329 | 0.499 | 0.307 | 0.338 | 0.499 | 0.244 |
| ctrl | latch_close_ns | 0.0844 | 0.128 | 0.0801 | 0.09 | 0.128 | 0.0667 |
| ctrl | read_wlen_again_mv | 0.0537 | 0.058 | 0.127 | 0.00845 | 0.0548 | 0.0493 |
| ctrl | wden_write_mv | 1200 | 1080 | 1320 | 1080 | 1080 | 1320 |
| ctrl | wwen_write_mv | < 0.001 | < 0.001 | < 0.001 | 0.00471 | < 0.001 | 0.00455 |
| ctrl | wden_weak_mv | < 0.001 | < 0.001 | < 0.001 | 0.00471 | < 0.001 | 0.00457 |
| ctrl | wwen_weak_mv | 1200 | 1080 | 1320 | 1080 | 1080 | 1320 |
| ctrl | siso_hold_ns | 0.464 | 0.637 | 0.416 | 0.5 | 0.637 | 0.379 |
| ctrl | wen_clk_low_mv | 0.0383 | 0.029 | 0.048 | 0.0469 | 0.0307 | 0.0654 |
| ctrl | wlen_ce_low_mv | 0.0315 | 0.0221 | 0.0231 | 0.0369 | 0.0223 | 0.0336 |
| precharge | bl_low_mv | < 0.001 | < 0.001 | < 0.001 | 0.0145 | < 0.001 | 0.00549 |
| precharge | precharge_ns | 0.396 | 0.396 | 0.275 | 0.316 | 0.372 | 0.268 |
| rowdec | wl_delay_ns | 0.529 | 0.529 | 0.302 | 0.346 | 0.526 | 0.246 |
| rowdec | wl_off_ns | 0.304 | 0.304 | 0.182 | 0.188 | 0.303 | 0.134 |
| rowdec | wl_kill_ns | 0.211 | 0.211 | 0.128 | 0.131 | 0.208 | 0.0952 |
| rowdec | other_max_mv | 0.512 | 0.512 | 0.698 | 0.693 | 0.521 | 0.853 |
| senseamp | sense_q0_ns | 0.382 | 0.382 | 0.232 | 0.249 | 0.37 | 0.183 |
| senseamp | sense_q1_ns | 0.373 | 0.373 | 0.229 | 0.249 | 0.356 | 0.188 |
| senseamp | saeq_n_lag_ns | 0.16 | 0.16 | 0.0906 | 0.101 | 0.159 | 0.071 |
| senseamp | q_kick_mv | 2.94 | 2.94 | 3.51 | 4.16 | 3.02 | 5.02 |
| senseamp | q_excursion_mv | 1.31 | 1.31 | 1.79 | 1.99 | 1.44 | 2.47 |
| senseamp | q_transition_mv | 53.9 | 53.9 | 56 | 42 | 59 | 41.8 |
| senseamp | write_q_move_mv | 0.004 | 0.004 | 0.004 | 0.011 | 0.003 | 0.01 |
| senseamp | write_sense_min_mv | 1066.1 | 1066.1 | 1299.2 | 1058.0 | 1065.6 | 1292.1 |
| senseamp | reads_correct | 7 | 7 | 7 | 7 | 7 | 7 |
| senseamp | sleep_q_move_mv | 3.09 | 3.09 | 3.86 | 5 | 3.32 | 6.06 |
| senseamp | sleep_detector_mv | 1015.7 | 1015.7 | 1200.8 | 972.2 | 1008.0 | 1188.2 |
| senseamp_standby | sleep_q1_vddp_0v_na | 6.58 | 0.043 | 0.0615 | 5.59 | 0.043 | 6.58 |
| senseamp_standby | sleep_q1_vddp_mid_na | 6.22 | 0.0127 | 0.0312 | 5.32 | 0.0127 | 6.22 |
| senseamp_standby | sleep_q0_vddp_0v_na | 4.53 | 0.0797 | 0.102 | 3.66 | 0.0797 | 4.53 |
| senseamp_standby | sleep_q0_vddp_mid_na | 4.14 | 0.0166 | 0.0348 | 3.41 | 0.0166 | 4.14 |
| senseamp_standby | held_correct | 2 | 2 | 2 | 2 | 2 | 2 |
| sleep | wake_vddp_ns | 3.12 | 3.12 | 2.12 | 2.62 | 3.01 | 2.1 |
| sleep | wake_iso_ns | 3.08 | 3.08 | 2.02 | 2.4 | 2.97 | 1.91 |
| sleep | vddp_asleep_mv | 15.1 | 15.1 | 18.1 | 18.6 | 17.4 | 19.9 |
| sleep | vddp_droop_mv | 104.9 | 104.9 | 82.1 | 105.6 | 106.3 | 87.4 |
| sleep_standby | sleep_vdd_na | 108.8 | 0.0986 | 0.266 | 93.7 | 0.0986 | 108.8 |
| sleep_standby | vddp_mv | 37.9 | 0.0168 | 0.0318 | 36.4 | 0.0126 | 37.9 |
| sleep_standby | vddp_drift_mv_per_us | 0.00283 | -0.00299 | -0.00356 | 0.00323 | -0.00119 | 0.00734 |
| timer | sae_ns | 0.92 | 0.92 | 0.528 | 0.589 | 0.903 | 0.421 |
| timer | split_mv | 482.7 | 482.7 | 577.5 | 495.0 | 505.2 | 564.9 |
| timer | wl_ns | 0.577 | 0.577 | 0.333 | 0.38 | 0.574 | 0.271 |
| timer | rwl_ns | 0.511 | 0.511 | 0.292 | 0.34 | 0.507 | 0.242 |
| timer | rbl_at_sae_mv | 14.6 | 14.6 | 23.3 | 39.9 | 13.1 | 68.6 |
| timer | wl_kill_ns | 0.105 | 0.105 | 0.0678 | 0.0644 | 0.104 | 0.0476 |
| timer | saeq_n_lag_ns | 0.0618 | 0.0618 | 0.0454 | 0.0764 | 0.0589 | 0.0647 |
| timer | bl_min_mv | 538.3 | 538.3 | 656.7 | 554.1 | 504.6 | 719.6 |
| timer | q_end_mv | -0.00474 | -0.00474 | < 0.001 | 0.00123 | -0.0031 | 0.00113 |
| writedrv | write_ns | 0.479 | 0.521 | 0.312 | 0.37 | 0.509 | 0.276 |
| writedrv | q_end_mv | < 0.001 | < 0.001 | < 0.001 | 0.00498 | < 0.001 | 0.00363 |

## Cell and column benches

These are single runs without mismatch, so they are nominal figures and not the statistics of the
rows (mean minus 3 sigma of 200 seeds for read_snm, lowest of 100 seeds for qcrit and weak_write,
30 seeds for read_mismatch). ss_cold_lo is the ss_cold corner, and ff_hot is its own corner at
1.32 V. snm is from the schematic cell, qcrit from the extracted cell, and weak_write and
column_read from the mix given under What was run.

| Bench | Figure | ss_cold_lo | ss_cold_hi | ff_hot_lo | ss_bcs | ff_wcs | ff_hot |
|---|---|---|---|---|---|---|---|
| snm | read_snm_mv | 270.0 | 309.7 | 201.4 | 270.0 | 221.7 | 221.7 |
| snm | snm_lobe_q1_mv | 270.0 | 309.7 | 201.4 | 270.0 | 221.7 | 221.7 |
| snm | snm_lobe_q0_mv | 270.0 | 309.7 | 201.4 | 270.0 | 221.7 | 221.7 |
| snm | snm_square_q_v | 0.785 | 0.959 | 0.792 | 0.785 | 0.968 | 0.968 |
| snm | snm_square_qb_v | 0.254 | 0.298 | 0.255 | 0.254 | 0.312 | 0.312 |
| qcrit | qcrit_n_q0_fc | 12.3 | 15.8 | 11.5 | 12.3 | 14.9 | 14.9 |
| qcrit | qcrit_n_q1_fc | 12.3 | 15.9 | 11.5 | 12.3 | 14.9 | 14.9 |
| qcrit | qcrit_p_q0_fc | 19.1 | 25.7 | 19.1 | 19.1 | 25.5 | 25.5 |
| qcrit | qcrit_p_q1_fc | 19 | 25.7 | 19.1 | 19 | 25.5 | 25.5 |
| qcrit | qcrit_n_fc | 12.3 | 15.8 | 11.5 | 12.3 | 14.9 | 14.9 |
| qcrit | qcrit_p_fc | 19 | 25.7 | 19.1 | 19 | 25.5 | 25.5 |
| weak_write | healthy_kept | 1 | 1 | 1 | 1 | 1 | 1 |
| weak_write | defect_flipped | 1 | 1 | 1 | 1 | 1 | 1 |
| weak_write | healthy_min_mv | 985.9 | 1189.1 | 966.1 | 985.9 | 1173.2 | 1173.2 |
| weak_write | defect_max_mv | < 0.001 | < 0.001 | 0.0116 | < 0.001 | 0.0111 | 0.0111 |
| weak_write | bl_end_mv | 259.6 | 394.9 | 389.6 | 259.6 | 535.5 | 535.5 |
| weak_write | blb_end_mv | 963.8 | 1121.9 | 883.5 | 963.8 | 1035.3 | 1035.3 |
| weak_write | bl1_end_mv | 963.8 | 1121.9 | 883.5 | 963.8 | 1035.3 | 1035.3 |
| weak_write | blb1_end_mv | 259.6 | 394.9 | 389.6 | 259.6 | 535.5 | 535.5 |
| column_read | bits_correct | 4 | 4 | 4 | 4 | 4 | 4 |
| column_read | split_mv | 583 | 687 | 559 | 625 | 623 | 659 |
| column_read | sae_ns | 1.83 | 1.06 | 1.11 | 1.78 | 0.8 | 0.78 |

## VDDP droop of the macro

The sleep block bench misses its droop budget with its stand-in load (Findings), so the macro's
access bench, whose droop the project row vddp_droop holds to 60 mV at ss_cold (-40 and 85 C),
was also run at the crossings. These runs are not part of `make crossings`. Each is
`signoff sim signoff/kunqcell.toml access --corner C --samples 0 --at temp=T -j 1`, with
`--at vdd=V` where the supply is not the corner's own, and the runs with other passives are copies
of a run deck with the `.lib` lines rewritten as the runner does. They simulate the drawn periphery
(extracted array, column slices, row decoder and timer, with ctrl and sleep as schematics), with
VDDP as one node. Every run read all 64 bits and took about 5 CPU minutes.

| Run | Devices | Temperature | Supply | res and cap | vddp_droop_mv | access_ns | q_excursion_mv |
|---|---|---|---|---|---|---|---|
| ss_cold_lo | ss | -40 C | 1.08 V | wcs | 47.7 | 2.459 | 32.0 |
| ss_cold at 85 C | ss | 85 C | 1.08 V | wcs | 53.4 | 2.445 | 23.9 |
| ss_cold_hi | ss | -40 C | 1.32 V | wcs | 66.9 | 1.425 | 33.0 |
| ss_bcs | ss | -40 C | 1.08 V | bcs | 47.9 | 2.443 | 34.3 |
| ss_bcs at 85 C | ss | 85 C | 1.08 V | bcs | 53.5 | 2.429 | 25.8 |
| ff_hot_lo | ff | 85 C | 1.08 V | bcs | 60.9 | 1.524 | 18.9 |
| ff_hot_lo at -40 C | ff | -40 C | 1.08 V | bcs | 54.8 | 1.522 | 25.9 |
| ff_hot | ff | 85 C | 1.32 V | bcs | 80.7 | 1.064 | 22.1 |
| ff_wcs | ff | 85 C | 1.32 V | wcs | 80.8 | 1.071 | 20.9 |

## Findings

All 78 runs gave their figures, and every block works at every crossing. The budgets below are
those of the Blocks table in the kunqcell architecture, the rows those of each drawn block's own
configuration, and the row figures those that the README gives for the CI run of 06f677d on the
extracted blocks. The crossings do not run the rows' own benches, so a block bench's figure and its
row's figure come from different testbenches and loads.

- The macro's VDDP droop exceeds 60 mV at four of the corners we tried: 80.7 mV at ff_hot,
  80.8 mV at ff_wcs, 66.9 mV at ss_cold_hi and 60.9 mV at ff_hot_lo. The architecture sets the
  60 mV budget at ss_cold, where it is met (47.7 mV at -40 C, 53.4 mV at 85 C), and the row
  vddp_droop runs only there, on the reason that the header is weakest at the slow corner. The
  droop grows with the supply and with fast devices instead, so the row sees none of these. Every
  access run read all its bits, and Q moved at most 34.3 mV outside the rails after a read
  (ss_bcs), against 50 mV. doc/notes/vddp-droop-corners.md gives the cause and a proposed fix.
- The sleep block bench misses its droop budget at its own corner and at every crossing: 104.9 mV
  at ss_cold and 82.1 to 106.3 mV at the crossings (worst ss_bcs), against 60 mV. Its stand-in
  load (2 mA for 1 ns) is heavier than the periphery's own demand (doc/notes/standby-leakage.md),
  so the macro's figures above are the ones that count.

The other blocks against their budgets and rows, at the worst crossing:

- rowdec: WL at 50% 0.529 ns after WLEN at ss_cold_lo (0.526 ns at ss_bcs), against 0.6 ns. This
  is the least margin of any block, 71 ps. The row wordline_delay (at most 600 ps) read 516 ps at
  ss_cold on the extracted decoder, and no crossing is slower than ss_cold in the block bench.
- precharge: the bitline within 50 mV of VDD 0.396 ns after EQ_N at ss_cold_lo, against 2 ns. The
  row restore_time (at most 2 ns, to within 10% of VDD) read 0.265 ns at ss_cold.
- senseamp: 7 of 7 reads correct everywhere. It resolves in 0.382 ns at ss_cold_lo, against
  0.4 ns at ss_cold, and the end of a read moves Q by at most 5.0 mV (ff_wcs), against 50 mV. The
  row sense_offset (within 73 mV, 30 seeds at ss_cold) was not run at the crossings. Its figure,
  -34.9 to 43.2 mV, is well inside half the lowest split at SAE here (559 mV in column_read at
  ff_hot_lo).
- senseamp_standby: both held values kept at every crossing.
- timer: a split of 482.7 mV at SAE at ss_cold_lo, against at least 120 mV, and 559 mV in
  column_read at ff_hot_lo. RWL to SAE (sae_ns less rwl_ns) is 409 ps at ss_cold_lo and 179 ps at
  ff_wcs, inside the 100 to 800 ps of the row sae_delay, which read 444 ps and 178 ps at ss_cold
  and ff_hot. The wordline falls at most 0.105 ns after SAE (ss_cold_lo), against 0.3 ns.
- writedrv: a full write in 0.521 ns at ss_cold_lo (0.479 ns at its own sf_cold), against 3 ns.
  The row bitline_pull (at most 1 ns) read 0.275 ns at ss_cold.
- sleep: VDDP within 5% of VDD 3.12 ns after CE at ss_cold_lo, and ISO released after 3.08 ns,
  against t_wake of 8 ns.
- sleep_standby: the header's off current is the current of the periphery stand-in (880 kohm) at
  the settled VDDP, 43.0 nA at ff_hot and ff_wcs and 41.3 nA at ff_hot_lo, against 50 nA. The
  whole block draws 108.8 nA from VDD at ff_hot, with its always-on state and isolation gates.
- ctrl: no budget, and every figure is right at every crossing. wen_clk_low_mv stays below
  0.07 mV now that its window opens at 41 ns. RWLEN rises 0.047 to 0.105 ns after WLEN.
- snm: 201.4 mV at ff_hot_lo, against 50 mV for mean minus 3 sigma.
- qcrit: 11.5 fC for an off-NMOS strike at ff_hot_lo, against 5 fC (stretch 8 fC).
- weak_write: the healthy cell kept and the 4L cell flipped at every crossing. The healthy node
  stays above 966.1 mV (ff_hot_lo).
- column_read: 4 of 4 bits read at every crossing. SAE comes at most 1.83 ns after CLK
  (ss_cold_lo), inside the 1.9 ns that the first three steps of a read are budgeted at ss_cold.

Against the run at 4c7fb53, the row decoder's delay at ss_cold went from 0.384 to 0.529 ns, the
sense amplifier's from 0.366 to 0.382 ns, and column_read's CLK to SAE at ss_cold_lo from 1.16 to
1.83 ns, with its split from 200 to 583 mV.

The passives move little. From ss_cold_lo to ss_bcs the timer's bitline minimum drops from 538.3
to 504.6 mV, the column_read split rises from 583 to 625 mV and its SAE comes 50 ps earlier, and
the sleep bench's droop rises from 104.9 to 106.3 mV. From ff_hot to ff_wcs the column_read split
drops from 659 to 623 mV. The macro's droop moves by at most 0.2 mV. snm and qcrit do not move at
the printed precision, and weak_write moves by less than 0.01 mV.
