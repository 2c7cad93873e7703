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

## Column slice

Below each column hangs a slice of three blocks, each drawn by its own script in the style of
the bitcell: `layout/precharge.tcl`, `layout/writedrv.tcl` and `layout/senseamp.tcl`. They use
the cell's 3.6 um pitch and the same x frame, so BL and BLB arrive on Metal2 at the array's x
positions and join it by abutment. Odd columns are mirrored in x like the array, which makes two
neighbouring slices share their N-wells. `layout/column.tcl` stacks a mirrored pair
(`make layout-column`, `doc/layout-column.png`). From the array's edge down a slice holds:

| Part | Height | Contents |
|---|---|---|
| precharge | 4.9 um | both precharge PMOS and the equaliser |
| write driver, upper part | 19.67 um | precharge-gate logic, full-write and weak-leg NMOS on BL and BLB, their two enables |
| sense amplifier | 23.71 um | isolation, latch, detectors, capture stacks, hold latch, Q driver |
| write driver, lower part | 9.49 um | weak-leg mirror and reference, D inverter |

The sense amplifier sits in an opening of the write driver, whose script reads the opening's
height from the sense amplifier's abutment box (`make layout-writedrv` draws the sense amplifier
first). The write driver's two parts are joined across the opening by three Metal4 lines (D_N,
sink and D at x = -1.0, 0 and 1.0 um), where the sense amplifier has no Metal4 of its own. The
precharge gates sit in the upper part next to the precharge, because PCB_BL and PCB_BLB switch
in every access and once crossed the opening at about 13 fF each
(doc/notes/precharge-gate-wire.md).

### Bitline band

The bitlines end on the sense amplifier's isolation devices, 25.8 um below the array's edge, and
no bitline runs below them. Every device on BL or BLB lies within those 25.8 um: the precharge
and equaliser, then the write driver's full-write and weak-leg rows, then the isolation row. The
write driver's precharge-gate logic (12.2 um), its two enables and the Metal3 lines of WWEN and
WDEN also sit in the band, so the bitlines cross about 17 um that holds no device of theirs.
Moving the enables into the lower part would take write_foot and steer across the opening, and
write_foot swings in every write. The extracted wire that the slice adds to each bitline is
1.2 fF in the precharge, 3.0 fF in the write driver (1.5 fF before the precharge gates moved up)
and 0.4 fF in the sense amplifier.

A trial stack of the array with sixteen slices and the replica column's precharge, placed by a
script that is not committed, had no error in Magic's DRC nor in the kit's three KLayout
decks as signoff runs them. It was run before the precharge gates moved into the upper part and
has not been run since. The replica column's supply lines swap sides and sit 0.1 um nearer
its centre, so its precharge is placed unmirrored, with BL and BLB facing RBLB and RBL.

### Precharge

The two precharge PMOS (1.5/0.26 um) share their VDD contact in one row, with BL and BLB
strapped in Metal1 to the Metal2 lines. The equaliser (0.8/0.26 um) sits in a second row below.
A VDD rail with its N-well tie runs across the top, 0.5 um below the array's VSS rail, and a
Metal2 link takes it up to the array's VDD line. The well stays 0.26 um clear of the array's
substrate tie. The block has no NMOS and no VSS.

| Port | Layer | Run |
|---|---|---|
| BL, BLB | Metal2 | vertical, through the block |
| PCB_BL, PCB_BLB | Metal2 | vertical, from the gates to the bottom edge |
| EQ_N | Metal3 | horizontal, across the block |
| VDD | Metal1 | rail at the top, and a Metal2 link to the array's VDD line |

### Sense amplifier

The isolation stacks (BL to sn, BLB to snb) are mirrored about the column centre in the top row.
Their SISO gates join in a poly bridge above the row and their SAE gates in one below it. The
latch PMOS share their VDDP contact and the latch NMOS their tail, each pair mirrored about the
centre, with each gate poly running straight from the PMOS to the NMOS of its side. The
cross-coupling takes two slots between the rows, as in the bitcell. Poly dummies stand beside
both latch rows off the diffusion, so that the outer gate edges see the same poly as the inner
ones and nothing extracts as a device. Each dummy runs from the PMOS row to the NMOS row and is
tied to VSS at the foot. Left floating, as first drawn, they gave the extracted netlist four
nets with nothing but capacitors, whose voltage no operating point fixes. The foot is drawn as two 1 um fingers on either side of
the tail contact, and the schematic lists them so (xnfoot_a, xnfoot_b). Below follow the
detectors, the capture stacks with the rst_n inverter, and the hold latch with the Q driver,
each as a PMOS and an NMOS row with gate contacts between them.

