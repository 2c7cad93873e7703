ctrl phases: a read ended by SAE, a write, a weak write and a cycle with CE low
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/ctrl.spice
.param vdd=1.2
.temp 27

vdd vdd 0 {vdd}

* INPUTS
* 20 ns cycles from 0: read, write, weak write, CE low. SAE stands in for the timer, 2 ns after the
* rising edge, and falls 1 ns after CLK falls as the replica bitline recharges. CE_R is the
* latched CE from the sleep block, so it changes in the low phase.
vclk clk_in 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vce ce_in 0 pwl(0 {vdd} 61n {vdd} 61.1n 0)
vwe we_in 0 pwl(0 0 21n 0 21.1n {vdd})
vtm tm_in 0 pwl(0 0 41n 0 41.1n {vdd})
vsae sae_in 0 pwl(0 0 12n 0 12.1n {vdd} 21n {vdd} 21.1n 0)
xbclk clk clk_in vdd 0 sg13g2_buf_4
xbce ce_r ce_in vdd 0 sg13g2_buf_2
xbwe we we_in vdd 0 sg13g2_buf_2
xbtm tm tm_in vdd 0 sg13g2_buf_2
xbsae sae sae_in vdd 0 sg13g2_buf_4

xdut clk ce_r we tm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sae
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wlen rwlen pre pre_n path_off lat_g wen wden wwen wwen_n siso vdd 0 ctrl

* WIRE LOADS
xcpre_n pre_n 0 cparasitic c=10f
xcwen wen 0 cparasitic c=10f
xcwden wden 0 cparasitic c=10f
xcwwen wwen 0 cparasitic c=10f
xcwwen_n wwen_n 0 cparasitic c=10f
xcsiso siso 0 cparasitic c=10f

.control
set num_threads=1
save vdd clk sae wlen rwlen pre_n path_off lat_g wen wden wwen siso
tran 20p 80n
let half = v(vdd)[0]/2

* READ
meas tran t_wlen trig v(clk) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran t_rwlen trig v(clk) val=$&half rise=1 targ v(rwlen) val=$&half rise=1
meas tran t_pre_off trig v(pre_n) val=$&half rise=1 targ v(wlen) val=$&half rise=1
meas tran t_wlen_off trig v(sae) val=$&half rise=1 targ v(wlen) val=$&half fall=1
meas tran t_lat_g trig v(clk) val=$&half rise=1 targ v(lat_g) val=$&half fall=1
meas tran wlen_again max v(wlen) from=13n to=20n
let read_wlen_ns = t_wlen*1e9
let read_rwlen_ns = t_rwlen*1e9
let pre_lead_ns = t_pre_off*1e9
let read_wlen_off_ns = t_wlen_off*1e9
let latch_close_ns = t_lat_g*1e9
let read_wlen_again_mv = wlen_again*1e3

* WRITE AND WEAK WRITE
meas tran wden_write find v(wden) at=35n
meas tran wwen_write find v(wwen) at=35n
meas tran wden_weak find v(wden) at=55n
meas tran wwen_weak find v(wwen) at=55n
meas tran t_siso trig v(wen) val=$&half fall=1 targ v(siso) val=$&half fall=1
* WEN takes about 0.46 ns to fall at ss, -40 C, 1.08 V, so the window opens 1 ns after CLK falls.
meas tran wen_low max v(wen) from=41n to=49.5n
let wden_write_mv = wden_write*1e3
let wwen_write_mv = wwen_write*1e3
let wden_weak_mv = wden_weak*1e3
let wwen_weak_mv = wwen_weak*1e3
let siso_hold_ns = t_siso*1e9
let wen_clk_low_mv = wen_low*1e3

* CE LOW
meas tran wlen_ce max v(wlen) from=61n to=80n
let wlen_ce_low_mv = wlen_ce*1e3

echo "read_wlen_ns = $&read_wlen_ns"
echo "read_rwlen_ns = $&read_rwlen_ns"
echo "pre_lead_ns = $&pre_lead_ns"
echo "read_wlen_off_ns = $&read_wlen_off_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "read_wlen_again_mv = $&read_wlen_again_mv"
echo "wden_write_mv = $&wden_write_mv"
echo "wwen_write_mv = $&wwen_write_mv"
echo "wden_weak_mv = $&wden_weak_mv"
echo "wwen_weak_mv = $&wwen_weak_mv"
echo "siso_hold_ns = $&siso_hold_ns"
echo "wen_clk_low_mv = $&wen_clk_low_mv"
echo "wlen_ce_low_mv = $&wlen_ce_low_mv"
.endc
.end
