# kunqcell datasheet

kunqcell is a 16-word by 16-bit single-port 6T SRAM hard macro on IHP SG13G2, built from sg13_lv
devices, for 1.08 to 1.32 V and -40 to 85 C. It serves as the packet buffer of a low-earth-orbit
radio, so its main figure is the critical charge of its cells at 1.08 V, lowest across mismatch.
A weak-write test mode (pin TM_WW) lets a tester reject cells whose restoring pull-up is weak, the
defect that lowers the critical charge. While CE is low the periphery sleeps behind a PMOS header
and the array keeps its data on VDD.

An access starts at the rising edge of CLK. Each word is one row, so every access opens one
wordline across all 16 columns. Reads are self-timed by a replica bitline, and Q changes only on a
read and holds its value until the next one, also through sleep.

## Sources of the figures

Every figure below names its source and its run.

| Run | What it is |
|---|---|
| CI 48dc2a6 | the whole `signoff run` of `.ci/run` on a clean clone of commit 48dc2a6, 2026-12-26, with the column slice, row decoder and timer drawn |
| CI 806ba7a | the whole `signoff run` of `.ci/run` on a clean clone of commit 806ba7a, 2026-12-25, on the schematic periphery; its figures stand where the drawn periphery does not change them: the cell's critical charge and the weak-write table, whose rows CI 48dc2a6 met again (healthy node at least 945 mV) |
| run bec35a6 | a whole `signoff run signoff/kunqcell.toml` on a clean clone of commit bec35a6, 2026-12-26, on the same drawn periphery as CI 48dc2a6; its model bench generated `model/params/` |
| plots | the runs named under each plot, remade by `make plots` |

| Source | Meaning |
|---|---|
| extracted layout | the netlist that signoff extracts from a drawn block, with its capacitances |
| schematic | the hand-written SPICE of a block, with estimated junction areas and wire loads |
| macro | the extracted array, column slices, row decoder and timer with ctrl and sleep as schematics, as every macro bench of CI 48dc2a6 simulates it; figures of CI 806ba7a had the schematic periphery with estimated wire loads |
| model | the real-number SystemVerilog model, `model/kunqcell.sv`, with the parameters of its corner |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V,
-40 C) and fs_hot (1.08 V, 85 C), with the kit's worst and best resistor and capacitor models at
ss_cold and ff_hot.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock, 50 MHz; an access starts at its rising edge |
| CE | input | chip enable; high for an access, low puts the periphery to sleep |
| WE | input | high writes D into word A |
| TM_WW | input | weak-write test mode; with WE high the write uses only the weak leg |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read and through sleep |
| VDD, VSS | supply | 1.08 to 1.32 V |

The macro has no reset pin. Its inputs are held by latches that are open while CLK is low and
close at the rising edge, and every latch is written in every low phase, so the first access after
power-up is valid. Words hold no defined value until written.

## Timing

| Parameter | Min | Max | Source |
|---|---|---|---|
| clock period | 20 ns | | the benches run at 50 MHz |
| setup of A, D, WE, TM_WW and CE to the rising edge | 0.5 ns | | macro, setup bench, 64 of 64 bits at ss_cold and ff_hot, CI 48dc2a6 |
| hold of the same inputs after the rising edge | 0.3 ns | | macro, hold bench, 64 of 64 bits at ss_cold and ff_hot, CI 48dc2a6 |
| t_wake, CE high before the first access edge after a sleep | 8 ns | | macro, wake bench, 144 of 144 bits at ss_cold and ff_hot, CI 48dc2a6 |
| access, rising edge of CLK to the last Q bit | | 2.450 ns | macro, access bench, ss_cold at -40 C (2.429 ns at 85 C), CI 48dc2a6 |

The limit on access is 5 ns at the slow corner. Q of a read is unknown from the rising edge until
the access time, so a synchronous user samples it at the next rising edge.

```
           write       read W1     CE low      asleep      read W0
            _____       _____       _____       _____       _____
CLK     ___|     |_____|     |_____|     |_____|     |_____|     |_____|
        ________________________                   _____________________
CE                              |_________________|
        ____________
WE                  |___________________________________________________

TM_WW   ________________________________________________________________
A       X=W1========X===================================X=W0========X===
D       X=D1========X===================================================
Q       ===============Xxx=X=D1, held through sleep========Xxx=X=W0=====
                                                  <t_wake->
```

