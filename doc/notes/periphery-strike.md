# Critical charge of the periphery latches

Every node of the macro that holds state must be at least as hard to upset as a cell, whose
lowest nominal critical charge is 10.5 fC (qcrit_n at fs_hot, 1.08 V). The periphery holds state
in five kinds of latch: the Q hold latch of each sense amplifier (awake, and asleep with VDDP
down), the input latches of A, D, WE and TM_WW while CLK is high, the CE latch, the sleep state and
the read-done latch. We sized each of them by its restoring current rather than by added node
capacitance.

## Bench

benches/strike.sp simulates one latch kind a run, chosen by the parameter kind, in its holding
state as the macro drives it. The real subcircuits are instanced (senseamp, ctrl_latch, ctrl_done
and the whole sleep block), their enables come from kit gates at their holding levels, and their
outputs carry the loads they see in the macro. Two conductances that fade out before the strike
start the latch in the wanted state. The pulse is the qcrit bench's (5 ps rise, 50 ps fall), an
off-NMOS strike on the node at 1 and an off-PMOS strike on the node at 0, for every value the
latch can hold there, and the charge is bisected to 0.1 fC inside ngspice.

Only the lowest charge is the figure, so every strike after the first is tried first at the
lowest charge found so far and bisected only if that upsets the latch. Charges are counted up to
40 fC, and a latch that no strike upsets there prints 40. The run prints `strike_<kind>_fc`, and
the rows of signoff/kunqcell.toml hold each kind to 10.5 fC at 1.08 V at every corner.

| kind | Latch | Holding state | Nodes |
|---|---|---|---|
| 0 | Q hold latch | between reads, VDDP up, SAEQ low | hold, hold_n |
| 1 | Q hold latch | asleep, VDDP and the bitlines at ground | hold, hold_n |
| 2 | input latch | CLK high, input already changed | store, Q |
| 3 | read-done latch | CLK high, SAE low, 0 before SAE and 1 after it | done, done_n |
| 4 | CE latch | asleep, VDDP down | CE_R, ce_s |
| 5 | CE latch | CLK high, CE already changed | CE_R, ce_s |
| 6 | sleep state | asleep, VDDP down | slp, slp_n |

The five corners cost 3.5 CPU minutes (user time of one `signoff sim` of the 35 runs).

## Sizes

The trial figures below, and those before each fix under Failures met, come from the deck run
standalone on the schematic with the kit's MOS and capacitor libraries of the corner.

| Device | Before | Now | Reason |
|---|---|---|---|
| hold latch forward PMOS (xpfwd), feedback PMOS (xpfbd, xpfbe) | 0.15 um | 1 um | restores the node at 1 after an off-NMOS strike (0.8 um gave 11.1 fC at fs_hot); xpfwd and xpfbd stay 0.26 um long for standby |
| hold latch forward and feedback NMOS (xnfwd, xnfbd, xnfbe) | 0.15 um | 0.5 um | 0.3 um gave 13.4 fC at fs_hot, 0.5 um 14.4 fC (schematic) |
| capture PMOS stack (xprstd, xprste) | 2 um | 3 um | keeps Q within 0.4 ns of SAE at ss_cold with the hold latch's load on hold_n |
| input latch keeper PMOS (xpfb, xpfben) | 0.3 um | 1.3 um | restores store at 1; 1 um gave 11.6 fC at ss_cold |
| input latch keeper NMOS (xnfb, xnfben) | 0.3 um | 0.5 um | with 0.3 um an off-PMOS strike flipped it at 9.4 fC at ss_cold |
| CE latch | kit sg13g2_dlhq_1 | own latch, NOR output with ISO | forced to 0 while asleep or waking |

The CE latch is now a clocked inverter into ce_s, a NOR of ce_s and ISO that drives CE_R, and a
clocked keeper from CE_R, sized as the input latches. While ISO is high CE_R is held at 0 whatever
ce_s shows, and the keeper rewrites ce_s to 1, so a strike in sleep cannot start an access at the
next wake. The read-done latch is now the subcircuit ctrl_done, with the same kit o21ai_1 and
inv_1, because it already met the bar. The sleep state was not changed, since its power-up gate
capacitance (about 35 fF a node) puts it far above the bar.

## Results

Nominal figures in fC without mismatch, 1.08 V at every corner, from `signoff sim signoff/kunqcell.toml
strike --samples 0` at the five corners. The sense amplifier is drawn, so the Q hold latch rows
simulate its extraction; the schematic gave 0.3 to 0.4 fC less (14.4 fC at fs_hot). Every other
latch is schematic.

| Latch kind | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Q hold latch, awake | 15.5 | 15.4 | 16.2 | 16.8 | 14.8 |
| Q hold latch, asleep | 15.5 | 15.4 | 16.2 | 16.8 | 14.8 |
| input latch | 13.3 | 12.4 | 13.8 | 13.2 | 13.1 |
| read-done latch | 15.1 | 15.1 | 15.7 | 15.8 | 14.7 |
| CE latch, asleep | 40 | 40 | 40 | 40 | 40 |
| CE latch, awake | 15.7 | 14.7 | 16.3 | 15.5 | 15.7 |
| sleep state, asleep | 39.6 | 35.2 | 40 | 40 | 40 |

A figure of 40 means that no strike up to 40 fC upset the latch.

