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
they follow the corner. The capacitors of the extracted bitcell are plain elements and do not, and
no block holds a kit resistor, so res_bcs and res_wcs change nothing in these benches.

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
- At most two runs go at once, each ngspice on one thread. The whole target took 10.3 minutes on
  two cores (20 CPU minutes).

Before the full run we printed the supply, the temperature, `cap_cpara` and the kit's
`sg13g2_lv_nmos_ctl` from inside rewritten copies of the precharge deck and of snm's run deck. ss_bcs
gave 1.08 V, -40 C, 0.9 and 0.4939 (the mos_ss value), and ff_wcs gave 1.32 V, 85 C, 1.1 and 1.431
(mos_ff). On a scratch copy of the tree, a block deck without `.temp`, a deck with a failing measure
and a tree without the signoff configuration were each recorded as FAILED.

## What was run

The run was made in a private copy of the tree at commit 4c7fb53, with the uncommitted changes of
the working tree at that time. Of those, only cells/sleep.spice (the header driven through a
buffer) bears on these benches, through the sleep and sleep_standby decks. The others touch the
leakage and wake benches and add a fault entry to signoff/kunqcell.toml. The block decks simulate
the schematic cells. qcrit and column_read simulate the bitcell extracted by Magic from
build/layout, and snm and weak_write the decks' own schematic cell. The periphery is schematic
everywhere. All 78 runs produced their figures, and none failed.

## Block testbenches

The own corner is tt for ctrl, sf_cold for writedrv, ff_hot (1.32 V, 85 C, bcs) for
senseamp_standby and sleep_standby, and ss_cold for the rest, where it is the same run as ss_cold_lo.

