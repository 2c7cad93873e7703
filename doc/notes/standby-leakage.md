# Standby leakage

The leakage row is missed: 3.37 uA at ff_hot (1.32 V, 85 C) on the schematic against the
specification's 1 uA. No attempt at a fix has been made yet; this note records where the current
goes, from which the fix has to start.

## Where the current goes

We split the macro supply in a copy of the leakage run, one 0 V source for each kind of block, and
averaged each over the same window as the row (430 to 520 ns, CE low and CLK stopped low after a
checkerboard). `signoff sim ... leakage --corner ff_hot` on the schematic, no mismatch, with the
latch gate of doc/notes/latch-opening.md; the copy's total matched the row to 0.01 uA.

| Supply of | uA | What leaks |
|---|---|---|
| array (256 cells, replica loads) | 1.30 | one off pull-down, one off pull-up in each cell |
| precharge (17) | 0.52 | the bitlines held at VDD into the off access device on each cell's 0 side |
| ctrl | 0.62 | 23 kit latches, gates and enable buffers |
| rowdec | 0.46 | 16 wordline drivers (6 um PMOS off each) and the predecoders |
| writedrv (16) | 0.21 | |
| senseamp (16) | 0.16 | |
| timer | 0.08 | |
| replica precharge | 0.02 | |
| total | 3.37 | |

The plan budgeted 0.4 uA for the cells and 0.45 uA for the periphery. The cells alone draw about
1.8 uA with their bitline share, and the periphery 1.5 uA.

## Off current of single devices

One device of 1 um width, off with 1.32 V across it, mos_ff at 85 C, ngspice operating point
(drain current; gate and bulk currents are 10 pA or less):

| L (um) | sg13_lv_nmos (nA) | sg13_lv_pmos (nA) |
|---|---|---|
| 0.13 | 1.88 | 4.26 |
| 0.26 | 8.40 | 0.65 |
| 0.50 | 13.1 | 0.33 |

The NMOS leaks least at the minimum length and more at longer ones, while the PMOS leaks 6.5
times less at twice the minimum length. So the cell's
pull-downs and access devices are already at their best length, and the 0.5/0.13 um pull-ups
(2.1 nA in each cell) are the part of the cell that length can cut.

## What a fix has to weigh

- Pull-ups at 0.26 um would save about 1.8 nA a cell, about 0.46 uA in all, but lower the
  pull-up current that the critical charge at the off NMOS and the weak-write screen rest on; the
  replica pull-up of twice the cell's length and the weak leg's ratio would move with it.
- Narrower pull-downs and access devices cut their share in proportion, against read current,
  read noise margin and the 4 fF storage node.
- The periphery's 1.5 uA needs longer PMOS in the wordline drivers and predecoder outputs, which
  stay off in standby, and fewer or smaller latches.

Each is a cell or block change that reruns every row, so it is left for a later change; the row
stays in signoff/pending with this figure.
