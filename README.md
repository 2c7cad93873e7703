# kunqcell

kunqcell is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv
devices. It is the packet buffer of a low-earth-orbit radio transceiver. Its main figure is the
critical charge of its cells at 1.08 V, lowest across mismatch. A weak-write test mode on pin TM_WW
lets a production tester reject cells whose restoring pull-up is weak, the defect that lowers the
critical charge for a strike on the off NMOS.

Each word is one row, so every access opens one wordline across all 16 columns and there is no
column mux. An access starts at the rising edge of CLK, which closes the input latches. Reads are
self-timed by a replica bitline, which also ends the read wordline at each row driver, and writes
hold the wordline for the high phase of CLK. Q changes only on a read and holds its value until
the next one. While CE is low the periphery sleeps behind a PMOS header and the array keeps its
data on the always-on supply.

Every block is a hand-written SPICE subcircuit in `cells/`. The bitcell, its replica, the array,
the column slice (precharge with the equaliser, sense amplifier, write driver), the row decoder
and the replica timer are also drawn in Magic by the Tcl scripts in `layout/`, and the macro
benches simulate their extractions. ctrl and sleep are still schematics, and the drawn blocks are
not yet assembled into one layout. The array netlist, the top level and the bench stimuli are regular netlists
typed out by `scripts/gen_netlists.tcl` and `scripts/gen_stimulus.tcl`, committed beside their
outputs.

## Block diagram

```
 CLK CE WE TM_WW A[3:0]            D[15:0]
  |   |  |   |    |                   |
  |   +--|---|----|-------+           |
  |   |  |   |    |       v           |
  |   |  |   |    |  +----------+     |
  |   |  |   |    |  | sleep    |==VDDP==> ctrl, rowdec, timer,
  |   |  |   |    |  | header,  |          writedrv, senseamp
  |   |  |   |    |  | CE latch |--ISO--> WL clamps, isolation
  |   |  |   |    |  +----------+
 +v---v--v---v----v---+               |
 | ctrl               |--WDEN,WWEN--->| writedrv x16 |<--+
 | input latches,     |--PRE--------->| precharge x17|   |
 | phase logic,       |               +------+-------+   |
 | read-done latch    |                      |           |
 +--+------------+----+                      | BL/BLB[15:0], RBL
    | WLEN       | A_r                       |
 +--v------------v--+  WL[15:0]   +----------v-----------------+
 | rowdec           |============>| array: 16 x 16 bitcell     |
 | predecode, NAND3,|             | + replica column (on VDD)  |
 | WL drivers+clamps|    RWL  +-->| (16 loads, 4 pull-downs)   |
 +-------^----------+         |   +----------+-----------------+
         | KILL_N       +-----+----+         | BL/BLB     | RBL
         +--------------| timer    |<--------+------------+
                        | RWL drv, |---SAE, SAEQ--> senseamp x16 --> Q[15:0]
                        | RBL det. |                (latch; Q held on VDD)
                        +----------+
```