Each kind also ran 30 mismatch seeds (seeds 1 to 30, the kit's mismatch models) once at its
weakest corner, outside CI, with the same deck run standalone on the schematics:

| Latch kind | Corner | Lowest | Mean | Highest | Standard deviation |
|---|---|---|---|---|---|
| Q hold latch, awake | fs_hot | 14.2 | 14.47 | 14.7 | 0.14 |
| Q hold latch, asleep | fs_hot | 14.2 | 14.47 | 14.7 | 0.14 |
| input latch | ss_cold | 11.2 (seed 28) | 12.37 | 13.1 | 0.43 |
| read-done latch | fs_hot | 14.4 | 14.64 | 14.9 | 0.15 |
| CE latch, asleep | fs_hot | 40 | 40 | 40 | 0 |
| CE latch, awake | ss_cold | 14.1 | 14.60 | 15.2 | 0.29 |
| sleep state, asleep | ss_cold | 34.4 | 35.08 | 35.6 | 0.33 |

The standalone deck loads only the kit's MOS and capacitor libraries of the corner. With the
mismatch sections but mismatch off it reads 12.6 fC for the input latch at ss_cold, against 12.4 fC
from `signoff sim`, in both cases for an off-PMOS strike on store at 0.

The input latch has the least margin, 0.7 fC over the bar in its worst seed, because its keeper
enables load the latch gate pair of all 22 latches, and wider ones cost energy in every cycle.

## Cost

The runs below used the committed design with only these cells changed (schematic periphery,
extracted array, `signoff sim` at one corner each). The figures before are the README's for the
committed design, and for energy a run of the committed design on the same day (3.448 pJ).

| Row | Limit | Before | Now |
|---|---|---|---|
| energy, tt | 4 pJ | 3.45 pJ | 3.60 pJ (3.54 pJ with only the sense amplifier changed) |
| access_time, ss_cold | 5 ns | 1.582 ns at 85 C | 1.708 ns at 85 C, 1.698 ns at -40 C |
| q_after_read, ss_cold | 50 mV | 44.4 mV | 41.7 mV |
| vddp_droop, ss_cold | 60 mV | 58.3 mV | 58.9 mV |
| input_setup, ss_cold and ff_hot | 64 bits | 64 | 64 |
| input_hold, ss_cold and ff_hot | 64 bits | 64 | 64 |
| standby_wake, ss_cold and ff_hot | 144 bits | 144 | 144 |
| leakage, ff_hot | 1 uA | 0.719 uA | 0.727 uA |

The energy row is met, but the figure is 0.1 pJ above the 3.5 pJ that leaves room for the drawn
wires. Runs with one block changed at a time split the rise:

| Change | Energy at tt |
|---|---|
| committed design | 3.448 pJ |
| sense amplifier, capture PMOS at 2 um | 3.504 pJ |
| sense amplifier, capture PMOS at 3 um | 3.541 pJ |
| ctrl and sleep only | 3.532 pJ |
| all of them | 3.603 pJ |

In the read all 16 hold latches toggle with their larger nodes, and SAEQ and SAEQ_N drive the
wider enables of 16 columns. In ctrl the keeper enables load the latch gate pair in every cycle,
and the keeper gates load every data latch output that a write changes.

In the block decks the sense amplifier gives Q 0.382 ns (fall) and 0.373 ns (rise) after SAE at
ss_cold against 0.366 and 0.316 ns before, the input latches close 30 ps later after CLK (0.084
ns in the ctrl deck at tt), and one sense amplifier draws 6.6 nA asleep at ff_hot with Q at 1 against
4.9 nA before. The sleep block draws 109 nA asleep against 121 nA with the kit latch. The access
time grew by 0.13 ns, more than the block deck shows with its fixed enable loads; we did not split
it further, and it is 3.3 ns inside the limit.

## Planted fault

tests/faults/input_latch_keeper.patch puts the clocked keeper of the input latches back to the
0.3 um stack, and strike_input catches it. The input latches stay schematic until ctrl is drawn,
so the patch reaches every bench. A first patch put the hold latch's forward PMOS back to 0.15 um,
but once the sense amplifier was drawn a patch of the schematic alone no longer reached the
strike bench, and the patch would have had to narrow the device in the layout script too, which
left Magic DRC errors in the patched copy. On such a copy, redrawn with `make all`, the extracted
sense amplifier flipped at 5.4 to 6.2 fC over the five corners.

## Failures met

- Q hold latch, 3.1 fC at ss_cold. The hold latch had minimum devices because its feedback is
  opened while the capture stacks write it, and hold carried little more than the feedback gates. Fix: the forward
  and feedback devices above.
- Q too slow after the hold latch was widened. Q fell 0.418 ns after SAE at ss_cold in the
  senseamp block deck, over the 0.4 ns of its budget, because hold_n carries the larger forward
  gates. Fix: 3 um capture PMOS, 0.382 ns.
- Input latches, 5.8 fC at ss_cold. The 0.3 um keeper stack restored store too slowly. Fix: the
  keeper above. A trial with the NMOS left at 0.3 um raised the off-NMOS figure to 13.2 fC but let
  an off-PMOS strike through at 9.4 fC.
- CE latch set by a strike in sleep. The kit latch (not measured with this bench) held 0 only by its own keeper while its gate
  was closed, so a strike could leave CE_R at 1 at the next wake and start an access with latches
  that powered up at random. Fix: the NOR with ISO, which makes the sleeping latch immune up to
  the 40 fC ceiling.
- Energy above the aim. 3.60 pJ at tt against 3.5 pJ. Not fixed: the hold latch toggles in every
  read, and its PMOS must stay 0.26 um long for standby.
