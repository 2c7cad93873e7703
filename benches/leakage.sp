kunqcell leakage: checkerboard written, then CE low and CLK stopped low until settled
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

* With the harness's reltol alone these decks stopped with a time step too small in the supply
* ramp at ff_hot. A voltage tolerance of 10 uV lets them through, in 40% fewer time points than
* reltol 1e-4 with the same standby current to six digits.
.options reltol=5e-4 vntol=1e-5

.control
set num_threads=1
save i(vmacro) v(xdut.vddp) v(xdut.bl0) v(xdut.blb0) v(xdut.xarray.xr0c0_q) v(xdut.xarray.xr1c0_q)

* The writes end at 380 ns, and CLK stays low from there on.
* The max step is 50 ns, so that the settled part costs few points.
tran 0.5n 20u 0 50n
let points = length(time)
echo "points = $&points"

* STANDBY CURRENT
* averaged over the last microsecond
let stop = time[length(time) - 1] - 1e-9
let start = stop - 1u
meas tran standby_avg avg i(vmacro) from=$&start to=$&stop
let standby = -standby_avg * 1e6
echo "standby_ua = $&standby"

* FLOATING NETS AND THEIR SLOPES
* BL0 and BLB0 each face eight stored 0s and eight stored 1s. A slope is the move over the last
* microsecond, in mV/us.
meas tran vddp_end find v(xdut.vddp) at=$&stop
meas tran vddp_start find v(xdut.vddp) at=$&start
meas tran bl0_end find v(xdut.bl0) at=$&stop
meas tran bl0_start find v(xdut.bl0) at=$&start
meas tran blb0_end find v(xdut.blb0) at=$&stop
meas tran blb0_start find v(xdut.blb0) at=$&start
let vddp_slope = abs(vddp_end - vddp_start) * 1e3
let bl0_slope = abs(bl0_end - bl0_start) * 1e3
let blb0_slope = abs(blb0_end - blb0_start) * 1e3
let slope_max = (vddp_slope gt bl0_slope) * vddp_slope + (vddp_slope le bl0_slope) * bl0_slope
let slope_max = (blb0_slope gt slope_max) * blb0_slope + (blb0_slope le slope_max) * slope_max
echo "vddp_v = $&vddp_end"
echo "bl0_v = $&bl0_end"
echo "blb0_v = $&blb0_end"
echo "vddp_slope_mv_us = $&vddp_slope"
echo "bl0_slope_mv_us = $&bl0_slope"
echo "blb0_slope_mv_us = $&blb0_slope"
echo "slope_max_mv_us = $&slope_max"

* TWO CELLS OF THE CHECKERBOARD
* Word 0 bit 0 holds 0 and word 1 bit 0 holds 1.
meas tran cell0_q find v(xdut.xarray.xr0c0_q) at=$&stop
meas tran cell1_q find v(xdut.xarray.xr1c0_q) at=$&stop
echo "cell_w0b0_q_v = $&cell0_q"
echo "cell_w1b0_q_v = $&cell1_q"
.endc
.end
