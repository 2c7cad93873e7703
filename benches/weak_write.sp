weak write screen, four-column slice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.spice
.include ../cells/bitcell_schematic.spice
.include ../cells/precharge.spice
.include ../cells/writedrv.spice
.options method=gear reltol=1e-4

* COLUMN
* One column with its own precharge and write driver and the cell under test on WL. The 15 other
* cells of the column hold a checkerboard with their wordlines at VSS, so the bitlines see only
* their access devices: eight with a 0 behind them and seven with a 1 on BL, and the reverse on
* BLB. Each group is one device of the summed width and junctions, which quarters the deck's
* devices and leaves the bitline load and leakage as they were.
.subckt column BL BLB WL D PRE EQ_N WEN WDEN WWEN WWEN_N VDD VSS lpu_q=0.26u lpu_qb=0.26u
xpre BL BLB PCB_BL PCB_BLB EQ_N VDD precharge
* The macro is awake (ISO_N high).
xdrv BL BLB D PRE WEN WDEN WWEN WWEN_N VDD PCB_BL PCB_BLB VDD VDD VSS writedrv
xdut BL BLB WL VDD VSS bitcell_schematic lpu_q={lpu_q} lpu_qb={lpu_qb}
xrows_bl0  BL  VSS VSS VSS sg13_lv_nmos w=2.64u l=0.13u ng=1 ad=0.896p as=0.896p pd=10.72u ps=10.72u
xrows_bl1  BL  VSS VDD VSS sg13_lv_nmos w=2.31u l=0.13u ng=1 ad=0.784p as=0.784p pd=9.38u ps=9.38u
xrows_blb0 BLB VSS VSS VSS sg13_lv_nmos w=2.31u l=0.13u ng=1 ad=0.784p as=0.784p pd=9.38u ps=9.38u
xrows_blb1 BLB VSS VDD VSS sg13_lv_nmos w=2.64u l=0.13u ng=1 ad=0.896p as=0.896p pd=10.72u ps=10.72u
xwire_bl  BL  VSS cparasitic c=10f
xwire_blb BLB VSS cparasitic c=10f
.ends column

* SUPPLY
vdd VDD 0 {vdd}

* STIMULUS
* write at 1 ns, precharge at 11 ns, weak write of the inverse at 21 ns,
* precharge from 31 ns
vpre    pre_in    0 pwl(0 {vdd} 1n {vdd} 1.1n 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd})
vwl     wl_in     0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
vwen    wen_in    0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
vwden   wden_in   0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
vwwen   wwen_in   0 pwl(0 0 21n 0 21.1n {vdd} 31n {vdd} 31.1n 0)
vwwen_n wwen_n_in 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd})
* data for the columns that store a 1 at q, then its inverse
vdone   d_one_in  0 pwl(0 {vdd} 16n {vdd} 16.1n 0)
vdzero  d_zero_in 0 pwl(0 0 16n 0 16.1n {vdd})

xbuf_pre    PRE    pre_in    VDD 0 sg13g2_buf_2
xbuf_eq     EQ_N   pre_in_n  VDD 0 sg13g2_buf_2
xinv_pre    pre_in_n pre_in  VDD 0 sg13g2_inv_1
xbuf_wen    WEN    wen_in    VDD 0 sg13g2_buf_2
xbuf_wden   WDEN   wden_in   VDD 0 sg13g2_buf_2
xbuf_wwen   WWEN   wwen_in   VDD 0 sg13g2_buf_2
xbuf_wwen_n WWEN_N wwen_n_in VDD 0 sg13g2_buf_2
xbuf_done   D_ONE  d_one_in  VDD 0 sg13g2_buf_2
xbuf_dzero  D_ZERO d_zero_in VDD 0 sg13g2_buf_2

* WORDLINE
xwl_pre WL_N wl_in VDD 0 sg13g2_inv_2
xwl_drv WL   WL_N  VDD 0 sg13g2_inv_4
xwire_wl WL 0 cparasitic c=10f

* SLICE
* healthy 1, healthy 0, weak pull-up on the q side holding 1, weak pull-up on the qb side holding 0
xcol0 BL0 BLB0 WL D_ONE  PRE EQ_N WEN WDEN WWEN WWEN_N VDD 0 column
xcol1 BL1 BLB1 WL D_ZERO PRE EQ_N WEN WDEN WWEN WWEN_N VDD 0 column
xcol2 BL2 BLB2 WL D_ONE  PRE EQ_N WEN WDEN WWEN WWEN_N VDD 0 column lpu_q=1.04u
xcol3 BL3 BLB3 WL D_ZERO PRE EQ_N WEN WDEN WWEN WWEN_N VDD 0 column lpu_qb=1.04u

.control
set num_threads=1
save v(VDD) v(xcol0.xdut.q) v(xcol0.xdut.qb) v(xcol1.xdut.q) v(xcol1.xdut.qb)
+ v(xcol2.xdut.q) v(xcol2.xdut.qb) v(xcol3.xdut.q) v(xcol3.xdut.qb) v(BL0) v(BLB0) v(BL1) v(BLB1)
* The edges are resolved by the time step control; 0.5 ns only caps the quiet stretches.
tran 0.1n 41n 0 0.5n

* STATE BEFORE AND AFTER
meas tran q0_written find v(xcol0.xdut.q) at=20n
meas tran q1_written find v(xcol1.xdut.q) at=20n
meas tran q2_written find v(xcol2.xdut.q) at=20n
meas tran q3_written find v(xcol3.xdut.q) at=20n
meas tran q0_final find v(xcol0.xdut.q) at=40.5n
meas tran q1_final find v(xcol1.xdut.q) at=40.5n
meas tran q2_final find v(xcol2.xdut.q) at=40.5n
meas tran q3_final find v(xcol3.xdut.q) at=40.5n

* WEAK WRITE MARGINS
meas tran high0_min min v(xcol0.xdut.q) from=21n to=31n
meas tran high1_min min v(xcol1.xdut.qb) from=21n to=31n
meas tran high2_end find v(xcol2.xdut.q) at=31n
meas tran high3_end find v(xcol3.xdut.qb) at=31n
meas tran bl_end find v(BL0) at=31n
meas tran blb_end find v(BLB0) at=31n
meas tran bl1_end find v(BL1) at=31n
meas tran blb1_end find v(BLB1) at=31n

let half = 0.5 * v(VDD)[0]
let written = q0_written gt half and q1_written lt half and q2_written gt half and q3_written lt half
let healthy_kept = written and q0_final gt half and q1_final lt half
let defect_flipped = written and q2_final lt half and q3_final gt half
let healthy_min_mv = 1000 * min(high0_min, high1_min)
let defect_max_mv = 1000 * max(high2_end, high3_end)
let bl_end_mv = 1000 * bl_end
let blb_end_mv = 1000 * blb_end
let bl1_end_mv = 1000 * bl1_end
let blb1_end_mv = 1000 * blb1_end
echo "healthy_kept = $&healthy_kept"
echo "defect_flipped = $&defect_flipped"
echo "healthy_min_mv = $&healthy_min_mv"
echo "defect_max_mv = $&defect_max_mv"
echo "bl_end_mv = $&bl_end_mv"
echo "blb_end_mv = $&blb_end_mv"
echo "bl1_end_mv = $&bl1_end_mv"
echo "blb1_end_mv = $&blb1_end_mv"
.endc
.end
