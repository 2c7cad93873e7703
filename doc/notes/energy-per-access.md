# Energy per access

The energy row is met on the drawn periphery: 3.83 pJ at tt (write 2.89 pJ, read 4.78 pJ)
against the specification's 4 pJ in the CI run of 48dc2a6, on the extracted column slice, row
decoder, timer and array, with ctrl and sleep as schematics. The split by block in section
Attempt 6 was taken at 3.82 pJ, before the macro decks went back from reltol 1e-4 to 5e-4
(doc/notes/convergence.md).

The plan's budget on the drawn periphery is 3.6 pJ, and it is not met. The landed schematic
periphery gave 3.45 pJ. The first cut's split further down was taken with gear integration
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

## Attempt 6: the drawn periphery

Several changes came together, each measured with the energy bench at tt through `signoff sim`.

- The write driver's precharge gate became one complex gate a bitline on VDD in place of three
  NAND2 (24 devices fewer a column). On the schematic periphery the energy fell from 3.45 to
  3.26 pJ.
- The latches were hardened for the strike bar (doc/notes/periphery-strike.md). On the schematic
  periphery with the old write driver that alone gave 3.60 pJ, most of it in reads, where all 16
  wider hold latches toggle.
- With the column slice, the row decoder and the timer drawn and extracted, the figure rose to
  4.11 pJ (read 5.21 pJ). The write driver's two PCB lines crossed the sense amplifier's opening
  on Metal4 and carried 14.1 and 12.7 fF each, and both switch in every access in all 16 columns.
  The complex gates now sit right under the precharge, and the lines carry 3.7 and 2.3 fF
  (doc/notes/precharge-gate-wire.md): 3.84 pJ.
- The replica timer was made to track the drawn decoder (doc/notes/replica-tracking.md). The
  split at SAE doubled, and the energy moved by less than 0.01 pJ, because the kill still ends
  the wordline about 30 ps after SAE.
- The harness's tolerance and clock pin load changed for convergence (doc/notes/convergence.md):
  3.82 pJ.

The split below comes from `scripts/energy_split.tcl`, a copy of the energy run with every block's
VDD and VDDP behind its own 0 V source, run once at tt on the final netlist (Sparse solver, which
the copy needs). Figures are pC a cycle at 1.2 V.

| Block | Write | Read |
|---|---|---|
| ctrl (schematic) | 1.315 | 0.585 |
| rowdec (extracted) | 0.207 | 0.229 |
| timer (extracted) | 0.017 | 0.812 |
| array (extracted) | 0.207 | -0.061 |
| precharge x17 (extracted) | 0.200 | 1.064 |
| writedrv x16 (extracted) | 0.399 | 0.376 |
| senseamp x16 (extracted) | 0.059 | 0.693 |
| sleep with the header (schematic) | 0.010 | 0.256 |
| macro | 2.415 | 3.954 |

The read is where the budget goes. The precharge restores the low bitlines (1.06 pC), the timer
drives SAE and the replica column (0.81 pC), and the sense amplifiers with their hold latches
take 0.69 pC. The array's small negative share in a read is its bitlines handing charge back
through the access devices while the precharge pays for it. The write is dominated by ctrl,
where the 22 input latches and their wider keepers switch with the new data.

Not tried yet: a smaller read swing, with the kill ending the wordline closer to SAE, and the
SAE wire and driver once the macro is assembled. The row stays met at 3.82 pJ; the 3.6 pJ budget
of the plan is not.