| Bench | Figure | Own corner | ss_cold_lo | ss_cold_hi | ff_hot_lo | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| ctrl | read_wlen_ns | 0.32 | 0.503 | 0.299 | 0.33 | 0.503 | 0.235 |
| ctrl | read_rwlen_ns | 0.208 | 0.332 | 0.194 | 0.213 | 0.332 | 0.15 |
| ctrl | pre_lead_ns | 0.051 | 0.0836 | 0.0486 | 0.0544 | 0.0896 | 0.0348 |
| ctrl | read_wlen_off_ns | 0.326 | 0.494 | 0.304 | 0.333 | 0.494 | 0.24 |
| ctrl | latch_close_ns | 0.0889 | 0.134 | 0.0849 | 0.0946 | 0.134 | 0.0707 |
| ctrl | read_wlen_again_mv | 0.0629 | 0.0125 | 0.0711 | 0.0275 | 0.0162 | 0.0383 |
| ctrl | wden_write_mv | 1200.0 | 1080.0 | 1320.0 | 1080.0 | 1080.0 | 1320.0 |
| ctrl | wwen_write_mv | < 0.001 | < 0.001 | < 0.001 | 0.00471 | < 0.001 | 0.00455 |
| ctrl | wden_weak_mv | < 0.001 | < 0.001 | < 0.001 | 0.00471 | < 0.001 | 0.00457 |
| ctrl | wwen_weak_mv | 1200.0 | 1080.0 | 1320.0 | 1080.0 | 1080.0 | 1320.0 |
| ctrl | siso_hold_ns | 0.466 | 0.636 | 0.417 | 0.5 | 0.636 | 0.379 |
| ctrl | wen_clk_low_mv | 1.06 | 1155.4 | 2.34 | 1.86 | 1160.7 | 0.112 |
| ctrl | wlen_ce_low_mv | 0.00983 | 0.0148 | 0.00668 | 0.0152 | 0.0116 | 0.00925 |
| precharge | bl_low_mv | < 0.001 | < 0.001 | < 0.001 | 0.00801 | < 0.001 | 0.00418 |
| precharge | precharge_ns | 0.417 | 0.417 | 0.287 | 0.331 | 0.394 | 0.279 |
| rowdec | wl_delay_ns | 0.384 | 0.384 | 0.225 | 0.245 | 0.378 | 0.175 |
| rowdec | wl_off_ns | 0.367 | 0.367 | 0.224 | 0.232 | 0.362 | 0.168 |
| rowdec | wl_kill_ns | 0.263 | 0.263 | 0.163 | 0.168 | 0.259 | 0.124 |
| rowdec | other_max_mv | 0.259 | 0.259 | 0.353 | 0.363 | 0.273 | 0.459 |
| senseamp | sense_q0_ns | 0.366 | 0.366 | 0.22 | 0.237 | 0.354 | 0.174 |
| senseamp | sense_q1_ns | 0.316 | 0.316 | 0.196 | 0.21 | 0.3 | 0.159 |
| senseamp | saeq_n_lag_ns | 0.159 | 0.159 | 0.0899 | 0.1 | 0.158 | 0.0705 |
| senseamp | q_kick_mv | 3.8 | 3.8 | 4.73 | 5.4 | 3.88 | 6.3 |
| senseamp | q_excursion_mv | 2.26 | 2.26 | 3.12 | 3.03 | 2.46 | 3.69 |
| senseamp | q_transition_mv | 54.8 | 54.8 | 56.8 | 43.4 | 60.4 | 42.8 |
| senseamp | write_q_move_mv | 0.008 | 0.008 | 0.006 | 0.016 | 0.007 | 0.015 |
| senseamp | write_sense_min_mv | 1065.6 | 1065.6 | 1299.0 | 1057.8 | 1065.1 | 1292.2 |
| senseamp | reads_correct | 7 | 7 | 7 | 7 | 7 | 7 |
| senseamp | sleep_q_move_mv | 4.08 | 4.08 | 5.49 | 5.63 | 4.68 | 6.41 |
| senseamp | sleep_detector_mv | 997.4 | 997.4 | 1200.5 | 972.4 | 1011.4 | 1188.6 |
| senseamp_standby | sleep_q1_vddp_0v_na | 4.86 | 0.0413 | 0.0508 | 4.18 | 0.0413 | 4.86 |
| senseamp_standby | sleep_q1_vddp_mid_na | 4.59 | 0.00601 | 0.0157 | 3.99 | 0.00601 | 4.59 |
| senseamp_standby | sleep_q0_vddp_0v_na | 3.37 | 0.0557 | 0.0689 | 2.79 | 0.0558 | 3.37 |
| senseamp_standby | sleep_q0_vddp_mid_na | 3.1 | 0.0108 | 0.0202 | 2.65 | 0.0108 | 3.1 |
| senseamp_standby | held_correct | 2 | 2 | 2 | 2 | 2 | 2 |
| sleep | wake_vddp_ns | 2.36 | 2.36 | 1.68 | 2.11 | 2.24 | 1.75 |
| sleep | wake_iso_ns | 2.21 | 2.21 | 1.48 | 1.77 | 2.1 | 1.45 |
| sleep | vddp_asleep_mv | 13.3 | 13.3 | 15.9 | 16.5 | 15.3 | 17.6 |
| sleep | vddp_droop_mv | 118.3 | 118.3 | 92.8 | 118.7 | 120.3 | 98.3 |
| sleep_standby | sleep_vdd_na | 123.9 | 0.104 | 0.287 | 105.3 | 0.104 | 123.9 |
| sleep_standby | vddp_mv | 33.2 | 0.0149 | 0.0283 | 31.9 | 0.0113 | 33.2 |
| sleep_standby | vddp_drift_mv_per_us | 0.00227 | -0.0026 | -0.0031 | 0.00258 | -0.00103 | 0.00605 |
| timer | sae_ns | 0.76 | 0.76 | 0.445 | 0.48 | 0.74 | 0.346 |
| timer | split_mv | 468.9 | 468.9 | 567.6 | 484.8 | 490.1 | 557.6 |
| timer | wl_ns | 0.433 | 0.433 | 0.256 | 0.279 | 0.427 | 0.2 |
| timer | rwl_ns | 0.357 | 0.357 | 0.212 | 0.235 | 0.351 | 0.169 |
| timer | rbl_at_sae_mv | 13.6 | 13.6 | 22 | 39.3 | 12.2 | 68.3 |
| timer | wl_kill_ns | 0.18 | 0.18 | 0.119 | 0.119 | 0.177 | 0.0909 |
| timer | saeq_n_lag_ns | -0.0379 | -0.0379 | -0.0203 | -0.0161 | -0.0394 | -0.00805 |
| timer | bl_min_mv | 411.1 | 411.1 | 466.5 | 402.4 | 369.3 | 526.6 |
| timer | q_end_mv | < 0.001 | < 0.001 | < 0.001 | 0.00122 | < 0.001 | 0.00112 |
| writedrv | write_ns | 0.497 | 0.555 | 0.332 | 0.384 | 0.547 | 0.286 |
| writedrv | q_end_mv | < 0.001 | < 0.001 | < 0.001 | 0.00366 | < 0.001 | 0.00225 |

