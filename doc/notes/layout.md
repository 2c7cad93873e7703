# Bitcell and array layout

The bitcell is drawn in Magic by `layout/bitcell.tcl`, and the array with its replica column is
tiled from it by `layout/array.tcl`. `make layout` runs both in batch and writes the GDS, the .mag
views and a flat copy of the array (`array_flat.mag`) into `build/layout/`. The six devices come
from the kit's `sg13_lv_nmos` and `sg13_lv_pmos` generators with their gate contacts and vias
turned off. Poly, contacts and metal are painted by the script under the kit's ordinary logic rules.

## Cell

The cell pitch is 3.6 um by 3.6 um (12.96 um2). Its bounding box, with the halves of the tie
strips that the mirrored rows share, the N-well beyond the upper tie and the implant margins, is
3.66 um by 4.17 um (15.26 um2, the area that signoff reports). From bottom to top the cell holds:

- the VSS rail in Metal1 on its lower edge, over a substrate tie strip with three contacts;
- the wordline in poly across the whole cell, with one poly contact and a via stack to a Metal3
  wordline above it;
- the NMOS row, with both access devices (0.33/0.13 um) and both pull-downs (0.5/0.13 um), whose
  sources share one contact to a Metal1 strap down to the VSS rail;
- the cross-coupling band, where two Metal1 bars join each storage node to the other side's gate
  poly at two heights, so that they never cross;
- the PMOS row in the N-well, with both pull-ups (0.8/0.26 um) sharing their VDD contact;
- the VDD rail in Metal1 on its upper edge, over an N-well tie strip with three contacts.

Each gate poly runs straight from the pull-down to the pull-up of the same inverter.

| Port | Layer | Run |
|---|---|---|
| BL, BLB | Metal2 | vertical, over the outer access contacts |
| WL | Metal3 (and poly) | horizontal |
| VDD | Metal1 rail, Metal2 line | horizontal rail on the upper edge, vertical line to the rail |
| VSS | Metal1 rail, Metal2 line | horizontal rail on the lower edge, vertical line to the rail |

The storage nodes carry the labels q and qb on Metal1, so that benches can probe them in the
extracted netlist. In the flat extraction of the array a cell's node is named after its instance
(`xr0c0_q`), and a bench reaches it through the array as `v(xdut.xarray.xr0c0_q)`.

The replica cell is the bitcell with a different cross-coupling band. One poly runs through both
q-side gates, so the pull-down and the pull-up on q are both strapped to VDD through the Metal2
VDD line, which moves to the left of the centre for that. Its schematic says the same. qb holds 1,
so the q-side pull-up is off in both forms. The replica's wordline poly and Metal3 stop 0.2 um short
of both sides, so that they never join a data row.

## Array

Odd columns are mirrored in x and odd rows in y. Mirrored rows share the rails and tie strips,
and mirrored columns share the wordline poly and Metal3. The bitlines of two columns face each
other with 0.30 um between their Metal2 lines. The Metal2 supply lines of every cell join all
VSS rails and all VDD rails into a mesh.

The replica column is placed to the right of column 15 and holds 20 cells: the 16 load cells
beside rows 0 to 15, and the 4 pull-down cells above them. Like column 15 it is mirrored in x, so
RBLB faces BL15 and RBL runs along the outer edge. A VSS line in Metal2 runs beside RBL over the
16 data rows, 0.30 um from it, and lands on the via pads of the VSS rails. Two Metal3 straps run
outside the column. The lower one takes the load cells' wordlines to VSS through a via stack on
every second VSS rail, and the upper one joins the pull-down cells' wordlines as RWL. The array's
bounding box is 62.0 um by 72.4 um (4488.5 um2).

Every cell has its own substrate and N-well ties, so no N+ point lies more than about 1.2 um from
a substrate tie (rule LU.b allows 20 um).

### Replica placement

The replica column was first placed unmirrored, which put RBL 0.30 um from BL15 over the whole
height of the data rows. The extraction gave 9.5 fF between them, 61% of BL15's own 15.6 fF. RBL
falls from VDD to 0 V in about 0.1 ns in every read (the replica cell holds q at 0, so RBL falls and
RBLB stays at VDD), while the data bitlines float with their precharge off. In the macro's energy
testbench at tt this coupled about 0.24 V into BL15, and a read of a 1 in bit 15 gave 0 on Q15
while every other bit was right.

Mirroring the column puts the quiet RBLB beside BL15, and the extraction now shows no coupling
from RBL to any data bitline. Without the VSS line at the outer edge RBL would lose that 9.5 fF,
and its fall in the rbl_discharge testbench at tt would shorten from 79.7 ps to 71 ps, which moves
SAE earlier. With the line RBL keeps 17.3 fF, all of it to fixed nets, and falls in 84.3 ps.

## Results

Both configurations were run with `signoff run`, on the extracted layout at tt, ss_cold and
ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cell read current, holding 0, bitlines through 1 kohm | 80.2 uA | 44.1 uA | 116.2 uA |
| RBL fall to half supply after RWL, four pull-down cells | 84.3 ps | 130.3 ps | 64.2 ps |

The kit's KLayout DRC deck reports no error on the cell or the array, and the extracted netlists
match the schematics. The extraction gives the following capacitances, which replace the 10 fF
wire loads that the schematic array used to carry.

| Net | Capacitance |
|---|---|
| q, qb of one cell | 1.06 to 1.08 fF |
| inner bitline (BL7) | 15.6 fF |
| edge bitline (BL0) | 8.0 fF |
| last column (BL15, BLB15) | 15.6 fF, 15.1 fF |
| wordline (WL0, WL7) | 19.7 to 21.9 fF |
| RBL | 17.3 fF |
| RBLB | 16.8 fF |

About 9.5 fF of an inner bitline's capacitance is coupling to the facing bitline of the next
column (BLB0 to BLB1, BL1 to BL2 and so on), which the bitcell's own extraction does not see. RBLB
has the same coupling to BL15.

## Failures met while drawing

- The kit's generator procedures reset the box to the origin before drawing, so a device cannot be
  painted in place. Each device is drawn at the origin of a cell of its own, placed, and flattened
  into the bitcell. As subcells, the two pull-downs (and the two pull-ups) overlapped at their
  shared source contact, which Magic refuses between cells.
- Magic's via1 and via2 types include the metal enclosure. Drawn at the 0.19 um cut size they held
  no cut, which left BL, BLB and WL open in LVS. They are drawn 0.2 um square.
- The pull-up gate ended 0.31 um from the N-well tie, under the 0.33 um that pSD.i with pSD.d1
  asks. The tie moved up and the pitch grew from 3.56 um to 3.6 um.
- The N-well tie strip ran to the cell's sides, where the well of a lone cell did not enclose it
  by 0.24 um (NW.e). The strip now ends 0.25 um inside each side.
- The first wordline contact sat 0.16 um from the access gate's poly (Gat.b, 0.18 um). It moved
  0.05 um inwards.
- The replica needed its q-side pull-down gate on VDD while the pull-up gate stayed on qb, which
  takes a third contact in the crowded cross-coupling band. Strapping both gates to VDD keeps the
  cell's function, since qb is 1, and the replica's schematic was changed to match.
