# Weak-write flip boundary

In a weak write the wordline is fully on, the bitline on the side of the stored 1 is pulled by the weak-leg sink, and the other bitline stays precharged. The sink carries half the current of a replica pull-up (0.5/0.26 um PMOS, gate at VSS, into a 4/1 um diode NMOS, mirrored by a 2/1 um sink). A cell flips when the sink asks for more than the largest current its pull-up can feed through the access device before the stored 1 reaches the trip point.

We swept the pull-up length of both defect cells (lpu_q on the column storing 1, lpu_qb on the column storing 0) in copies of the weak_write testbench run by plain ngspice, with the write driver's 1 um steering devices and shared write foot. The runs are schematic, without mismatch, at tt (1.2 V, 27 C). The node voltage is the formerly high node of the defect cells at the end of the 10 ns weak write, the higher of the two.

| Pull-up length (um) | Multiple of L | Flipped | Node at end (mV) |
|---|---|---|---|
| 0.13 | 1 | no | 1093 |
| 0.195 | 1.5 | no | 1026 |
| 0.2275 | 1.75 | no | 988 |
| 0.26 | 2 | no | 932 |
| 0.2925 | 2.25 | yes | 0 |
| 0.325 | 2.5 | yes | 0 |
| 0.39 | 3 | yes | 0 |
| 0.52 | 4 | yes | 0 |

At tt the boundary lies between 2L and 2.25L. The healthy cells kept their data in every run.

The same sweep at the other corners, also schematic without mismatch, at lengths 0.195, 0.26, 0.325 and 0.39 um:

| Corner | Longest kept (um) | Shortest flipped (um) |
|---|---|---|
| ss_cold | 0.26 | 0.325 |
| sf_cold | 0.26 | 0.325 |
| fs_hot | 0.195 | 0.26 |
| ff_hot | 0.195 | 0.26 |

The boundary therefore moves between 1.5L and 2.5L over the corners. That leaves at least a factor of 1.5 in pull-up length on the healthy side (fs_hot, ff_hot) and 1.6 on the defect side (ss_cold, sf_cold). A healthy cell's high node dips by about 110 mV at tt and returns to VDD once the wordline falls. A cell at 2L, just inside the boundary, ends the weak write at 932 mV.