## Cell and column benches

These are single runs without mismatch, so they are nominal figures and not the statistics of the
rows (mean minus 3 sigma of 200 seeds for read_snm, lowest of 100 seeds for qcrit and weak_write,
30 seeds for read_mismatch). ss_cold_lo is the ss_cold corner, and ff_hot is its own corner at
1.32 V.

| Bench | Figure | ss_cold_lo | ss_cold_hi | ff_hot_lo | ss_bcs | ff_wcs | ff_hot |
|---|---|---|---|---|---|---|---|
| snm | read_snm_mv | 273.3 | 313.3 | 206.3 | 273.3 | 227.0 | 227.0 |
| snm | snm_lobe_q1_mv | 273.3 | 313.3 | 206.3 | 273.3 | 227.0 | 227.0 |
| snm | snm_lobe_q0_mv | 273.3 | 313.3 | 206.3 | 273.3 | 227.0 | 227.0 |
| qcrit | qcrit_n_q0_fc | 12.3 | 15.8 | 11.5 | 12.3 | 14.9 | 14.9 |
| qcrit | qcrit_n_q1_fc | 12.3 | 15.9 | 11.5 | 12.3 | 14.9 | 14.9 |
| qcrit | qcrit_p_q0_fc | 19.1 | 25.7 | 19.1 | 19.1 | 25.5 | 25.5 |
| qcrit | qcrit_p_q1_fc | 19 | 25.7 | 19.1 | 19 | 25.5 | 25.5 |
| qcrit | qcrit_n_fc | 12.3 | 15.8 | 11.5 | 12.3 | 14.9 | 14.9 |
| qcrit | qcrit_p_fc | 19 | 25.7 | 19.1 | 19 | 25.5 | 25.5 |
| weak_write | healthy_kept | 1 | 1 | 1 | 1 | 1 | 1 |
| weak_write | defect_flipped | 1 | 1 | 1 | 1 | 1 | 1 |
| weak_write | healthy_min_mv | 998.8 | 1203.4 | 973.1 | 998.7 | 1180.7 | 1180.7 |
| weak_write | defect_max_mv | < 0.001 | < 0.001 | 0.0118 | < 0.001 | 0.0112 | 0.0112 |
| weak_write | bl_end_mv | 272.9 | 409.5 | 396.5 | 272.9 | 542.8 | 542.8 |
| weak_write | blb_end_mv | 960.5 | 1118.4 | 881.7 | 960.5 | 1033.6 | 1033.6 |
| weak_write | bl1_end_mv | 960.5 | 1118.4 | 881.7 | 960.5 | 1033.6 | 1033.6 |
| weak_write | blb1_end_mv | 272.9 | 409.5 | 396.5 | 272.9 | 542.8 | 542.8 |
| column_read | bits_correct | 4 | 4 | 4 | 4 | 4 | 4 |
| column_read | split_mv | 200.0 | 221.0 | 179.0 | 192.0 | 213.0 | 207.0 |
| column_read | sae_ns | 1.16 | 0.67 | 0.73 | 1.13 | 0.52 | 0.51 |

