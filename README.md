# kunqcell

kunqcell is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv
devices. It is the packet buffer of a low-earth-orbit radio transceiver. Its main figure is the
critical charge of its cells at 1.08 V, lowest across mismatch. A weak-write test mode on pin TM_WW
lets a production tester reject cells whose restoring pull-up is weak, the defect that lowers the
critical charge for a strike on the off NMOS.

Each word is one row, so every access opens one wordline across all 16 columns and there is no
column mux. An access starts at the rising edge of CLK, which closes the input latches. Reads are
self-timed by a replica bitline, and writes hold the wordline for the high phase of CLK. Q changes
only on a read and holds its value until the next one.

Every block is a hand-written SPICE subcircuit in `cells/`. The bitcell array and the top level are
regular netlists typed out by `scripts/gen_netlists.tcl`, and the bench stimuli by
`scripts/gen_stimulus.tcl`. Both are committed beside their outputs.

## Block diagram

```
 CLK CE WE TM_WW A[3:0]            D[15:0]
  |   |  |   |    |                   |
 +v---v--v---v----v---+               |
 | ctrl               |--WEN,WDEN,--->| writedrv x16  |
 | input latches,     |  WWEN         | precharge x17 |
 | phase logic,       |--PRE,EQ_N---->+------+--------+
 | read-done latch    |                      |
 +--+------------+----+                      | BL/BLB[15:0], RBL
    | WLEN       | A_r                       |
 +--v------------v--+  WL[15:0]   +----------v-----------------+
 | rowdec           |============>| array: 16 x 16 bitcell     |
 | predecode, NAND2,|             | + replica column           |
 | WL drivers       |    RWL  +-->| (16 loads, 4 pull-downs)   |
 +------------------+         |   +----------+-----------------+
                        +-----+----+         | BL/BLB     | RBL
             RWLEN ---->| timer    |<--------+------------+
                        | RWL drv, |---SAE--> senseamp x16 --> Q[15:0]
                        | RBL det. |   WEN--> (latch, Q driver, keeper)
                        +----------+
```

| Block | File | Contents |
|---|---|---|
| bitcell | cells/bitcell.spice | 6T cell: 0.5/0.13 um pull-ups, 1.0/0.13 um pull-downs, 0.6/0.13 um access devices |
| replica | cells/replica.spice | the bitcell with one pull-down gate strapped on, so it always holds 0 |
| array | cells/array.spice | 256 bitcells, a replica column of 16 loads and 4 cells on RWL, wire loads (generated) |
| rowdec | cells/rowdec.spice | two 2-to-4 predecoders gated by WLEN, 16 NAND2 and inverter wordline drivers |
| precharge | cells/precharge.spice | a precharge PMOS on each bitline with its own gate, and an equaliser |
| writedrv | cells/writedrv.spice | per-bitline precharge gates, NMOS full-write pull-downs, the switched weak leg |
| senseamp | cells/senseamp.spice | latch-type amplifier with PMOS isolation, a clocked Q driver and a keeper |
| timer | cells/timer.spice | RWL driver matched to a wordline path, RBL detector, SAE driver |
| ctrl | cells/ctrl.spice | kit latches for all inputs, access phase logic, read-done latch, enable buffers |
| kunqcell | cells/kunqcell.spice | the top level (generated) |

The weak leg screens by a current ratio. In a weak write the wordline is fully driven and the
bitline on the side of the stored 1 is pulled by an NMOS sink that carries half the current of a
replica pull-up of the cell's width and twice its length. The other bitline keeps its precharge on.
A healthy cell holds its node, and a cell whose pull-up is four times too long flips.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 50 MHz clock; an access starts at its rising edge |
| CE | input | chip enable, high for an access |
| WE | input | high writes D into word A |
| TM_WW | input | weak-write test mode; with WE high the write drivers use only their weak leg |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |

Inputs are held by latches that are open while CLK is low, from the moment the wordline path is
off: at once after a read, a few gate delays after the falling edge that ends a write
(`doc/notes/latch-opening.md`). Every input must be stable from 0.5 ns before to 0.3 ns after the
rising edge of CLK (setup and hold), and may change anywhere else in the cycle. A clock stopped
low is standby whatever the latches hold.

## Results

