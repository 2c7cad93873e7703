# Replica tracking of the drawn decoder

The replica timer starts SAE and the wordline kill from RBL, so the replica path (RWLEN, the
timer's RWL predecoder, the RWL driver, RWL, four replica cells, RBL and the detector) must never
be faster than the slowest data path (WLEN, a predecoder, its predecode line, the row driver and a
wordline). Every figure below comes from column_read through `signoff sim` with mismatch off,
unless a sample count is given. In that deck ctrl's access path and the row 15 decode path are
schematic copies carrying the drawn decoder's extracted wire, and the timer is the extracted
layout. Edges are at half supply, in ps after CLK, from copies of the decks that signoff wrote with
those nodes saved.

## Failure

Once column_read carried the drawn decoder's sizes and extracted wire, the read failed at every
corner. The split at SAE was -2 mV at tt, -3 mV at ss_cold and 9 mV at ff_hot, with 2 of 4 bits,
where the deck had given about 310 mV before the decoder copy was updated. KILL_N fell before
WL15 reached half supply.

## Cause

The replica path had been tuned against the estimated decoder and did not track the drawn one.

- RWLEN left ctrl one buffer ahead of WLEN and drove a single gate, while WLEN's kit inv_2 drives
  35.7 fF of extracted decoder wire and the gates of eight predecoders. At tt RWLEN led WLEN by
  173 ps.
- The timer's predecode line rpre carried 8.6 fF of wire and RWL 10.2 fF, where the data
  predecode lines carry 13 to 30 fF and a data wordline about 22 fF (19.7 fF in the array and
  2.6 fF in the decoder). With the replica column's 5.5 fF, RWL still had about 6.6 fF less than
  a wordline.

Speeding WLEN alone does not cure this. On copies of the deck a kit inv_4 on WLEN gave 59 mV at
tt, and the deck without the WLEN wire gave 141 mV.

## Fix

- ctrl takes RWLEN from WLEN: `xrwlen` is now an and2 of WLEN and rd_n, instead of acc and rd_n.
  RWLEN therefore cannot rise before WLEN at any corner, and the and2 adds a gate of margin that
  scales with the process. The copy in column_read follows.
- The timer carries dummy wire loads, drawn as two rows of Metal2 and Metal3 fingers interleaved
  with VSS (doc/notes/layout.md). They add no devices, only extracted capacitance. In
  the extracted timer rpre now carries 29.7 fF (phi3, the heaviest data line, 29.8 fF) and RWL
  17.1 fF, which with the replica column's 5.5 fF matches the 22.3 fF of a data wordline.

The decoder, the wordline drivers and the replica cells are unchanged.

## Results

| Corner | Run | WLEN | RWLEN | phi3 | rpre | WL15 | RWL | KILL_N falls | SAE | Split | Bits |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 397 | 224 | 592 | 362 | 764 | 517 | 743 | 773 | -2 mV | 2 |
| tt | after | 387 | 509 | 585 | 668 | 753 | 841 | 1072 | 1101 | 664 mV | 4 |
| ss_cold | before | 630 | 360 | 963 | 587 | 1245 | 840 | 1235 | 1278 | -3 mV | 2 |
| ss_cold | after | 614 | 832 | 953 | 1089 | 1233 | 1368 | 1771 | 1814 | 612 mV | 4 |
| ff_hot | before | 286 | 162 | 420 | 264 | 540 | 377 | 530 | 552 | 9 mV | 2 |
| ff_hot | after | 279 | 360 | 415 | 477 | 534 | 602 | 758 | 780 | 676 mV | 4 |
| sf_cold | after | 482 | 645 | 740 | 854 | 961 | 1080 | 1397 | 1429 | 560 mV | 4 |
| fs_hot | after | 502 | 658 | 756 | 863 | 974 | 1087 | 1376 | 1417 | 627 mV | 4 |

RWL now rises 88 ps after WL15 at tt, 135 ps at ss_cold, 68 ps at ff_hot, 119 ps at sf_cold and
112 ps at fs_hot (the skewed corners were run after the change only). The data
predecoder is slower than the timer's (198 against 159 ps at tt) because WLEN's edge is slow
under its load, and the and2 covers that difference.

With mismatch, ten samples at ss_cold (`--samples 10`) read 4 of 4 bits in every sample, with a
split at SAE from 508 to 655 mV (sigma 39 mV) and SAE 1.79 to 1.83 ns after CLK.

The access bench (`signoff sim ... access --corner ss_cold`, extracted array, decoder and timer)
read 64 of 64 bits at -40 C, with an access time of 2.48 ns and a Q excursion of 30.8 mV. At
85 C the run stopped with a time step too small at 66.5 ns, on a node of the deck's own clock
buffer (xb_clk.net1), so signoff printed no figure there. That is during the wake, before the
first access, while RWLEN is low with either connection. The same deck with the old RWLEN ran
through (64 of 64 bits, Q excursion 24.9 mV), and a copy of the energy deck at tt with the old
RWLEN stopped the same way at 62.5 ns, so the stop follows the netlist and not the circuit. A
copy of the failing deck with gear at reltol 1e-4 ran through and read 64 of 64 bits, with an
access time of 2.43 ns and a Q excursion of 24.9 mV. These copies are checks only and are not
sign-off figures.

The timer's own configuration (`signoff run signoff/timer.toml`) passes drc, lvs and its row. SAE
comes 260 ps after RWL at tt, 444 ps at ss_cold and 178 ps at ff_hot, against 256, 437 and 176 ps
with the old RWL load, inside the 100 to 800 ps of doc/notes/replica-timing.md. The block grew
from 980 to 1,171 um2.

One column_read sample at tt took 17.2 and 19.7 CPU seconds in ngspice before the change and
18.3 and 18.9 s after it (each deck that signoff wrote, run twice). The wire loads
add capacitors only, and the difference is within the spread between runs.

## Open points

- The split is now about twice the 310 mV the deck gave before, so the bitlines swing further in
  every read. The energy bench at tt (`signoff sim`) gave 4.12 pJ (write 3.02 pJ, read 5.22 pJ),
  above the specification's 4 pJ. A copy of that deck with RWLEN taken from a nor2 on wlen_d,
  level with WLEN but no longer behind it, gave 4.07 pJ (read 5.14 pJ), so the later replica
  costs about 0.05 pJ of the mean. The write, which this change does not touch, is 0.29 pJ above
  the 2.73 pJ of doc/notes/energy-per-access.md, so most of the rise came with the drawn blocks
  and not with the replica timing. The energy row is not met.
- The access bench at ss_cold and 85 C does not run through with its trapezoidal setting
  (above), so the access_time, q_after_read and vddp_droop rows have no figure there. The deck's
  solver setting needs another look (doc/notes/convergence.md).
- In column_read the decoder wire is a cparasitic that follows the corner's capacitance, while the
  extracted timer's wire is fixed. At ss_cold (wcs) the data side is therefore a little heavier
  in the deck than in the macro, where both are extracted. The margin above covers this.