Every PMOS sits in an N-well on VDD. VDDP reaches the latch, detector and rst_n PMOS sources on
one Metal2 line at the centre. The N-well ties sit beside the latch PMOS and under two VDD rails,
and two VSS rails carry the substrate ties, all within 4 um of any diffusion. The VDD and VSS
rails are separate pieces, each labelled, which the level above joins (`joined` in
`signoff/senseamp.toml`).

| Port | Layer | Run |
|---|---|---|
| BL, BLB | Metal2 | from the top edge to the isolation row |
| SISO, SAE | Metal3 | horizontal, at the top |
| SAEQ, SAEQ_N | Metal3 | horizontal, two lines each, joined on Metal4 at the sides |
| Q | Metal2 | from the Q driver to the bottom edge |
| VDDP | Metal2 | vertical, at the centre |
| VDD, VSS | Metal1 | rails across the block (VDD also on the tie pads beside the latch) |

The nodes sn, snb, hold and hold_n carry labels on Metal1, so that benches can probe them in the
extracted netlist (`x1.sn`, `x1.hold_n`).

### Write driver

The upper part begins with the precharge-gate logic of each bitline, one group of four PMOS and
four NMOS on VDD, with PRE, WEN and ISO_N from Metal3 lines above the PMOS. The group of BL is the
group of BLB turned by 180 degrees, so the two share their VSS rail. Their PRE, WEN and ISO_N
lines are joined on Metal4 at x = 1.55, 0 and -1.55 um, and D and D_N come up to them on their
Metal4 lines. PCB_BL and PCB_BLB go up to the precharge on Metal4 at x = -0.5 and 0.5 um. The
N-well of the BLB group runs 0.15 um past the top edge into the precharge's well.

Below them the full-write pair (1 um) and the weak-leg pair (0.5 um) are two rows on the
same two gate polys, D_N on the BL side and D on the BLB side, sharing write_foot and steer in
the middle. D and D_N are contacted between the rows and taken up to their Metal4 lines. The
enables (xen, xweak_en) follow in a third row, with write_foot brought over on Metal2.

In the lower part the weak-leg diode and sink are drawn from one unit, 1 um wide and 1 um
long, in three rows of two fingers: diode, sink, diode. The gate polys run through all three
rows, and VBN is taken from the diode drains to the gates between the rows. The schematic lists the six units (xdiode_a to xdiode_d, xsink_a and
xsink_b). The reference PMOS (0.8/0.52 um) is drawn by the same generator as the cell's pull-up,
with the same gate direction and contact spacing, in an N-well on VDDP with the D inverter's
PMOS. The kit inverter of D is drawn as its two devices at the kit's sizes (xdn_n, xdn_p).
Substrate ties run under the three VSS rails and N-well ties under the two VDD rails and the
VDDP rail. The farthest diffusion, the full-write row, is 6.6 um from its tie.

| Port | Layer | Run |
|---|---|---|
| BL, BLB | Metal2 | through the upper part |
| PCB_BL, PCB_BLB | Metal2 at the top edge, Metal4 down to the logic in the upper part | |
| D | Metal2 | from the bottom edge to the inverter |
| WDEN, WWEN | Metal3 | horizontal, in the upper part |
| PRE, WEN, ISO_N | Metal3 | horizontal, two lines each in the upper part, joined on Metal4 |
| WWEN_N | Metal3 | horizontal, at the reference |
| VDDP | Metal1 | rail at the bottom edge, over the VDDP well tie |
| VDD, VSS | Metal1 | rails, separate pieces joined by the level above |

### Results

Each block's configuration was run whole with `signoff run`, on the extracted block at tt,
ss_cold and ff_hot. The kit's KLayout DRC and the LVS pass on all three, and the planted faults
of the precharge (the equaliser's strap to BLB left out) and the sense amplifier (a
cross-coupling contact on the wrong gate) are both caught by lvs.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| precharge: BL from 0 V to within 10% of VDD, from the gates | 2 ns | 0.211 ns | 0.265 ns | 0.169 ns |
| write driver: BL from VDD to 10% of VDD, from WDEN | 1 ns | 0.178 ns | 0.275 ns | 0.136 ns |
| sense amplifier: offset, mean and 3 sigma of 30 seeds | -73 to 73 mV | | -34.9 to 43.2 mV | |

Both bitline benches load the bitline with 16 off access devices and the 15.6 fF of an inner
bitline of the extracted array. The precharge also brings the equaliser's other bitline back
(BLB dips by 103 to 168 mV when the equaliser opens) and reaches 50 mV below VDD in 0.317 ns at
ss_cold. The write driver's bench checks that the precharge gate of the written bitline rises
and that of the kept bitline stays low.

The offset limit is half the lowest split at SAE that the column_read bench of the macro prints,
146 mV over 30 seeds at all five corners (the read_mismatch row). The 30 seeds at ss_cold give a
mean of 4.1 mV and a sigma of 13.0 mV, close to the 12 mV that the schematic's comment expects
from the kit's mismatch coefficients. Without mismatch the extracted block has 4.6 mV of offset
at ss_cold, against -0.5 mV for the schematic (doc/notes/sense-offset-layout.md).

