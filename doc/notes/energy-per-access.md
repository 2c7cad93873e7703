# Energy per access

The energy row is missed. The first cut measured 4.44 pJ at tt (write 4.46 pJ, read 4.42 pJ) against the specification's 4 pJ, in the energy bench through `signoff sim` on the schematic.

## Where the charge goes

We split the macro supply in a copy of the energy run, one source for each kind of block, and integrated each over the write and the read cycle. The figures are in pC at 1.2 V, schematic, tt, no mismatch.

| Block | Write, first cut | Read, first cut | Write, attempt 1 | Read, attempt 1 |
|---|---|---|---|---|
| ctrl | 1.15 | 0.88 | 1.65 | 0.87 |
| rowdec | 0.20 | 0.20 | 0.20 | 0.20 |
| timer | 0.00 | 0.52 | 0.00 | 0.53 |
| array | 0.12 | 0.00 | 0.12 | 0.00 |
| precharge | 1.34 | 1.03 | 1.54 | 1.06 |
| writedrv | 0.19 | 0.24 | 0.20 | 0.24 |
| senseamp | 0.71 | 0.81 | 0.00 | 0.84 |

We found four causes.

- In a write the sense amplifier's latch nodes followed the pulled bitline through the PMOS isolation devices and stopped near |Vtp|. The detector inverters sat at mid-rail for the whole high phase and drew about 0.7 pC per write.
- The first window ran from one rising edge of CLK to the next. It left out the write's own input change, because the inputs change in the low phase before the edge, and 16 data latches with their write-driver loads take about 0.45 pC.
- A read discharges the low bitline to ground. The cell reads about 200 uA at tt into about 52 fF of bitline, so the bitline is at 0.05 V 0.4 ns after the wordline rises. SAE comes 0.11 ns after the wordline, but the wordline only falls 0.6 ns after SAE, through the read-done latch, the access logic and the decoder.
- The bitlines carry about 52 fF each, against the 30 fF of the plan's budget. A write restores one bitline a column from ground (about 1.0 pC) and a read does nearly the same.

## Attempt 1

- The sense amplifier got a second isolation device in series on each side, gated by WEN, so the write swing never reaches the latch.
- WDEN is now the AND of WLEN, WEN and not TM_WW, so it rises after the precharge gates and the equaliser are off.
- done_n drives the wordline gate directly (an o21ai in place of the NOR2, OR2 and NAND2), two stages shorter.
- Each access is now charged from the input change that sets it up, 1 ns after the falling edge before it, to the input change of the next access.

The sense amplifier's write charge went to zero, but the window now holds the data-latch toggles. The energy bench gave 4.47 pJ (write 4.45 pJ, read 4.49 pJ).

## Attempt 2

The precharge and the equaliser came back two gate delays after WLEN fell, while the decoder still held the wordline high for four more. In both cycles the precharge fought the selected cell for about 0.15 ns. ctrl now turns them off at once when WLEN rises, but turns them on only after a two-buffer delay that covers the decoder. The energy bench gave 4.35 pJ (write 4.30 pJ, read 4.39 pJ), and the precharge share fell from 1.54 to 1.31 pC in the write and from 1.06 to 0.94 pC in the read.

## Attempt 3

The write driver had an enable device under each data device, 32 gates of 2 um on WDEN, and steering devices of 2 um on D and D_N. Both data devices now share one 3 um enable device, and the steering devices are 1 um. The weak_write bench still kept the healthy cells and flipped the 4L cells at all five corners without mismatch. The energy bench gave 4.20 pJ (write 4.02 pJ, read 4.39 pJ), still above the specification's 4 pJ.

All figures are from the energy bench at tt through `signoff sim`, schematic, without mismatch.

The latch gate of doc/notes/latch-opening.md then added a nor2b_2 that drives the 23 latch gates in
every cycle. The whole signoff run of commit ff4e63f gave 4.23 pJ, and the row stays listed in
`signoff/pending` with that figure.

## What is left

- The read discharges the low bitline fully, because the cell is sized for critical charge and reads about 200 uA. Closing the wordline sooner does not help unless it closes within about 0.1 ns of SAE, for example by a kill input at the wordline driver set by the replica detector.
- WEN falls before the precharge returns, so each sense amplifier's latch node shares its charge with a bitline still at ground. Holding the isolation until the bitline is restored saves about 0.15 pC a write.
- In a read, ctrl (0.91 pC), the sense amplifiers with Q (0.84 pC) and the timer with SAE (0.53 pC) each take about as much as the bitlines (0.94 pC).
