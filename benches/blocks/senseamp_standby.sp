sense amplifier column current on VDD while asleep, ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include sg13g2_stdcell.spice
.include ../../cells/senseamp.spice
.param vdd=1.32
.param split=0.12
.temp 85
.options method=gear reltol=1e-4

* SUPPLIES
* The column has a VDD source of its own, so the gates and the load of the testbench are not
* counted. Each held value sleeps 2 us with VDDP at 0 V and then 2 us with VDDP at half the
* supply. The stack nodes settle within about 1 us.
vdd vdd 0 {vdd}
vcolumn vdd_column 0 {vdd}
vddp vddp 0 pwl(0 {vdd} 10n {vdd} 1010n 0 3000n 0 3100n {vdd/2} 5000n {vdd/2} 5100n {vdd}
+ 5300n {vdd} 6300n 0 8300n 0 8400n {vdd/2} 10300n {vdd/2})

* BITLINES
* Q is read as 1 at 1 ns and as 0 at 5200 ns. The bitlines stay at VDD, as after precharge.
vbl bl_source 0 pwl(0 {vdd} 5200n {vdd} 5200.5n {vdd-split} 5201.5n {vdd-split} 5201.7n {vdd})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-split} 2.5n {vdd-split} 2.7n {vdd})
rbl bl_source bl 2k
rblb blb_source blb 2k
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* ENABLES
vsae sae_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0 5200.5n 0 5200.6n {vdd} 5202n {vdd} 5202.1n 0)
vsiso siso_in 0 0
vawake awake_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 5190n 0 5190.1n {vdd} 5205n {vdd} 5205.1n 0)
xbsae sae sae_in vddp 0 sg13g2_buf_16
xbsiso siso siso_in vddp 0 sg13g2_buf_4
xbawake awake awake_in vdd 0 sg13g2_buf_1
xnsaeq saeq_x sae_in awake vdd 0 sg13g2_nand2_2
xasaeq saeq_y sae_in awake vdd 0 sg13g2_and2_2
xbsaeq saeq saeq_x vdd 0 sg13g2_inv_8
xbsaeqn saeq_n saeq_y vdd 0 sg13g2_inv_8
xcsae sae 0 cparasitic c=120f
xcsiso siso 0 cparasitic c=50f
xcsaeq saeq 0 cparasitic c=40f
xcsaeqn saeq_n 0 cparasitic c=70f

xdut bl blb sae siso saeq saeq_n q vddp vdd_column 0 senseamp

* OUTPUT LOAD
xload qo q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

.control
set num_threads=1
save vdd vddp q i(vcolumn)
tran 1n 10300n 0 10n
let half = v(vdd)[0]/2

* CURRENT ASLEEP
* averaged over the last 0.5 us of each state
meas tran i_q1_low avg i(vcolumn) from=2500n to=3000n
meas tran i_q1_mid avg i(vcolumn) from=4500n to=5000n
meas tran i_q0_low avg i(vcolumn) from=7800n to=8300n
meas tran i_q0_mid avg i(vcolumn) from=9800n to=10300n
meas tran q1 find v(q) at=5000n
meas tran q0 find v(q) at=10300n
let sleep_q1_vddp_0v_na = -i_q1_low*1e9
let sleep_q1_vddp_mid_na = -i_q1_mid*1e9
let sleep_q0_vddp_0v_na = -i_q0_low*1e9
let sleep_q0_vddp_mid_na = -i_q0_mid*1e9
let held_correct = (q1 gt half) + (q0 lt half)
echo "sleep_q1_vddp_0v_na = $&sleep_q1_vddp_0v_na"
echo "sleep_q1_vddp_mid_na = $&sleep_q1_vddp_mid_na"
echo "sleep_q0_vddp_0v_na = $&sleep_q0_vddp_0v_na"
echo "sleep_q0_vddp_mid_na = $&sleep_q0_vddp_mid_na"
echo "held_correct = $&held_correct"
.endc
.end
