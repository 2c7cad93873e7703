# Weak-write flip boundary

In a weak write the wordline is fully on, the bitline on the side of the stored 1 is pulled by the weak-leg sink, and the other bitline stays precharged. The sink carries half the current of a replica pull-up (0.8/0.52 um PMOS, the cell's width at twice its length, gate at VSS, into a 4/1 um diode NMOS, mirrored by a 2/1 um sink). A cell flips when the sink asks for more than the largest current its pull-up can feed through the access device before the stored 1 reaches the trip point.

## Sweep after the standby change

The cell's pull-ups are now 0.8/0.26 um (L = 0.26 um), so the screened defect is a pull-up of 1.04 um. We swept the pull-up length of both defect cells (lpu_q on the column storing 1, lpu_qb on the column storing 0) from 1L to 4L in a copy of the weak_write bench run through `signoff sim` at each corner, on the schematic cell without mismatch, with the write driver's 0.5 um steering devices and 1.5 um precharge devices. The figure is the formerly high node of the defect cells at the end of the 10 ns weak write, the higher of the two, in volts; 0 means flipped. The healthy cells kept their data in all 30 runs.

| Pull-up length (um) | Multiple of L | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| 0.26 | 1 | 1.088 | 0.999 | 1.181 | 0.995 | 0.975 |
| 0.39 | 1.5 | 1.026 | 0.963 | 1.091 | 0.953 | 0.912 |
| 0.52 | 2 | 0.916 | 0.914 | 0 | 0.899 | 0 |
| 0.65 | 2.5 | 0 | 0 | 0 | 0 | 0 |
| 0.78 | 3 | 0 | 0 | 0 | 0 | 0 |
| 1.04 | 4 | 0 | 0 | 0 | 0 | 0 |

The boundary lies between 2L and 2.5L at tt, ss_cold and sf_cold, and between 1.5L and 2L at ff_hot and fs_hot. A healthy cell (1L) keeps at least a factor of 1.5 in pull-up length to the boundary, and the defect (4L) at least a factor of 1.6, as before the change.

## First cut

With the first cut's 0.5/0.13 um pull-ups the same sweep (0.13 to 0.52 um) put the boundary between 2L and 2.25L at tt and between 1.5L and 2.5L over the corners.
