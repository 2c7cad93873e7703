full write through the column at sf_cold
.lib cornerMOSlv.lib mos_sf
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/bitcell.spice
.include ../../cells/precharge.spice
.include ../../cells/writedrv.spice
.param vdd=1.08
.temp -40
.options method=gear reltol=1e-4

vdd VDD 0 {vdd}

* STIMULUS
* wordline and precharge release at 1 ns, write enable at 2 ns
vpre  pre_in  0 pwl(0 {vdd} 1n {vdd} 1.1n 0 7n 0 7.1n {vdd})
vwl   wl_in   0 pwl(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0)
vwen  wen_in  0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
vdata d_in    0 0
xinv_pre  pre_in_n pre_in VDD 0 sg13g2_inv_1
xbuf_eq   EQ_N pre_in_n VDD 0 sg13g2_buf_2
xbuf_wen  WEN  wen_in   VDD 0 sg13g2_buf_2
xbuf_data D    d_in     VDD 0 sg13g2_buf_2
xwire_eq  EQ_N 0 cparasitic c=10f
xwl_pre   WL_N wl_in    VDD 0 sg13g2_inv_2
xwl_drv   WL   WL_N     VDD 0 sg13g2_inv_4
xwire_wl  WL 0 cparasitic c=10f

* COLUMN
* The cell under test starts at q=1 and is written to 0. PRE follows EQ_N, and the column is
* awake (ISO_N high).
xpre BL BLB PCB_BL PCB_BLB EQ_N VDD precharge
xpre_eq PRE EQ_N VDD 0 sg13g2_inv_1
xdrv BL BLB D PRE WEN WEN 0 VDD VDD PCB_BL PCB_BLB VDD VDD 0 writedrv
xdut   BL BLB WL VDD 0 bitcell
xrow1  BL BLB 0 VDD 0 bitcell
xrow2  BL BLB 0 VDD 0 bitcell
xrow3  BL BLB 0 VDD 0 bitcell
xrow4  BL BLB 0 VDD 0 bitcell
xrow5  BL BLB 0 VDD 0 bitcell
xrow6  BL BLB 0 VDD 0 bitcell
xrow7  BL BLB 0 VDD 0 bitcell
xrow8  BL BLB 0 VDD 0 bitcell
xrow9  BL BLB 0 VDD 0 bitcell
xrow10 BL BLB 0 VDD 0 bitcell
xrow11 BL BLB 0 VDD 0 bitcell
xrow12 BL BLB 0 VDD 0 bitcell
xrow13 BL BLB 0 VDD 0 bitcell
xrow14 BL BLB 0 VDD 0 bitcell
xrow15 BL BLB 0 VDD 0 bitcell
xwire_bl  BL  0 cparasitic c=10f
xwire_blb BLB 0 cparasitic c=10f
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
save v(VDD) v(WEN) v(xdut.q) v(xdut.qb) v(BL)
tran 10p 8n
let settled = 0.9 * v(VDD)[0]
let half = v(VDD)[0]/2
meas tran t_wen when v(WEN)=$&half rise=1
meas tran t_flip when v(xdut.qb)=$&settled rise=1
meas tran q_end find v(xdut.q) at=6.9n
let write_ns = (t_flip - t_wen) * 1e9
let q_end_mv = q_end * 1000
echo "write_ns = $&write_ns"
echo "q_end_mv = $&q_end_mv"
.endc
.end
