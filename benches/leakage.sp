kunqcell leakage: checkerboard written, then CE low and CLK stopped low
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/precharge.spice
.include ../cells/writedrv.spice
.include ../cells/senseamp.spice
.include ../cells/timer.spice
.include ../cells/rowdec.spice
.include ../cells/ctrl.spice
.include ../cells/sleep.spice
.include ../cells/array.spice
.include ../cells/kunqcell.spice
.include stim/leakage.spice
.include harness.spice
.include powerup.spice

.control
set num_threads=1
save v(clk) v(vdd) i(vmacro) v(xdut.xarray.xr0c0_q) v(xdut.xarray.xr0c0_qb) v(xdut.xarray.xr1c0_q) v(xdut.xarray.xr1c0_qb)
tran 0.5n 522n

* STANDBY CURRENT
* CLK stops low at 380 ns, after the last write; the average starts 50 ns later.
meas tran standby_avg avg i(vmacro) from=430n to=520n
let standby = -standby_avg * 1e6
echo "standby_ua = $&standby"

* TWO CELLS OF THE CHECKERBOARD
* Word 0 bit 0 holds 0 and word 1 bit 0 holds 1.
meas tran cell0_q find v(xdut.xarray.xr0c0_q) at=520n
meas tran cell0_qb find v(xdut.xarray.xr0c0_qb) at=520n
meas tran cell1_q find v(xdut.xarray.xr1c0_q) at=520n
meas tran cell1_qb find v(xdut.xarray.xr1c0_qb) at=520n
echo "cell_w0b0_q_v = $&cell0_q"
echo "cell_w0b0_qb_v = $&cell0_qb"
echo "cell_w1b0_q_v = $&cell1_q"
echo "cell_w1b0_qb_v = $&cell1_qb"
.endc
.end