| Block | File | Contents |
|---|---|---|
| bitcell | cells/bitcell.spice | 6T cell: 0.8/0.26 um pull-ups, 0.5/0.13 um pull-downs, 0.33/0.13 um access devices; drawn in layout/bitcell.tcl, 3.6 by 3.6 um |
| replica | cells/replica.spice | the bitcell with its q side strapped, so q always holds 0 |
| array | cells/array.spice | 256 bitcells and a replica column of 16 loads and 4 cells on RWL (generated); drawn in layout/array.tcl |
| rowdec | cells/rowdec.spice | two 2-to-4 predecoders gated by WLEN, 16 NAND3 and inverter wordline drivers with KILL_N, a clamp on each wordline; drawn in layout/rowdec.tcl at the 3.6 um row pitch |
| precharge | cells/precharge.spice | a 1.5/0.26 um precharge PMOS on each bitline with its own gate, and an equaliser, on VDD; drawn in layout/precharge.tcl |
| writedrv | cells/writedrv.spice | one precharge gate per bitline on VDD, held off by ISO_N, NMOS write pull-downs, the switched weak leg; drawn in layout/writedrv.tcl |
| senseamp | cells/senseamp.spice | latch-type amplifier with PMOS isolation on VDDP, a static Q latch and Q inverter on VDD; drawn in layout/senseamp.tcl, the latch pair mirrored with dummy gates |
| timer | cells/timer.spice | RWL driver (the row decoder's own driver cell) with wire matched to a wordline path, RBL detector, SAE driver, wordline kill, Q-capture enables; drawn in layout/timer.tcl |
| ctrl | cells/ctrl.spice | 22 input latches for A, D, WE and TM_WW on one shared gate pair, access phase logic, read-done latch, enable buffers; RWLEN follows WLEN |
| sleep | cells/sleep.spice | always-on CE latch held at 0 while ISO is high, set-reset sleep state, 80 um header with 4 pF of decoupling, VDDP-ready detector, isolation gates |
| kunqcell | cells/kunqcell.spice | the top level (generated) |

The weak leg screens by a current ratio. In a weak write the wordline is fully driven and the
bitline on the side of the stored 1 is pulled by an NMOS sink that carries half the current of a
replica pull-up of the cell's width and twice its length. The other bitline keeps its precharge on.
A healthy cell holds its node, and a cell whose pull-up is four times too long flips
(`doc/notes/weak-write-boundary.md` gives the boundary over the corners).

## Results

The figures below come from one whole run of `.ci/run` on a clean clone of commit 48dc2a6 on
2026-12-26 (8 cores). Every macro bench simulates the extracted array, column slices, row decoder
and timer, with ctrl and sleep as schematics ("drawn periphery" below). kunqcell, the bitcell, the
array and each drawn block's own configuration ended in `SIGNOFF PASS`. The two model rows come
from a whole `signoff run signoff/kunqcell.toml` on a clean clone of commit bec35a6 ("run
bec35a6"), whose model bench generated `model/params/`.

| Row | Limit | Result | Where the worst was | Source |
|---|---|---|---|---|
| function_tt | 512 bits | 512, one wordline pulse a read | tt | drawn periphery |
| function | 512 bits | 512 at every corner, one wordline pulse a read | all five corners | drawn periphery |
| access_time | at most 5 ns | 2.450 ns (2.429 ns at 85 C) | ss_cold, -40 C | drawn periphery |
| read_mismatch | 4 bits | 4 in every one of 30 seeds; split at SAE at least 451 mV | all five corners | column slice of extracted blocks and cells, decoder path copied with its extracted wire |
| read_snm | at least 50 mV | 168.9 mV, mean minus 3 sigma of 200, bitlines 166 mV above VDD | ff_hot, 1.08 V | schematic cell |
| read_snm_1v0 (stretch) | at least 50 mV | 160.3 mV, bitlines 166 mV above VDD | ff_hot, 1.0 V | schematic cell, run bec35a6 |
| qcrit_n | at least 5 fC | 10.5 fC, lowest of 100 seeds, both stored values | fs_hot, 1.08 V, seed 10 | extracted cell |
| qcrit_p | at least 5 fC | 17.2 fC, lowest of 100 seeds, both stored values | fs_hot, 1.08 V, seed 61 | extracted cell |
| qcrit_n_8fc, qcrit_p_8fc (stretch) | at least 8 fC | 10.5 fC, 17.2 fC | fs_hot | extracted cell |
| weak_write_keep | 1 | 1 in every one of 100 seeds; healthy node at least 945 mV | all five corners | schematic defect cell, extracted column slice |
| weak_write_flip | 1 | 1 in every one of 100 seeds | all five corners | schematic defect cell, extracted column slice |
| energy | at most 4 pJ | 3.83 pJ (write 2.89, read 4.78): one word written from 0x0000 to 0xffff and read back, D held through the read, each Q loaded by a kit inverter and 10 fF, each access charged from the input change that sets it up to that of the next | tt | drawn periphery |
| leakage | at most 1 uA | 0.780 uA after 20 us | ff_hot | drawn periphery |
| model_access | at most 15 % | 14.46 %; 11.54 % to 14.46 % over the corners | ss_cold | model against the drawn periphery, run bec35a6 |
| model_access_shipped (project row) | at most 15 % | 14.46 %; 11.54 % to 14.46 % over the corners | ss_cold | model with its committed parameters against the drawn periphery, run bec35a6 |
| sequencer_bench | 0 failures | 0 of 463 checks | | sequencer RTL around the model, Icarus |
| sequencer_reset | 0 unknown bits | 0 of 47 | | sequencer RTL, Icarus |
| flow_violations | 0 | 0 | | routed sequencer, stock OpenROAD flow |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 10.535 ns, 0.437 ns | slow corner, 5% derate | routed sequencer |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 11.382 ns, 0.094 ns | fast corner, 5% derate | routed sequencer |
| screen_pins (project row) | 32 bits | 32 | tt | drawn periphery, schematic defect cells |
| input_setup (project row) | 64 bits at 0.5 ns setup | 64 | ss_cold and ff_hot | drawn periphery |
| input_hold (project row) | 64 bits at 0.3 ns hold | 64 | ss_cold and ff_hot | drawn periphery |
| leakage_clk_high (project row) | at most 1 uA | 0.781 uA | ff_hot | drawn periphery |
| leakage_settled (project row) | at most 1 mV/us | 0.0056 mV/us | ff_hot | drawn periphery |
| standby_wake (project row) | 144 bits | 144 | ss_cold and ff_hot | drawn periphery |
| strike_qhold, strike_qhold_asleep (project rows) | at least 10.5 fC | 14.8 fC, 14.8 fC | fs_hot | extracted sense amplifier |
| strike_input, strike_read_done (project rows) | at least 10.5 fC | 12.4 fC (ss_cold), 14.7 fC (fs_hot) | | schematic ctrl |
| strike_ce_asleep, strike_ce_awake, strike_sleep_state (project rows) | at least 10.5 fC | 40 fC (no upset up to 40), 14.7 fC, 35.2 fC | tt, ss_cold, ss_cold | schematic sleep block |
| q_after_read (project row) | at most 50 mV | 32.0 mV (24.0 mV at 85 C) | ss_cold, -40 C | drawn periphery |
| vddp_droop (project row) | at most 60 mV | 53.2 mV (47.8 mV at -40 C) | ss_cold, 85 C | drawn periphery, VDDP as one node |
| array_lub (project row) | at most 20 um | 1.23 um | | drawn array |
| array_wide_space_metal1 to 3 (project rows) | 0 | 0 (no line on them is wide) | | drawn array |
| bitcell: read_current, cell_area | at least 20 uA, at most 16 um2 | 44.1 uA (ss_cold), 15.26 um2 | | extracted cell, `signoff/bitcell.toml` |
| array: rbl_fall | at most 1000 ps | 130 ps (ss_cold) | | extracted array, `signoff/array.toml` |
| precharge: restore_time | at most 2 ns | 0.265 ns (ss_cold) | | extracted precharge, `signoff/precharge.toml` |
| rowdec: wordline_delay | at most 600 ps | 516 ps (ss_cold) | | extracted row decoder, `signoff/rowdec.toml` |
| senseamp: sense_offset | within 73 mV | -34.9 to 43.2 mV, mean and 3 sigma of 30 seeds | ss_cold | extracted sense amplifier, `signoff/senseamp.toml` |
| timer: sae_delay | 100 to 800 ps | 444 ps (ss_cold), 178 ps (ff_hot) | | extracted timer, `signoff/timer.toml` |
| writedrv: the bitline pulled to 10% of VDD after WDEN | at most 1 ns | 0.275 ns (ss_cold) | | extracted write driver, `signoff/writedrv.toml` |

From a collapsed VDDP the wake is slowest at ss_cold: the sleep block bench (schematic, standalone)
gives VDDP within 5% of VDD 3.1 ns after CE and ISO released after 2.5 ns, well inside t_wake.
Q is held by a static latch, so the end of a read moves it by at most 32 mV outside the rails. The
planted faults of kunqcell are caught: the wordline clamps wired to iso_n by the energy row, a
header drawn at a quarter of its width by the vddp_droop row (its off current is part of the
model's standby current), the input latches' keeper put back to 0.3 um by the strike_input row,
and a screen sequencer that leaves out the inverse pass by the sequencer bench. The layout faults
are caught by lvs in their blocks' configurations: the equaliser's cut strap to BLB, a sense
latch cross-coupling contact on the wrong gate, and the array's cut RWL strap (in the run after
the layout target was fixed, as above).

`doc/datasheet.md` is the datasheet for an integrator: pins, timing, modes, power, critical
charge, read margin, the weak-write screen over the corners, the model and the sequencer, with
the source and run of every figure.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock; an access starts at its rising edge |
| CE | input | chip enable, high for an access; low puts the periphery to sleep, and the array keeps its data |
| WE | input | high writes D into word A |
| TM_WW | input | weak-write test mode; with WE high the write drivers use only their weak leg |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read and through sleep |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |

| Timing | Value | Shown by |
|---|---|---|
| setup of A, D, WE, TM_WW and CE to the rising edge of CLK | 0.5 ns | setup bench, ss_cold and ff_hot |
| hold of the same inputs after the rising edge | 0.3 ns | hold bench, ss_cold and ff_hot |
| t_wake: CE high before the rising edge of the first access after a sleep | 8 ns | wake bench, ss_cold and ff_hot |
| access: rising edge of CLK to the last valid Q bit | at most 5 ns | access bench, ss_cold at -40 and 85 C |

Inputs are held by latches that are open while CLK is low, from the moment the wordline path is
off (`doc/notes/latch-opening.md`), and may change anywhere outside the setup and hold window.
Standby is CE low at a rising edge of CLK, with the clock then stopped in either phase. The
macro enters sleep once the latched CE is low and the wordline path is off, and wakes at once when
CE rises, in either phase. A clock stopped high inside an access (CE high at its rising edge)
holds that access, wordline and all, until the falling edge, as with any synchronous memory. An
access whose CE rose less than t_wake before its edge may or may not be made, so its word is
unknown, as the model treats it (`doc/notes/ce-inside-wake.md`).

## Run time

The whole CI run of commit 48dc2a6 took 56.9 minutes of wall time and 370.3 CPU minutes (user
time of `.ci/run`, 372.7 with system time) on 8 cores, against the 200 CPU minutes that a 2-core
machine can finish within 120 minutes, so the budget stays open in `signoff/pending`. The CI run
of 06f677d, the first on the drawn periphery, took 520.6. The function, setup, hold, screen,
energy and leakage decks now run at reltol 5e-4 again, since ISO is released with a clean edge and
the stimulus places time points through the first wake (`doc/notes/convergence.md`); the access
and wake decks and the model bench's macro run stay at 1e-4 for their timing. Every macro run
simulates the extracted blocks with their wire capacitance, about 3,510 PSP devices, and the
function bench alone takes about 130 of the CPU minutes (`doc/notes/ci-cpu-time.md`).

The CI run of commit 557fd8c, on the same decks with the model bench's second compile of the
model, took 33.2 minutes of wall time and 208.0 CPU minutes (210.3 with system time) on the
8 cores of another machine. Its function bench took 79.8 minutes against 128.7 and its sampled
benches 58.6 against 123.8, so the difference is the machine's, and the run is still over 200.

The minutes below are the wall time of each bench's runs in that CI run, one ngspice thread each,
with up to 8 runs at once on 8 cores, so they are close to the CPU time.

| Bench | Runs | Minutes | Each run |
|---|---|---|---|
| function | 5 | 128.7 | 25.8 min (8,155 time points at fs_hot) |
| column_read | 150 | 58.4 | 23 s |
| weak_write | 500 | 28.3 | 3.3 s |
| qcrit | 500 | 24.6 | 2.9 s |
| wake | 2 | 18.3 | 9.2 min |
| snm | 2000 | 12.5 | 0.4 s |
| access | 2 | 10.6 | 5.3 min |
| setup, hold | 2 each | 9.2, 8.6 | 4.5 min |
| leakage, leakage_high | 1 each | 7.0, 6.5 | |
| strike | 35 | 4.0 | 6.8 s |
| screen, energy | 1 each | 3.6, 2.9 | |
| model | 5 | 15.6 | 3.1 min, in the whole signoff run of bec35a6 |
| sequencer, flow, kitrules, faults | | not timed by run | the faults check took 5.0 minutes of wall time |
| the five drawn blocks' configurations | 5 | under 1 each | drc, lvs, extraction and one row each |

Before the periphery was drawn, the CI run of commit 85fdb83 took 27.0 minutes and 175.2 CPU
minutes, and that of 9414bea 185.0 (`doc/notes/ci-cpu-time.md`).

## Tools and set-up

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Icarus Verilog
(`iverilog`, `vvp`), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, `tclsh` with
tcllib, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff` judges every
figure against the specification's limits, and checks the drawn cell and array with the kit's DRC
deck and an LVS match. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows are
still open the last line is `SIGNOFF OPEN`, and the open rows are listed in `signoff/pending`.

Set-up on a fresh machine, from the project root:

```
make sim
make test
```

| Target | What it does |
|---|---|
| `make` | draws the layout and rebuilds the generated netlists and stimuli from their scripts |
| `make layout` | the bitcell, replica and array in Magic, into build/layout/ |
| `make sim` | the function bench at tt through `signoff sim` |
| `make test` | the Tcl tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make blocks` | the standalone block benches in `benches/blocks`, each at its own corner |
| `make sequencer` | the screen sequencer's testbench around the model at tt, and its reset test, in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow/ |
| `make flow-timing` | the routed sequencer timed at the slow and fast corners, one at a time, with a 5% derate |
| `make model-params` | regenerates `model/params/` from the model bench's figures (FIGURES=DIR) and a values.csv of a whole signoff run (VALUES=FILE) |
| `make plots` | the datasheet's plots from their runs, outside CI (needs gnuplot) |
| `make crossings` | the block benches and the snm, qcrit, weak_write and column_read decks at the corner crossings, outside CI (`doc/notes/corner-crossings.md`) |

CI runs `.ci/run`, which installs the packages it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the blocks and the top level |
| layout/ | the Magic scripts of the bitcell and the array |
| benches/ | ngspice decks for `signoff`, the harness, the power-up state and the generated stimuli |
| benches/blocks/ | short standalone benches of single blocks |
| benches/model/ | the model bench's block decks and its transistor run of the macro |
| model/ | the real-number SystemVerilog model, its parameters for each corner and their generator |
| rtl/ | the weak-write screen sequencer |
| tb/ | the sequencer's testbench and reset test, and the model's read testbench |
| flow/ | the stock-flow configuration, SDC and hooks of the sequencer |
| scripts/ | netlist and stimulus generators, the measurement scripts (`butterfly.tcl`, `lastq.tcl`, `kitrules.tcl`, `model_bench.tcl`, `simlog.tcl`, `flowlog.tcl`), the crossings runner, the layout plots, and the datasheet plots in `scripts/plots/` |
| tests/ | tcltest files for the measurement scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| signoff/ | the configurations of the macro, the bitcell and the array, the copy of the locked limits, and `pending` |
| doc/ | the datasheet, the design review table, the plots and the notes on each design failure |
