model block run: standby current of the cells, the sleep block and the sense columns, asleep
.options method=gear reltol=1e-4

* The model's I_SLEEP_UA is summed from these parts, so it is an estimate from blocks. The
* leakage row holds the standby current of the macro itself.

* SUPPLIES
* Each part has a VDD source of its own. VDDP is held at 0 V, as the header leaves it asleep, and
* the bitlines float low, so they are held at 0 V too.
vdd vdd 0 {vdd}
vcell0 vdd_cell0 0 {vdd}
vcell1 vdd_cell1 0 {vdd}
vblock vdd_block 0 {vdd}
vcolumn0 vdd_column0 0 {vdd}
vcolumn1 vdd_column1 0 {vdd}
vvddp vddp 0 0

* CELLS
* one cell with each stored value, wordline at 0
xcell0 0 0 0 vdd_cell0 0 bitcell
xcell1 0 0 0 vdd_cell1 0 bitcell
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0

* SLEEP BLOCK
* CE low and the clock stopped low at the pins. The signals from ctrl come from VDDP, so they are
* low. The state starts asleep.
vce s_ce 0 0
vclk s_clk 0 0
xbce ce s_ce vdd 0 sg13g2_buf_2
xbclk clk s_clk vdd 0 sg13g2_buf_4
xsleep clk ce 0 0 0 ce_r iso iso_n eq_n rpre_n vddp vdd_block 0 sleep
xcce_r ce_r 0 cparasitic c=5f
xciso iso 0 cparasitic c=10f
xciso_n iso_n 0 cparasitic c=10f
xceq_n eq_n 0 cparasitic c=10f
xcrpre_n rpre_n 0 cparasitic c=10f
.ic v(xsleep.slp)={vdd} v(xsleep.slp_n)=0 v(iso)={vdd} v(iso_n)=0 v(ce_r)=0

* SENSE COLUMNS
* one column holding each value of Q. The timer holds SAEQ low and SAEQ_N high from VDD, and SAE
* and SISO come from VDDP.
vsaeq saeq 0 0
vsaeq_n saeq_n 0 {vdd}
xsa0 0 0 0 0 saeq saeq_n q0 vddp vdd_column0 0 senseamp
xsa1 0 0 0 0 saeq saeq_n q1 vddp vdd_column1 0 senseamp
xload0 q0_load q0 vdd 0 sg13g2_inv_1
xload1 q1_load q1 vdd 0 sg13g2_inv_1
xcq0 q0 0 cparasitic c=10f
xcq1 q1 0 cparasitic c=10f
.ic v(xsa0.hold_n)={vdd} v(xsa0.hold)=0 v(xsa1.hold_n)=0 v(xsa1.hold)={vdd}

.control
set num_threads=1
save vdd iso q0 q1 xcell0.q xcell1.q i(vcell0) i(vcell1) i(vblock) i(vcolumn0) i(vcolumn1)
tran 1n 2u 0 20n

* CURRENTS
* averaged over the last 0.5 us, once the stack nodes of the sense columns have settled
let supply = v(vdd)[0]
meas tran i_cell0 avg i(vcell0) from=1.5u to=2u
meas tran i_cell1 avg i(vcell1) from=1.5u to=2u
meas tran i_block avg i(vblock) from=1.5u to=2u
meas tran i_column0 avg i(vcolumn0) from=1.5u to=2u
meas tran i_column1 avg i(vcolumn1) from=1.5u to=2u

* STATES HELD
meas tran iso_end find v(iso) at=2u
meas tran q0_end find v(q0) at=2u
meas tran q1_end find v(q1) at=2u
meas tran cell0_end find v(xcell0.q) at=2u
meas tran cell1_end find v(xcell1.q) at=2u
let held = (iso_end gt 0.9 * supply) + (q0_end lt supply / 2) + (q1_end gt supply / 2)
let held = held + (cell0_end lt supply / 2) + (cell1_end gt supply / 2)
if held < 5
  echo "Error: a part left its standby state ($&held of 5 held)"
  quit 1
end

let sleep_cell0_na = -i_cell0 * 1e9
let sleep_cell1_na = -i_cell1 * 1e9
let sleep_block_na = -i_block * 1e9
let sleep_column0_na = -i_column0 * 1e9
let sleep_column1_na = -i_column1 * 1e9
echo "sleep_cell0_na = $&sleep_cell0_na"
echo "sleep_cell1_na = $&sleep_cell1_na"
echo "sleep_block_na = $&sleep_block_na"
echo "sleep_column0_na = $&sleep_column0_na"
echo "sleep_column1_na = $&sleep_column1_na"
.endc
.end