All figures below come from one whole `signoff run signoff/kunqcell.toml` of commit ff4e63f on
2026-12-25, on the schematic: every block as its SPICE netlist, with estimated wire loads and no
extracted layout. Nothing is drawn yet, so rows whose limit names an extracted cell or array hold
the schematic figure. The last line of that run was `SIGNOFF OPEN`: the rows marked missed or not
built are listed in `signoff/pending`.

| Row | Limit | Result | Where the worst was | Source |
|---|---|---|---|---|
| function_tt | 512 bits | 512, one wordline pulse a read | tt | schematic |
| function | 512 bits | 512 at every corner, one wordline pulse a read | all five corners | schematic |
| access_time | at most 5 ns | 1.443 ns (1.441 ns at -40 C) | ss_cold, 85 C | schematic |
| read_mismatch | 4 bits | 4 in every one of 30 seeds | all five corners | schematic |
| read_snm | at least 50 mV | 170.1 mV, mean minus 3 sigma of 200 | fs_hot, 1.08 V | schematic |
| read_snm_1v0 (stretch) | at least 50 mV | 160.3 mV | fs_hot, 1.0 V | schematic |
| qcrit_n | at least 5 fC | 10.4 fC, lowest of 100 seeds, both stored values | fs_hot, 1.08 V, seed 75 | schematic cell |
| qcrit_p | at least 5 fC | 27.7 fC, lowest of 100 seeds, both stored values | fs_hot, 1.08 V, seed 7 | schematic cell |
| qcrit_n_8fc, qcrit_p_8fc (stretch) | at least 8 fC | 10.4 fC, 27.7 fC | fs_hot | schematic cell |
| weak_write_keep | 1 | 1 in every one of 100 seeds | all five corners | schematic |
| weak_write_flip | 1 | 1 in every one of 100 seeds | all five corners | schematic |
| energy | at most 4 pJ | 4.23 pJ (write 4.03, read 4.43), missed | tt | schematic |
| leakage | at most 1 uA | 3.37 uA, missed | ff_hot | schematic |
| model_access | at most 15 % | not built yet | | |
| sequencer_bench, sequencer_reset | 0 | not built yet | | |
| flow_* | 0 violations, slack at least 0 | not built yet | | |
| screen_pins (project row) | 32 bits | 32 | tt | schematic |
| input_setup (project row) | 64 bits at 0.5 ns setup | 64 | ss_cold and ff_hot | schematic |
| input_hold (project row) | 64 bits at 0.3 ns hold | 64 | ss_cold and ff_hot | schematic |

Why the two missed rows are missed is in `doc/notes/energy-per-access.md` and
`doc/notes/standby-leakage.md`.

Run times on this machine (8 cores, ngspice 45, one thread a run, up to 8 runs at once): a
four-cycle macro run of writes took 143 time points a cycle, and the function bench averaged 164
points a cycle (12,615 points over 77 cycles at tt). In the whole run above the function bench took
25.0 minutes at tt, 26.8 at ss_cold, 24.0 at ff_hot, 25.0 at sf_cold and 23.9 at fs_hot, and the
whole `signoff run` took 48.7 minutes.

## Tools and set-up

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, `tclsh` with tcllib, GNU
make, and `signoff`, the sign-off command installed on the machine. `signoff` judges every figure
against the specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off. While
rows are still open the last line is `SIGNOFF OPEN`, and the open rows are listed in
`signoff/pending`.

Set-up, from the project root with the shared folder beside it:

```
rsync -rl --exclude pending ../shared/lock/ .
make test
```

| Target | What it does |
|---|---|
| `make` | rebuilds the generated netlists and stimuli from their scripts |
| `make sim` | the function bench at tt through `signoff sim` |
| `make test` | the Tcl tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make blocks` | the standalone block benches in `benches/blocks`, at tt |

CI runs `.ci/run`, which installs the packages it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the blocks and the top level |
| benches/ | ngspice decks for `signoff`, the harness and the generated stimuli |
| benches/blocks/ | short standalone benches of single blocks |
| scripts/ | netlist and stimulus generators, and the measurement scripts (`butterfly.tcl`, `lastq.tcl`) |
| tests/ | tcltest files for the measurement scripts, with their inputs in `tests/cases/` |
| signoff/ | the configuration, the copy of the locked limits, and `pending` |
| doc/ | the design review table and the notes on each design failure |
