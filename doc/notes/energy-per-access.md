# Energy per access

The energy row is met after the standby change: 3.87 pJ at tt (write 3.18 pJ, read 4.56 pJ)
against the specification's 4 pJ, in the whole CI run of commit 8901e49, on the schematic
periphery with the extracted array (section Attempt 4). The plan's budget was 3.6 pJ, so the
result is 3% under the limit rather than 10%. The split below was taken with gear integration
(3.79 pJ); the macro decks now use trapezoidal integration (doc/notes/convergence.md), which
reads 0.6% higher than gear at a tight tolerance. The sections below keep the first cut's history.

## First cut

The first cut measured 4.44 pJ at tt (write 4.46 pJ, read 4.42 pJ) against the specification's 4 pJ, in the energy bench through `signoff sim` on the schematic.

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

## Attempt 4: the standby change

The cell, the precharge and the periphery all changed for standby (doc/notes/standby-leakage.md),
and the energy work went with them.

- The replica detector ends the read wordline at each row driver. The wordline NAND has a third
  input, KILL_N, driven from the RBL detector beside the SAE driver, so the wordline falls about
  0.15 ns after SAE at tt instead of 0.6 ns. The low bitline now stops near 0.55 V instead of
  ground.
- The cell's access device is 0.33 um instead of 0.6 um, and the precharge devices are 1.5 um at
  0.26 um, so the bitlines carry less charge. The extracted inner bitline is 15.6 fF.
- The sense isolation (SISO) is held through a write and about 1 ns past it, so the sense latch
  nodes no longer share charge with a written bitline that is still at ground.
- The write driver's data devices are 1 um over a 1.5 um foot (the 0.33 um access device is the
  limit, not the driver), and its weak-leg steering devices 0.5 um, so D and WDEN carry less.
- The precharge gate logic of each column is four near-minimum NAND2 on VDDP and two on VDD for the
  isolation, in place of kit cells; all 32 switch in every access.

Two slips were found on the way. With the isolation NAND added, the precharge and the equaliser
turned off one stage after the wordline rose and fought the selected cell; ctrl now turns them off
two stages ahead of WLEN (a buffer delays WLEN), and PRE_N reaches each precharge gate in two
NAND stages. And the kit NAND2 used at first for the 32 precharge gates cost 0.36 pC an access more
than the sized ones.

Split at tt, 1.2 V, pC, from a copy of the energy run (gear, reltol 5e-4) with one 0 V source for
each block's supply (the header's current is the sum of the VDDP rows):

| Block | Write | Read |
|---|---|---|
| ctrl (VDDP) | 1.29 | 0.85 |
| rowdec (VDDP) | 0.17 | 0.20 |
| timer (VDDP and its Q-enable drivers on VDD) | 0.00 | 0.76 |
| write drivers and precharge gates (VDDP and VDD) | 0.54 | 0.46 |
| sense amplifiers with the Q latch (VDDP and VDD) | 0.04 | 0.55 |
| precharge and bitlines, replica column | 0.33 | 0.77 |
| array | 0.21 | -0.06 |
| sleep block (EQ_N, RPRE_N, CE path) | -0.03 | 0.24 |
| total | 2.55 | 3.77 |

The row is met, but ctrl is now the largest share in both cycles: 22 kit latches whose gate is
toggled in every cycle, and in a write the 16 data latches and their loads. A latch bank with a
shared clock pair would be the next step if the figure must fall further.

## Attempt 5: one gate pair for the input latches

The 22 kit latches (sg13g2_dlhq_1) each buffer their gate twice inside, so every cycle toggled 44
inverters and the gate of every latch's input and feedback stage. ctrl now holds its own latch
(ctrl_latch in cells/ctrl.spice): a clocked inverter in, the kit latch's output inverter, and a
narrow clocked keeper from Q, with one inverter for the gate pair of all 22. That is 10 devices a
latch instead of 18, and LAT_G carries about half the gate width it did, so the latches also close
faster (34 ps sooner after CLK at tt in the ctrl block bench).

The energy bench at tt through `signoff sim`, extracted array, gave 3.42 pJ (write 2.73 pJ, read
4.10 pJ) against 3.83 pJ (write 3.09 pJ, read 4.56 pJ) before, now under the plan's 3.6 pJ. The
setup and hold benches still read 64 of 64 bits at ss_cold and ff_hot, and the screen bench 32 of
32 at tt.