## Findings

Every block works at every crossing, and all but sleep meet their budgets there. The budgets are
those of the Blocks table in the kunqcell architecture, and the limits those of the specification.
Two figures stand out.

- sleep misses its droop budget in its own bench. VDDP droops 118.3 mV in an access at its own
  corner and 92.8 to 120.3 mV at the crossings (worst at ss_bcs), against at most 60 mV at
  ss_cold. The bench draws 2 mA for 1 ns from VDDP, a stand-in heavier than the periphery's own
  demand. The macro's access bench, which now prints the droop in its writes and reads, read
  55.1 mV at -40 C and 62.8 mV at 85 C with the same header. The header then went from 70 to
  80 um, which gives 51.2 and 58.3 mV there, held by the project row vddp_droop, and 104.9 mV in
  the sleep block bench at ss_cold (doc/notes/standby-leakage.md). The crossings were not rerun
  after that change, nor after the input latches of ctrl changed (doc/notes/energy-per-access.md,
  Attempt 5).
- ctrl reports wen_clk_low_mv of 1155 mV at ss_cold_lo and 1161 mV at ss_bcs, against about 1 mV
  elsewhere. This is the testbench, not the block. At ss, -40 C and 1.08 V, WEN falls 0.46 ns after
  CLK (40.17 ns and 40.63 ns at half supply, from a rerun of the ss_cold_lo copy), and it
  overshoots VDD by 75 mV just before it falls. The window of that measure opens at 40.5 ns, so it
  catches the end of the write. Opening it at 41 ns would measure what it means to at every corner.
  ctrl has no budget in the architecture, and every other figure of it is right at every crossing.

The other blocks against their budgets, at the worst crossing:

- rowdec: WL at 50% 0.384 ns after WLEN at ss_cold_lo, against 0.6 ns.
- precharge: the bitline within 50 mV of VDD in 0.417 ns at ss_cold_lo, against 2 ns.
- timer: a split of 468.9 mV at SAE at ss_cold_lo, against at least 120 mV. In column_read the split
  is 179 mV at ff_hot_lo.
- senseamp: 7 of 7 reads correct everywhere. It resolves in 0.366 ns at ss_cold_lo, against 0.4 ns
  at ss_cold, and the end of a read moves Q by at most 6.3 mV (ff_wcs), against 50 mV.
- senseamp_standby: both held values kept at every crossing.
- writedrv: a full write in 0.555 ns at ss_cold_lo, against 3 ns at sf_cold.
- sleep: VDDP within 5% of VDD 2.36 ns after CE at ss_cold_lo, against t_wake of 8 ns.
- sleep_standby: the header's off current is the current of the periphery stand-in (880 kohm) at
  the settled VDDP, 37.7 nA at ff_hot and ff_wcs and 36.2 nA at ff_hot_lo, against 50 nA. The whole
  block draws 123.9 nA from VDD at ff_hot, with its always-on state and isolation gates.
- snm: 206.3 mV at ff_hot_lo, against 50 mV for mean minus 3 sigma.
- qcrit: 11.5 fC for an off-NMOS strike at ff_hot_lo, against 5 fC (stretch 8 fC).
- weak_write: the healthy cell kept and the 4L cell flipped at every crossing. The healthy node
  stays above 973 mV (ff_hot_lo).
- column_read: 4 of 4 bits read at every crossing.

The passives move little. From ss_cold_lo to ss_bcs the timer's bitline minimum drops from 411.1 to
369.3 mV and the column_read split from 200 to 192 mV. From ff_hot to ff_wcs the column_read split
rises from 207 to 213 mV. snm and qcrit do not move at the printed precision, and weak_write
moves by less than 0.1 mV.
