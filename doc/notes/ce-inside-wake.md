# CE inside t_wake

After a sleep the first access needs CE high at least t_wake (8 ns) before its rising edge. An
access whose CE rose later may or may not be made, and the model makes its Q and, for a write,
its word unknown. This note records where the boundary lies.

## How the macro decides

CE rising resets the sleep state at once, the header opens and ISO stays high until VDDP passes
the ready gate of the sleep block. While ISO is high the CE latch's output is held at 0 by a NOR
with ISO, so an edge that comes before ISO falls sees no access. An edge after ISO falls finds the
latch open in the low phase or already closed on CE high, and starts an access in full. The
boundary is therefore the wake time from CE to ISO falling, plus the latch's own closing time,
where a part access cannot be ruled out.

## Sweep

`scripts/ce_sweep.tcl` takes a corner's access deck from a `signoff sim` run, swaps in its own
stimulus and control, and runs the macro once for each CE lead. Word 3 is written 0x0000 and
word 5 0x5a5a, the macro sleeps 200 ns, and CE rises LEAD before the rising edge of a write of
0xffff to word 3. Both words are then read back. The sweep ran once, outside CI.

| CE lead before the edge | ss_cold, -40 C: word 3 | ff_hot, 85 C: word 3 |
|---|---|---|
| 1.0 ns | 0x0000 (not made) | 0x0000 (not made) |
| 1.5 ns | 0x0000 | 0x0000 |
| 2.0 ns | 0x0000 | 0x0000 |
| 2.5 ns | 0x0000 | 0xffff (made) |
| 3.0 ns | 0xffff (made) | 0xffff |
| 3.5 ns and longer (4, 6, 8 ns) | 0xffff | 0xffff |

Word 5 read 0x5a5a in every run, and word 3 was either left whole or written whole. The
boundary lies between 2.5 and 3.0 ns at ss_cold and between 2.0 and 2.5 ns at ff_hot, against
t_wake of 8 ns. The landed design of the previous review wrote the word from 2.8 ns at ss_cold.

The ss_cold runs used the schematic periphery with the hardened CE latch and the extracted array.
The ff_hot runs came later and used the extracted column slice, row drivers, timer and array with
ctrl and sleep as schematics. Both corners are listed in `build/ce_sweep/results.txt` by the
script. The steps are 0.5 ns, so a part access inside the latch's closing time was not looked for
at a finer step; the datasheet keeps the access undefined, as the model does.
