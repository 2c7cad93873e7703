# Weak-write mirror ratio

The weak leg first mirrored the replica pull-up current one to one (diode and sink both 3/1 um). In the weak_write testbench at tt it flipped the healthy cells along with the defect cells, with the sink drawing about 44 uA.

The cell does not give up its 1 when the sink passes the saturation current of its pull-up (about 77 uA for 0.5/0.13 um at 1.08 V and tt). The bitline on the 0 side stays precharged, and its access device lifts the 0 node, so the stored 1 only has to fall to about 0.9 V before the cell regenerates. At that point the pull-up has only about 0.2 V across it. The relevant figure is the flip current, the largest bitline current the cell delivers before it flips.

We measured the flip current with a DC sweep of the bitline voltage on one cell, with the other bitline at VDD and the wordline on (schematic, no mismatch):

| Corner | 1L (uA) | 2L (uA) | 4L (uA) | 1L / 4L |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 38.2 | 21.9 | 12.8 | 3.0 |
| tt, 1.08 V, 27 C | 26.5 | 15.7 | 9.3 | 2.8 |
| ss_cold | 19.4 | 14.5 | 9.0 | 2.2 |
| ff_hot | 64.5 | 30.5 | 16.1 | 4.0 |
| sf_cold | 31.2 | 18.7 | 11.7 | 2.7 |
| fs_hot | 23.0 | 13.6 | 7.8 | 2.9 |

The 2L flip current is close to half of the saturated current of the 0.5/0.26 um replica at every corner. The mirror is therefore 1:2 (diode 4/1 um, sink 2/1 um), which places the sink near the geometric mean of the 1L and 4L flip currents. ss_cold has the smallest spread between 1L and 4L, so it has the least margin on the healthy side.

When the three cells of the sweep shared one bitline source, the fold of the 4L cell made ngspice fall back to gmin stepping, and the restarted solution showed a false flip of the 1L cell at fs_hot. Each cell needs its own swept source.