| Block | Extracted devices | Schematic devices | Area (signoff) |
|---|---|---|---|
| precharge | 3 | 3 | 17.64 um2 |
| senseamp | 28 | 28 (the foot in two fingers) | 94.82 um2 |
| writedrv | 32 | 32 (diode and sink in six units, the inverter as two devices) | 212.06 um2 |

The write driver's area includes the opening that holds the sense amplifier. The three whole
runs took 0.40, 2.44 and 0.41 CPU minutes (precharge, sense amplifier, write driver), 3.3 minutes
in all, most of it in the 30 offset seeds.

## Row decoder

The row decoder is drawn by `layout/rowdec.tcl` from three row cells in the style of the bitcell:
kit devices placed and flattened, with poly, contacts and metal painted by the script. A row is
3.6 um high, the VSS rail lies on its lower edge and the VDDP rail on its upper edge, and odd rows
are mirrored in y so that neighbours share their rails. The NMOS (1.16 um) sit in the lower half
and the PMOS (1.22 um) in the upper half, with the gate contacts between them. The substrate and
well ties sit at the left end of every row, so no active lies more than 6.3 um from its tie
(LU.b allows 20 um).

| Row cell | Contents | Width |
|---|---|---|
| `wldriver` | NAND3 (a = plo, b = phi, k = KILL_N at the foot), three-finger inverter, 0.3 um clamp on ISO | 7.3 um |
| `wlpredec` | NAND3 (a = WLEN, b and k the address lines), four-finger inverter | 7.3 um |
| `wladdrinv` | two-finger inverter | 4.0 um |

From the bottom, four address inverter rows, eight predecoder rows (plo0 to plo3, phi0 to phi3)
and the sixteen driver rows are stacked. Driver row r lies at the height of the array's row r,
and its wordline leaves on Metal3 at the right edge at the height of the array's WLr (0.33 to
0.57 um above the row's lower edge, mirrored in odd rows). The decoder's right edge therefore
abuts the array's left edge, and the wordlines join without a strap. The rails stop 0.3 um and
the N-well 1.3 um short of that edge, so VDDP never touches the array's VDD rails or well. A
trial placement of the decoder against the array showed no Magic DRC error at the seam.

Inputs enter every row on Metal2 bars at fixed heights and run left to a bus of vertical Metal3
lines at a 0.9 um pitch, one for each net, and each row is tapped onto its lines outside the
cell, so every driver is the same cell. The rails run left under the bus to a vertical Metal2
strap for each supply. The block is 27.1 um by 101.1 um (2740 um2), and it is shown in
`doc/layout-rowdriver.png`.

| Port | Layer | Place |
|---|---|---|
| A0 to A3, WLEN, KILL_N, ISO | Metal3 | bus lines, labelled at their lowest tap |
| WL0 to WL15 | Metal3 | right edge, at the array's wordline heights |
| VDDP, VSS | Metal2 | straps at the left edge |

Every device of the decoder is on VDDP or VSS, so the schematic's supply port is now called VDDP.
The inverters' fingers extract as separate devices, so the extracted decoder holds 336 devices
against 216 in the schematic (doc/notes/wordline-driver-pitch.md).

## Timer

The timer is drawn by `layout/timer.tcl`, which sources the decoder's script for its row cells
and stacks twelve rows with their own bus on the left. The RWL predecoder and driver rows are the
decoder's `wlpredec` and `wldriver` cells, so RWL leaves from the same driver as a wordline, on
Metal3 at the right edge of row 1. The macro places the timer mirrored in x, so that this edge
meets the RWL strap beside the replica column.

| Row | Cell | Function | Supply |
|---|---|---|---|
| 0 | `wlpredec` | RWLEN to rpre, address inputs tied to VDDP | VDDP |
| 1 | `wldriver` | rpre to RWL, KILL_N input tied to VDDP | VDDP |
| 2 | `timer_det` | RBL detector, 6.1 um PMOS over 1.16 um NMOS | VDDP |
| 3 | `timer_kill` | det to KILL_N | VDDP |
| 4 | `timer_saen` | det to sae_n | VDDP |
| 5 | `timer_sae` | SAE driver, 19.5 um PMOS in 16 fingers | VDDP |
| 6 | `timer_nand` | det and ISO_N to SAEQ_N | VDD |
| 7 | `timer_nor` | sae_n and ISO to SAEQ | VDD |
| 8 | `timer_preload` | the gates of two more NAND3 inputs on rpre | VDDP |
| 9 | `timer_rwlload` | two four-finger NMOS on RWL, diffusions on VSS and on VDDP | VSS, VDDP |
| 10 | `timer_rwlwire` | wire load on RWL, fingers 1.6 um long | VSS |
| 11 | `timer_prewire` | wire load on rpre, fingers 5.6 um long | VSS |

