# Precharge-gate wire

Each column's write driver holds one complex gate per bitline, PCB = !(ISO_N & (PRE | WEN & D)),
which drives the gates of the precharge devices. In a read both PCB_BL and PCB_BLB rise and fall
once, and in a write at least the written side does, in all 16 columns.

## Cause

With the blocks drawn, the energy bench read 4.11 pJ at tt against the specification's 4 pJ.
A split of the supply by block gave the write driver 0.59 pC in a write and 0.65 pC in a read,
against about 0.24 pC on the schematic. The write driver was drawn in two parts with the sense
amplifier in an opening between them, and the two complex gates sat at the top of the lower part.
PCB_BL and PCB_BLB therefore crossed the whole upper part and the 23.71 um of the opening on
Metal4, at 0.3 um from D, D_N and sink on either side, to reach the precharge at the top of the
column. The extracted write driver carried 14.1 fF on PCB_BL and 12.7 fF on PCB_BLB.

## Fix

The two precharge-gate groups now sit at the top of the upper part, right below the precharge,
drawn as before (BL's group is BLB's turned by 180 degrees, sharing the VSS rail). Only their
inputs travel: PRE, WEN and ISO_N as Metal3 lines across the column, joined between the two
groups on Metal4 at x = 1.55, 0 and -1.55 um, and D and D_N on their Metal4 lines, which now run
a few um further up. PCB_BL and PCB_BLB reach the precharge on Metal4 lines of about 7.7 and
3.7 um. The opening is crossed by three Metal4 lines (D_N, sink, D) in place of five.

The upper part grew from 7.48 to 19.67 um and the lower part shrank from 21.43 to 9.49 um, so the
column is 0.25 um taller. Every device on a bitline stays in the band at the array's edge, which
now ends 25.8 um below it. The schematic did not change, and no device was redrawn, so its
junction areas stand.

## Results

Capacitance is the total of each net in the extracted write driver (`signoff extract
signoff/writedrv.toml writedrv`), and the extraction that the macro runs below used matches it.

| Net | Before | After |
|---|---|---|
| PCB_BL | 14.06 fF | 3.69 fF |
| PCB_BLB | 12.66 fF | 2.27 fF |
| BL | 1.52 fF | 2.96 fF |
| BLB | 1.45 fF | 2.88 fF |
| D | 10.88 fF | 6.89 fF |
| sink | 13.32 fF | 4.95 fF |

BL and BLB gain 1.44 and 1.43 fF, more than the 1 fF we had allowed. The bitlines now run 12.2 um
further over the groups, under their Metal3 input lines and beside the ISO_N and PRE joins on
Metal4, and about a third of the gain is to VSS. On a bitline of about 52 fF this is under 3%.
The column_read bench (`signoff sim signoff/kunqcell.toml column_read --corner ss_cold --samples
0`) reads all four bits with either layout, and its bitline split at SAE falls from 612 to
584 mV, with SAE at 1.81 ns in both.

`make layout-writedrv` and `make layout-column` give Magic DRC 0. `signoff run
signoff/writedrv.toml` passes whole (drc, lvs, pex, spec) on the extracted block.

| Row | Limit | Corner | Before | After |
|---|---|---|---|---|
| write driver: BL from VDD to 10% of VDD, from WDEN | 1 ns | tt | 0.170 ns | 0.178 ns |
| | | ss_cold | 0.263 ns | 0.275 ns |
| | | ff_hot | 0.129 ns | 0.136 ns |

The figures before are those of the earlier whole run in doc/notes/layout.md.

The energy bench was run at tt without mismatch through `signoff sim signoff/kunqcell.toml energy
--corner tt --samples 0`, on the drawn blocks' extractions and the schematic of the rest, once
with the earlier write driver layout and once with the new one, on the same benches and cells.

| Energy at tt | Before | After |
|---|---|---|
| write | 3.032 pJ | 2.969 pJ |
| read | 5.208 pJ | 4.719 pJ |
| average (the row, at most 4 pJ) | 4.120 pJ | 3.844 pJ |

The read saves 0.41 pC, close to the 0.40 pC that 20.8 fF a column over 16 columns at 1.2 V
accounts for. The write saves only 0.05 pC, and we have not split it by block.

The weak_write bench at ss_cold without mismatch (`signoff sim signoff/kunqcell.toml weak_write
--corner ss_cold --samples 0`) on the new layout keeps the healthy cells, whose high node stays
above 985.9 mV, and flips the defect cells. The bitline that the weak leg pulls ends at 259.6 mV.

## Column view

The column script loaded the view that an earlier run had left in build/layout and placed every
block a second time. With the sense amplifier at a new height this gave 929 DRC errors between
the old and new placements. `layout/column.tcl` now deletes `column.mag` before drawing, as the
block scripts already do for their own views.
