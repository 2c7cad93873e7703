sleep block current on VDD while asleep, ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.include sg13g2_stdcell.spice
.include ../../cells/sleep.spice
.param vdd=1.32
.temp 85
.options method=gear reltol=1e-4

* PERIPHERY ON VDDP
* 2 pF of the periphery's devices and wire, and 880 kohm for its idle leakage (about 1.5 uA,
* the first cut's figure at ff_hot)
.subckt periphery VDDP VSS
xcvddp VDDP VSS cparasitic c=2p
rleak VDDP VSS 880k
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

* SUPPLIES
* The block has a VDD source of its own, so the input buffers and the loads are not counted.
vdd vdd 0 {vdd}
vblock vdd_block 0 {vdd}

* INPUTS
* CE low, the clock stopped low and the wordline path off, from the start
vce ce_in 0 0
vclk clk_in 0 0
vpath path_in 0 {vdd}
vlatg latg_in 0 {vdd}
vpre pre_in 0 0
xbce ce ce_in vdd 0 sg13g2_buf_2
xbclk clk clk_in vdd 0 sg13g2_buf_2
xbpath path_off path_in vdd 0 sg13g2_buf_2
xblatg lat_g latg_in vdd 0 sg13g2_buf_2
xbpre pre pre_in vdd 0 sg13g2_buf_2

* VDDP is driven by nothing but the header's off current and the periphery stand-in.
xdut clk ce lat_g path_off pre ce_r iso iso_n eq_n rpre_n vddp vdd_block 0 sleep
xperiphery vddp 0 periphery
xisoload iso iso_n vdd 0 isoload
xcce_r ce_r 0 cparasitic c=5f
xceq_n eq_n 0 cparasitic c=10f
xcrpre_n rpre_n 0 cparasitic c=10f

* ASLEEP AT THE START
.ic v(xdut.slp)={vdd} v(xdut.slp_n)=0 v(vddp)=0 v(iso)={vdd} v(iso_n)=0 v(ce_r)=0

.control
set num_threads=1
save vdd vddp iso i(vblock)
tran 1n 20u 0 20n uic
let supply = v(vdd)[0]

* CURRENT ASLEEP
* averaged over the last microsecond, once VDDP has settled
meas tran i_block avg i(vblock) from=19u to=20u
meas tran vddp_19 find v(vddp) at=19u
meas tran vddp_20 find v(vddp) at=20u
meas tran iso_end find v(iso) at=20u
if iso_end < 0.9*supply
  echo "Error: the block was not asleep"
  quit 1
end
let sleep_vdd_na = -i_block*1e9
let vddp_mv = vddp_20*1e3
let vddp_drift_mv_per_us = (vddp_20 - vddp_19)*1e3
echo "sleep_vdd_na = $&sleep_vdd_na"
echo "vddp_mv = $&vddp_mv"
echo "vddp_drift_mv_per_us = $&vddp_drift_mv_per_us"
.endc
.end