Rows 6 and 7 share the VDD rail between them and their N-well is 3.6 um from the nearest VDDP
well. The dummy gate loads were merged: the 24 access-gate dummies of 0.33 um became two devices
of 3.96 um, and the two predecode dummy pairs one pair of 2.44 um and 2.32 um. Their diffusions
are shorted to a rail, so LVS drops them, but they are in the schematic and in the extracted
netlist. The block is 26.6 um by 44.1 um (1,171 um2), and it extracts 93 devices against 37 in its
schematic (61 before the merge).

Rows 10 and 11 hold no devices. Each has eight fingers across the row, alternating on Metal2 and
Metal3 between its net and VSS, so that every net finger has VSS beside it and above or below
it. Both rails of these rows are VSS, joined by the spine at the right end. The finger length
was set from two extractions (about 3.5 fF per um of finger), so that rpre carries 29.7 fF, as
much as the heaviest data predecode line (phi3, 29.8 fF), and RWL 17.1 fF, which with the
replica column's 5.5 fF matches a data wordline (doc/notes/replica-tracking.md).

| Port | Layer | Place |
|---|---|---|
| RWLEN, RBL, ISO, ISO_N, KILL_N, SAE, SAEQ, SAEQ_N | Metal3 | bus lines |
| RWL | Metal3 | right edge of row 1, and its bus line |
| VDDP, VDD, VSS | Metal2 | straps at the left edge |

The internal nodes det, sae_n and rpre carry labels on their bus lines for probing.

## Decoder and timer results

Both configurations were run whole with `signoff run` on the extracted blocks. The kit's KLayout
deck reports no error and the extracted netlists match the schematics.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| WL15 after WLEN, 16 cells' access gates and 22 fF of wire | 320 ps | 516 ps | 236 ps | at most 600 ps |
| SAE after RWL, four replica cells on RBL | 260 ps | 444 ps | 178 ps | 100 to 800 ps |
| SAEQ after SAE | 121 ps | 189 ps | 82 ps | |
| KILL_N after SAE | -24 ps | -36 ps | -17 ps | |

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
- A script that is run a second time loads the .mag views that its first run saved and paints
  over them, so a shape removed from the script stays in the layout. The column scripts delete
  their own views before drawing.
- The sense amplifier first named its generated device cells by the eighth character of the
  model name, which is the same for sg13_lv_nmos and sg13_lv_pmos. The 1/0.13 um foot then took
  the PMOS cell of the same size and came out as a PMOS with an N-well under it (NW.d). The
  device cells are now named by the ninth character.
- The precharge's VDD link meets the array's VDD line at the line's x. Placed mirrored under the
  replica column, whose supply lines swap sides, the link landed on the replica's VSS line. The
  replica's precharge is placed unmirrored, and the link is 0.3 um wide so that it takes the VDD
  line of a data column and of the replica column.
- In the first stack, the write driver's PCB landings (0.34 um wide) came 0.04 um below the
  precharge's EQ_N via pad, and the sense amplifier's N-well ended 0.1 um above the write
  driver's (NW.b asks 0.62 um between wells of one net). The landings now keep the precharge's
  line width with the via 0.45 um down, and the write driver's well runs to the edge of the
  opening, where it meets the sense amplifier's.
- The first write driver left the clamp's gate open: its poly stopped at the reference's end cap
  instead of running up to the clamp. LVS found a gate on no net.
- The sense amplifier's SAE came down on one side only and gave 16.9 mV of offset without
  mismatch (doc/notes/sense-offset-layout.md).
- In the decoder and the timer, Magic loaded each row cell's old .mag from the previous run and
  drew the new geometry over it. Every cell the scripts draw now starts from a deleted file.
- With the substrate tie strip under the VSS rail, every NMOS gate was 0.25 um from the tie,
  under the 0.33 um of pSD.j with pSD.c1. The ties moved to the left end of each row.
- At the 0.51 um contacted pitch a contact column cannot cross the gap between the NMOS and PMOS
  next to a gate contact. The NAND3 output goes round the left end of the row in Metal1, and the
  inverter's gate contact sits beside its first column, where no column crosses.
- Vias drawn with a Metal2 landing only as wide as the via failed M2.c1, and bus lines with a
  single tap failed the Metal3 minimum area. Landings reach 0.05 um past each via and every line
  is at least 0.7 um long.
- The timer's tied-on NAND3 inputs floated: the VDDP bus line ended above the bar that joins
  it to the strap. LVS found the net.
- For a dummy whose source and drain are one net, Magic gives the area of the whole net's
  diffusion as its junction. The schematic takes those dummies' junctions from the drawn fingers.
