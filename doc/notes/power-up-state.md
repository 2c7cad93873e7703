# Power-up state of the array in the macro benches

The first energy run after the sleep block went in drew 3.6 mA with CE low and the clock running,
and stopped with a time step too small when the header opened. Every cell that the bench had not
written sat at its metastable point, with q and qb at the same voltage and about 7 uA through
each cell.

## Cause

A nominal run has no noise and no mismatch, and the cell is symmetric, so a supply ramp lifts q and
qb together and nothing ever tips them. In the first cut the periphery was powered during the ramp
and the decoder glitched a few wordlines with the write drivers on, which wrote the array by
accident. With the periphery asleep from power-up (CE low, wordlines clamped, precharge off) that
accident is gone. In silicon the mismatch of each cell resolves it within nanoseconds.

## Fix

The benches stand in for that mismatch. `scripts/gen_netlists.tcl` writes `benches/powerup.spice`,
a 2 uA pull from 4 to 12 ns (the supply ramping from a fifth to three fifths of its value) on one
node of every cell, the node chosen by a fixed pseudo-random sequence, so the array powers up
holding a fixed word. Every
macro deck includes it after the harness. The screen bench's array keeps its hierarchy, so it has
its own copy with hierarchical node names (`benches/powerup_screen.spice`).

The pulses end at 12 ns, before the first cycle at 40 ns, so no measured figure sees them.

## The extracted array resolves on its own

The first pull came at 9 ns. Once the array was drawn, the function bench stopped with a time step
too small at 8.3 ns at ff_hot and at 18.5 ns at ss_cold, during the supply ramp. The extracted cell
is not quite symmetric, so all 256 cells, identical to one another, tipped the same way at the same
moment, and the solver could not follow 256 latches regenerating at once. With the schematic array
the same deck ran through. The pull now starts at 4 ns, while the cells are still too weak to
resolve, so each cell is set before it can tip by itself; both corners then ran through the ramp.
