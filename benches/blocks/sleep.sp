sleep block: wake from CE and VDDP droop at ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../cells/sleep.spice
.param vdd=1.08
.temp -40
.options method=gear reltol=1e-4

* PERIPHERY ON VDDP
* 2 pF of the periphery's devices and wire, and 720 kohm for its idle leakage (about 1.5 uA,
* the first cut's figure at ff_hot, so more than it draws at ss_cold)
.subckt periphery VDDP VSS
xcvddp VDDP VSS cparasitic c=2p
rleak VDDP VSS 720k
.ends periphery

* ISOLATION LOADS
* ISO: 16 wordline clamps, the RWL clamp and the timer's SAEQ gates. ISO_N: two NAND2 inputs in
* each of the 16 write drivers and the timer's SAEQ_N gates. Each as one device of their total width.
.subckt isoload ISO ISO_N VDD VSS
xclamps VSS ISO VSS VSS sg13_lv_nmos w=5.1u l=0.13u ng=1 ad=1.73p as=1.73p pd=20.5u ps=20.5u
xtimer_p VDD ISO VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtimer_n VSS ISO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwrite_p VDD ISO_N VDD VDD sg13_lv_pmos w=35.8u l=0.13u ng=1 ad=12.2p as=12.2p pd=72.4u ps=72.4u
xwrite_n VSS ISO_N VSS VSS sg13_lv_nmos w=23.7u l=0.13u ng=1 ad=8.05p as=8.05p pd=48.1u ps=48.1u
xtimer_pn VDD ISO_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtimer_nn VSS ISO_N VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xciso ISO VSS cparasitic c=10f
xciso_n ISO_N VSS cparasitic c=10f
.ends isoload

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* The clock is stopped low and the wordline path is off, so the latch gate is open. CE rises at
* 100 ns. The load pulse at 300 ns stands for the periphery's current in an access.
vce ce_in 0 pwl(0 0 100n 0 100.1n {vdd})
vclk clk_in 0 0
vpath path_in 0 {vdd}
vlatg latg_in 0 {vdd}
vpre pre_in 0 0
xbce ce ce_in vdd 0 sg13g2_buf_2
xbclk clk clk_in vdd 0 sg13g2_buf_2
xbpath path_off path_in vdd 0 sg13g2_buf_2
xblatg lat_g latg_in vdd 0 sg13g2_buf_2
xbpre pre pre_in vdd 0 sg13g2_buf_2
iload vddp 0 pwl(0 0 300n 0 300.1n 2m 301.1n 2m 301.2n 0)

xdut clk ce lat_g path_off pre ce_r iso iso_n eq_n rpre_n vddp vdd 0 sleep
xperiphery vddp 0 periphery
xisoload iso iso_n vdd 0 isoload
xcce_r ce_r 0 cparasitic c=5f
xceq_n eq_n 0 cparasitic c=10f
xcrpre_n rpre_n 0 cparasitic c=10f

* ASLEEP AT THE START
.ic v(xdut.slp)={vdd} v(xdut.slp_n)=0 v(vddp)=0 v(iso)={vdd} v(iso_n)=0 v(ce_r)=0

.control
set num_threads=1
save vdd ce vddp iso ce_r
tran 10p 320n uic
let supply = v(vdd)[0]
let half = supply/2
let ready = 0.95*supply

* WAKE
meas tran t_vddp trig v(ce) val=$&half rise=1 targ v(vddp) val=$&ready rise=1
meas tran t_iso trig v(ce) val=$&half rise=1 targ v(iso) val=$&half fall=1
meas tran vddp_asleep find v(vddp) at=99n
meas tran iso_asleep find v(iso) at=99n
if iso_asleep < 0.9*supply
  echo "Error: the block was not asleep before CE rose"
  quit 1
end
let wake_vddp_ns = t_vddp*1e9
let wake_iso_ns = t_iso*1e9
let vddp_asleep_mv = vddp_asleep*1e3

* DROOP
meas tran vddp_before find v(vddp) at=299n
meas tran vddp_min min v(vddp) from=300n to=320n
let vddp_droop_mv = (vddp_before - vddp_min)*1e3

echo "wake_vddp_ns = $&wake_vddp_ns"
echo "wake_iso_ns = $&wake_iso_ns"
echo "vddp_asleep_mv = $&vddp_asleep_mv"
echo "vddp_droop_mv = $&vddp_droop_mv"
.endc
.end
