precharge recovery after a full write swing
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../cells/bitcell.spice
.include ../../cells/precharge.spice
.include ../../cells/writedrv.spice
.param vdd=1.08
.temp -40
.options method=gear reltol=1e-4

vdd VDD 0 {vdd}

* STIMULUS
* write a 0 from 1 ns to 6 ns, precharge from 6 ns
vpre  pre_in  0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd})
vwen  wen_in  0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
vdata d_in    0 0
xinv_pre  pre_in_n pre_in VDD 0 sg13g2_inv_1
xbuf_eq   EQ_N pre_in_n VDD 0 sg13g2_buf_2
xbuf_wen  WEN  wen_in   VDD 0 sg13g2_buf_2
xbuf_data D    d_in     VDD 0 sg13g2_buf_2
xwire_eq  EQ_N 0 cparasitic c=10f

* COLUMN
* PRE follows EQ_N, and the column is awake (ISO_N high).
xpre BL BLB PCB_BL PCB_BLB EQ_N VDD precharge
xpre_eq PRE EQ_N VDD 0 sg13g2_inv_1
xdrv BL BLB D PRE WEN WEN 0 VDD VDD PCB_BL PCB_BLB VDD VDD 0 writedrv
xrow0  BL BLB 0 VDD 0 bitcell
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

.control
set num_threads=1
save v(VDD) v(EQ_N) v(BL) v(BLB)
tran 10p 10n
let half = v(VDD)[0]/2
meas tran bl_low find v(BL) at=6n
let target = v(VDD)[0] - 0.05
meas tran t_pre when v(EQ_N)=$&half fall=1 from=6n
meas tran t_bl when v(BL)=$&target rise=1 from=6n
let precharge_ns = (t_bl - t_pre) * 1e9
let bl_low_mv = bl_low * 1000
echo "bl_low_mv = $&bl_low_mv"
echo "precharge_ns = $&precharge_ns"
.endc
.end