Q is unknown (xx) from the rising edge of a read to the access time. Inputs change in the low
phase, outside the setup and hold window, and CE rises at least t_wake before the first access
edge after a sleep.

![Reads at ss_cold, schematic periphery](plot-read.png)

A read of a 1 and of a 0 at ss_cold, -40 C, on the schematic periphery of commit 85fdb83 with the
extracted array (a rerun of the access deck with more nodes saved, `make plots`). The plot shows
the order of a read, not the times of the macro as it ships: the read wordline and the wordline
rise, the replica bitline falls to its detector, SAE fires, the wordline is ended at its row
driver by the replica detector, and Q follows. On the macro at the same corner SAE
comes 1.86 ns after CLK (the model bench's transistor run, run bec35a6), the column_read bench
splits the bitlines by 485 to 626 mV at SAE over 30 seeds (run bec35a6), and the last Q bit is
valid 2.450 ns after CLK (access bench, CI 48dc2a6).

## Modes

The mode is set by the inputs at the rising edge of CLK.

| CE | WE | TM_WW | Access |
|---|---|---|---|
| 1 | 0 | x | read: Q takes word A at the access time |
| 1 | 1 | 0 | write: word A takes D |
| 1 | 1 | 1 | weak write: only cells with a weak pull-up on the side of their stored 1 flip to D |
| 0 | x | x | no access; the periphery sleeps once the access in progress has ended |

- **Read.** The wordline and the replica wordline rise together. The replica bitline falls at the
  read current of four replica cells, and its detector fires SAE and ends the read wordline at each
  row driver. The sense amplifiers drive Q through a static latch on VDD.
- **Write.** The write drivers pull one bitline of each column to ground and the wordline is held
  for the high phase of CLK. The bitline that stays high keeps its precharge.
- **Weak write.** The wordline is fully driven and the bitline on the side of the stored 1 is pulled
  by a current sink of half the current of a replica pull-up, a PMOS of the cell's width at twice
  its length. A healthy pull-up holds its node, and a pull-up four times too long loses. To screen
  a word, write a pattern, weak-write its inverse and read back; then repeat with the inverse
  pattern, so that both pull-ups of every cell are screened. The sequencer in `rtl/` does this
  for every word.
- **Sleep.** CE low at a rising edge, with the clock then stopped in either phase. The header
  opens, the wordlines are clamped and the precharge is switched off, so the bitlines float. CE
  rising starts the wake at once, in either phase of CLK. A clock stopped high inside an access
  holds that access, wordline and all, until the falling edge, as with any synchronous memory.
  An access whose CE rose less than t_wake before its edge may or may not be made: a read may
  return the word or not, and a write may leave the word old, new or unknown.

## Power

| Figure | Value | Corner | Source |
|---|---|---|---|
| energy, mean of a 16-bit read and a 16-bit write: one word written from 0x0000 to 0xffff and read back, D held through the read, each Q loaded by a kit inverter and 10 fF, each access charged from the input change that sets it up to that of the next | 3.83 pJ (read 4.78, write 2.89) | tt | macro, energy bench, CI 48dc2a6 |
| standby asleep, CE low, clock stopped low | 0.780 uA | ff_hot | macro, leakage bench, settled after 20 us, CI 48dc2a6 |
| standby asleep, clock stopped high | 0.781 uA | ff_hot | macro, leakage_high bench, CI 48dc2a6 |
| VDDP droop in the accesses after a wake | 53.2 mV | ss_cold, 85 C | macro, access bench, CI 48dc2a6 |

With D changing during the read as well the mean exceeds the 4 pJ limit, since the input latches
are open while CLK is low: with every D bit toggling in the read it is 4.07 pJ (read 5.26 pJ, the
energy deck at tt with that stimulus, `signoff sim` on commit bec35a6).

The limits are 4 pJ for the energy and 1 uA asleep at ff_hot. A wake is not an access; the wake
bench prints its charge (8.9 pC at ff_hot).

The model carries power at every corner, with the parameters in `model/params/` that the model
bench of run bec35a6 generated on the drawn periphery. Its sleep current is summed from block
runs (the cells, the sleep block with its header, the sense columns), and its energy and awake
current come from the bench's own transistor run of the macro, whose write lands on a word
written before, so they differ from the energy row's sequence. The awake current is taken 17 ns
after the last access and is not fully settled.

| Corner | Asleep | Awake, clock stopped low | Read | Write |
|---|---|---|---|---|
| tt | 0.020 uA | 0.35 uA | 4.42 pJ | 3.54 pJ |
| ss_cold | 0.001 uA | 0.11 uA | 3.49 pJ | 2.67 pJ |
| ff_hot | 0.81 uA | 4.20 uA | 5.74 pJ | 4.62 pJ |
| sf_cold | 0.006 uA | 0.13 uA | 3.50 pJ | 2.77 pJ |
| fs_hot | 0.20 uA | 0.80 uA | 3.60 pJ | 2.85 pJ |

The block sum at ff_hot, 0.81 uA, is 3.9% above the macro's 0.780 uA (leakage row, run bec35a6).

## Model

`model/kunqcell.sv` is a real-number SystemVerilog model with the macro's pins. It writes, reads,
weak-writes and sleeps, and checks the pins' timing: an input that changes inside the setup and
hold window, or a CE that rose less than t_wake before the edge, makes Q unknown for that access
and a written word unknown. Compile it with the parameters of one corner,
`iverilog -g2012 -I model/params/<corner> model/kunqcell.sv ...`. Cells are marked weak for a
screen with the task `mark_weak`, and a strike of a given charge is applied with `strike`.

Its access time is built from block figures of the same corner, never fitted to the macro:
RWL rises T_RWL_NS after CLK, four replica cells discharge the replica bitline's capacitance at
the cell's read current down to the detector's trip level, SAE follows, and the sense amplifier
drives Q. The model bench times the same reads on the transistor macro at each corner and
compiles the model both with the parameters it has just derived and with those in
`model/params/` (rows model_access and model_access_shipped, at most 15%). `model/params/` was
generated from run bec35a6, so both rows read the same there:

| Corner | Model | Macro, last Q bit | Error |
|---|---|---|---|
| tt | 1.298 ns | 1.499 ns | 13.41% |
| ss_cold | 2.096 ns | 2.450 ns | 14.46% |
| ff_hot | 0.933 ns | 1.055 ns | 11.54% |
| sf_cold | 1.669 ns | 1.919 ns | 13.01% |
| fs_hot | 1.675 ns | 1.945 ns | 13.90% |

The model is fast at every corner. At ss_cold 198 of its 354 ps come from SAE to the last Q bit,
which the sense run times on one amplifier with a straight bitline split, and the rest from RWL,
the replica bitline and the detector (`doc/notes/model-access.md`).

## Reliability

### Critical charge

A strike is a double-exponential current pulse (5 ps rise, 50 ps fall) into one storage node of
the extracted cell on its bitline loads, bisected to 0.1 fC with the cell storing 0 and storing 1;
the lower of the two is reported. An n strike is on the drain of the off NMOS (the node that holds
the 1), a p strike on the drain of the off PMOS. Each corner ran 100 mismatch seeds at 1.08 V
(extracted cell, qcrit bench, CI 806ba7a).

| Corner | n strike: mean | sigma | lowest | p strike: mean | sigma | lowest |
|---|---|---|---|---|---|---|
| tt | 11.54 fC | 0.12 fC | 11.3 fC | 18.96 fC | 0.38 fC | 17.8 fC |
| ss_cold | 12.14 fC | 0.12 fC | 11.9 fC | 18.56 fC | 0.37 fC | 17.6 fC |
| ff_hot | 11.41 fC | 0.09 fC | 11.2 fC | 18.63 fC | 0.37 fC | 17.5 fC |
| sf_cold | 12.86 fC | 0.12 fC | 12.6 fC | 19.21 fC | 0.40 fC | 18.0 fC |
| fs_hot | 10.68 fC | 0.10 fC | 10.5 fC | 18.25 fC | 0.35 fC | 17.2 fC |

The limit is 5 fC at every corner. The lowest figure, 10.5 fC, is an n strike at fs_hot. The model
takes the mean and sigma of each corner as a normal distribution and gives the chance that a
strike of a given charge upsets a cell (`upset_chance` in `model/kunqcell.sv`). At fs_hot an n
strike of 10.4 fC upsets about 2 cells in 1,000 and one of 10.7 fC about half of them. The
bisection stops at 0.1 fC, close to the sigma of the n strike, so that sigma includes part of the
step.

![Critical charge at fs_hot](plot-qcrit.png)

The distribution at fs_hot, the corner of the lowest figure, with the chance of upset that the
model takes from it (extracted cell, CI 806ba7a, `make plots`).

### Periphery storage nodes

Every latch of the periphery that holds state is held to the cells' lowest critical charge,
10.5 fC. The strike bench puts each latch kind in its holding state as the macro drives it and
bisects the same pulse to 0.1 fC for off-NMOS and off-PMOS strikes on both of its nodes, at
1.08 V at every corner; the table gives the lowest (strike bench, CI 48dc2a6). A figure of 40 fC
means that no strike up to 40 fC upset the latch.

| Latch | Holds | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| Q hold latch, awake | Q between reads | 15.5 fC | 15.4 fC | 16.2 fC | 16.8 fC | 14.8 fC | extracted sense amplifier |
| Q hold latch, asleep with VDDP down | Q through sleep | 15.5 fC | 15.4 fC | 16.2 fC | 16.8 fC | 14.8 fC | extracted sense amplifier |
| input latches of A, D, WE, TM_WW | the access, while CLK is high | 13.3 fC | 12.4 fC | 13.8 fC | 13.2 fC | 13.1 fC | schematic ctrl |
| read-done latch | the end of a read | 15.1 fC | 15.1 fC | 15.7 fC | 15.8 fC | 14.7 fC | schematic ctrl |
| CE latch, asleep | no access at the next wake | 40 fC | 40 fC | 40 fC | 40 fC | 40 fC | schematic sleep block |
| CE latch, awake | the access in progress | 15.7 fC | 14.7 fC | 16.3 fC | 15.5 fC | 15.7 fC | schematic sleep block |
| sleep state, asleep | sleep | 39.6 fC | 35.2 fC | 40 fC | 40 fC | 40 fC | schematic sleep block |

The CE latch's output is held at 0 while the macro is asleep or waking, whatever its storage node
holds. Each latch's weakest corner also ran 30 mismatch seeds once; the lowest was 11.2 fC, an
input latch at ss_cold (`doc/notes/periphery-strike.md`).

### Read margin

| Figure | Value | Where | Source |
|---|---|---|---|
| read static noise margin, mean minus 3 sigma of 200 seeds at 1.08 V, bitlines 166 mV above VDD | 168.9 mV | ff_hot | schematic cell, snm bench, CI 48dc2a6 |
| the same at 1.0 V | 160.3 mV | ff_hot | schematic cell, snm bench, run bec35a6 |
| bitline split at SAE, far cell, lowest of 30 seeds | 451 mV | sf_cold, every value read right at every corner | column slice of extracted blocks and cells, column_read bench, CI 48dc2a6 |

The limit on the read margin is 50 mV.

![Read butterfly](plot-butterfly.png)

The read butterfly of the schematic cell at fs_hot, 1.08 V, without mismatch: 207.6 mV (`make
plots`, a run of the snm deck through `signoff sim`). With mismatch the lowest corner at 1.08 V is
ff_hot, 168.9 mV, against 170.3 mV at fs_hot (run bec35a6).

### Weak-write screen

The screen flips a cell whose pull-up is four times its length (1.04 um) and keeps a healthy one,
in every one of 100 mismatch seeds at each corner (schematic defect cell in a column slice,
weak_write bench, CI 806ba7a). The table gives the lowest node of the healthy cell during the weak
write, as a share of the supply, and the pull-up length at which a cell starts to flip (a sweep
without mismatch on the schematic cell).

| Corner | Healthy node, lowest of 100 seeds | Flip boundary |
|---|---|---|
| tt | 1.073 V of 1.2 V | 2L to 2.5L |
| ss_cold | 0.984 V of 1.08 V | 2L to 2.5L |
| ff_hot | 1.167 V of 1.32 V | 1.5L to 2L |
| sf_cold | 0.981 V of 1.08 V | 2L to 2.5L |
| fs_hot | 0.959 V of 1.08 V | 1.5L to 2L |

A healthy cell keeps a factor of at least 1.5 in pull-up length to the boundary and the screened
defect a factor of at least 1.6, so the screen rejects pull-ups weaker than about half their
design strength and passes the rest.

## Screen sequencer

`rtl/wwscreen.sv` runs the weak-write screen on every word. It drives the macro's pins from
flip-flops on the rising edge of the macro's own clock, raises CE a cycle ahead of the first access,
and drops it when done. Each word takes three cycles (write the pattern, weak-write its inverse,
read), and the second pass repeats all with the inverse pattern, so a screen takes 96 access
cycles and two more, about 2 us at 50 MHz. The pattern is a checkerboard, 0xAAAA in word 0.

| Port | Direction | Function |
|---|---|---|
| clk, rst | input | the macro's clock; synchronous reset, active high |
| start | input | starts a screen |
| ce, we, tm_ww, a[3:0], d[15:0] | output | to the macro's pins |
| q[15:0] | input | from the macro's Q |
| done | output | the screen has ended |
| fail | output | a bit flipped |
| fail_pass | output | the pass of the first failing word: 0 for the pattern, 1 for its inverse |
| fail_address[3:0], fail_mask[15:0] | output | the first failing word and its flipped bits |

Its testbench around the model (`tb/`, run by `make sequencer`) passed 463 checks with no failure:
a healthy macro, and 15 runs with cells marked weak on either side in words 0, 15 and others. A
reset test drove unknown and random inputs and left no output bit unknown after reset. Through the
kit's stock OpenROAD flow at 50 MHz (`make flow`, 272 cells) the routed design has no violation,
and with a 5% derate its worst setup and hold slack are 10.535 and 0.437 ns at the slow corner and
11.382 and 0.094 ns at the fast corner. The macro's pins are constrained as outputs with its 0.5 ns
setup, 0.3 ns hold and 8 ns t_wake, and Q as an input valid 5 ns after the edge.

## Area

| Item | Size | Source |
|---|---|---|
| bitcell | 3.66 by 4.17 um, 15.26 um2 (pitch 3.6 by 3.6 um) | drawn cell |
| array with replica column | 62.0 by 72.4 um, 4488.5 um2 | drawn array |
| column slice, one column: precharge with the equaliser, sense amplifier, write driver | 3.6 um wide; 17.64, 94.82 and 212.06 um2 (signoff's bounding boxes) | drawn blocks, CI 48dc2a6 |
| row decoder with its 16 wordline drivers | 2739.8 um2 | drawn block |
| replica timer | 1171.3 um2 | drawn block |

ctrl and sleep are still schematics, and the blocks are not yet assembled into one layout, so the
macro's own size is not given yet.

![Column slice](layout-column.png)

A mirrored pair of column slices, from the precharge at the array's edge down to the write
driver's lower part, with the sense amplifier in the write driver's opening (`make layout`, drawn
by `scripts/layout_png.py`).

![Row driver](layout-rowdriver.png)

The row decoder: address inverters, predecoders and the 16 wordline drivers at the 3.6 um row
pitch (`make layout`, drawn by `scripts/layout_png.py`).

![Drawn array](layout-array.png)

The drawn array with its replica column (`make layout`, drawn by `scripts/layout_png.py`).

## Views

| View | Files |
|---|---|
| transistor netlists | `cells/*.spice`, the top level `cells/kunqcell.spice` |
| layout of the cell and the array | `layout/bitcell.tcl`, `layout/array.tcl`, drawn into GDS by `make layout` |
| real-number model | `model/kunqcell.sv` with `model/params/<corner>/kunqcell_params.svh` |
| weak-write screen sequencer | `rtl/`, with its testbench in `tb/` and its flow in `flow/` |

There is no Liberty view. The model is the timing view, held to the transistors by the model bench.
