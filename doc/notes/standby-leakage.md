# Standby leakage

The leakage row is met: 0.721 uA at ff_hot (1.32 V, 85 C) against the specification's 1 uA, in
the whole CI run of commit 8901e49, on the schematic periphery with the extracted array, 20 us
after CE fell with CLK stopped low, averaged over the last microsecond. The clock-stopped-high
case (bench leakage_high) gives 0.722 uA. The first cut drew 3.37 uA.

## What changed

- The cell's pull-ups are 0.8/0.26 um, a sixth of the 0.13 um device's off current for about the
  same drive, and the pull-downs (0.5 um) and access devices (0.33 um) are as narrow as read
  margin and writes at sf_cold allow. An operating point of one cell at ff_hot, bitlines at VDD,
  gave 1.66 nA from VDD (1.88 nA with 0.6 um pull-downs, 1.45 nA with 0.4 um).
- The periphery (ctrl, rowdec, timer, write drivers, sense amplifiers) runs from VDDP behind a
  0.26 um PMOS header in cells/sleep.spice (70 um at first, 80 um since the droop fix below),
  which is off while the macro sleeps. The cells, the
  precharge and equaliser devices, the CE latch, the sleep state and the Q latches stay on VDD.
- Every signal from VDDP into VDD passes an isolation gate held idle while asleep, the wordlines
  and RWL are clamped, and the precharge devices are off, so the bitlines float down.

## Where the current goes

Split of a copy of the leakage run at ff_hot (`signoff sim`, gear integration, total 0.721 uA), one
0 V source on each block's supply, averaged over 19 to 20 us.
The header row is the sum of the VDDP currents, which all flow through the header.

| Part | Measured (nA) | Plan's budget (nA) |
|---|---|---|
| array: 256 cells and 20 replica cells, with the floating bitlines' share | 476 | 500 for the cells, 150 for the floating bitlines |
| precharge devices, data and replica | 41 | (in the bitlines' line) |
| header, off | 38 | 50 |
| sleep block on VDD: CE latch, sleep state, ready detector, isolation gates, buffers | 83 | 100 for header, clamps, sleep control, isolation and Q hold together |
| sense amplifiers' Q latches and Q inverters on VDD | 54 | (same line) |
| isolation gates of the precharge in the write drivers | 13 | (same line) |
| Q-capture enable drivers in the timer | 17 | (same line) |
| total | 721 | 800 |

The cells and bitlines come in under their lines, because the floating bitlines settle near 67 mV
at ff_hot, where the access devices on the stored-1 side leak little. The always-on logic
(sleep block, Q hold, isolation, enables: 167 nA with the header's 38) is over the plan's 150 nA
line for that group; the kit cells used for the sleep state and isolation leak several nA each
through their 1.12 um, 0.13 um PMOS. The total is 10% under the plan.

The floating nets settle slowly: VDDP sits at 9 mV and the two bitlines at 67 mV after 20 us, and
the largest slope over the last microsecond is printed beside the current and held to 1 mV/us by
the project row leakage_settled.

## VDDP droop

The plan asked for at most 60 mV of VDDP droop in an access at ss_cold. The access bench now
prints the lowest VDDP from the first access edge after its wake to the end of its writes and
reads, and the project row vddp_droop holds it to 60 mV at -40 and 85 C. With the first header
(70 um) and the shared latch gate of doc/notes/energy-per-access.md it read 55.1 mV at -40 C and
62.8 mV at 85 C, where the header conducts least. Two fixes were tried at 85 C, each through
`signoff sim ... access --corner ss_cold` on the extracted array:

| Change | Droop at -40 C | Droop at 85 C | Off current of the header at ff_hot |
|---|---|---|---|
| 70 um header, 4 pF | 55.1 mV | 62.8 mV | 38 nA |
| 70 um header, 5 pF (ten decoupling devices) | not kept | stopped with a time step too small in the wake at 63.7 ns | 38 nA |
| 80 um header, 4 pF | 51.2 mV | 58.3 mV | 43 nA |

The header is now 80 um, still under its 50 nA budget, and the standby row moves by about 5 nA
(sleep block bench: 115.8 to 121.2 nA from VDD at ff_hot). The sleep block bench draws a 2 mA,
1 ns stand-in load from VDDP, heavier than the periphery's own demand, and reads 104.9 mV with
the 80 um header (117.0 mV before). The macro's figure is the one held to the budget.

With the 80 um header VDDP no longer fell below 95% of VDD in the wake bench's 5 us sleep at
ss_cold, so the bench's crossing measure found nothing and the run gave no wake time. The wake
time is now the last point below that level before the first access edge, and 0 where there is
none.

## First cut: where the current went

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

The change below took all three.
