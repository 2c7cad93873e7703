replica timer, RWLEN to SAE and the data split at SAE, ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../cells/bitcell.spice
.include ../../cells/replica.spice
.include ../../cells/precharge.spice
.include ../../cells/rowdec.spice
.include ../../cells/senseamp.spice
.include ../../cells/timer.spice
.param vdd=1.08
.temp -40
.options method=gear reltol=1e-4

* WORDLINE LOAD
* the access gates of one cell in the other 15 columns
.subckt wlload WL VDD VSS
xhigh VDD WL VDD VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xlow VDD WL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
.ends wlload

vdd vdd 0 {vdd}

* ENABLES
* The read enable and the end of precharge share one edge, as PRE = !WLEN.
venable en_in 0 pwl(0 0 1n 0 1.1n {vdd})
xben rwlen en_in vdd 0 sg13g2_buf_2
xbpre pre_off en_in vdd 0 sg13g2_buf_2
xbwlen wlen en_in vdd 0 sg13g2_buf_2
vaddr a_in 0 {vdd}
xba a a_in vdd 0 sg13g2_buf_2

* TIMER AND REPLICA COLUMN
* awake: ISO low, ISO_N high
xtimer rwlen rbl 0 vdd rwl sae kill_n saeq saeq_n vdd vdd 0 timer
xrpre rbl rblb pre_off pre_off pre_off vdd precharge
xrl0 rbl rblb 0 vdd 0 replica
xrl1 rbl rblb 0 vdd 0 replica
xrl2 rbl rblb 0 vdd 0 replica
xrl3 rbl rblb 0 vdd 0 replica
xrl4 rbl rblb 0 vdd 0 replica
xrl5 rbl rblb 0 vdd 0 replica
xrl6 rbl rblb 0 vdd 0 replica
xrl7 rbl rblb 0 vdd 0 replica
xrl8 rbl rblb 0 vdd 0 replica
xrl9 rbl rblb 0 vdd 0 replica
xrl10 rbl rblb 0 vdd 0 replica
xrl11 rbl rblb 0 vdd 0 replica
xrl12 rbl rblb 0 vdd 0 replica
xrl13 rbl rblb 0 vdd 0 replica
xrl14 rbl rblb 0 vdd 0 replica
xrl15 rbl rblb 0 vdd 0 replica
xrp0 rbl rblb rwl vdd 0 replica
xrp1 rbl rblb rwl vdd 0 replica
xrp2 rbl rblb rwl vdd 0 replica
xrp3 rbl rblb rwl vdd 0 replica
xcrbl rbl 0 cparasitic c=10f
xcrblb rblb 0 cparasitic c=10f
xcrwl rwl 0 cparasitic c=10f

* DATA COLUMN
* Row 15 reads a 0 on BL, and the other rows hold the opposite value, so their
* leakage works against the split.
xrowdec a a a a wlen kill_n 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec
xcell0 bl blb wl0 vdd 0 bitcell
xcwl0 wl0 0 cparasitic c=10f
xcell1 bl blb wl1 vdd 0 bitcell
xcwl1 wl1 0 cparasitic c=10f
xcell2 bl blb wl2 vdd 0 bitcell
xcwl2 wl2 0 cparasitic c=10f
xcell3 bl blb wl3 vdd 0 bitcell
xcwl3 wl3 0 cparasitic c=10f
xcell4 bl blb wl4 vdd 0 bitcell
xcwl4 wl4 0 cparasitic c=10f
xcell5 bl blb wl5 vdd 0 bitcell
xcwl5 wl5 0 cparasitic c=10f
xcell6 bl blb wl6 vdd 0 bitcell
xcwl6 wl6 0 cparasitic c=10f
xcell7 bl blb wl7 vdd 0 bitcell
xcwl7 wl7 0 cparasitic c=10f
xcell8 bl blb wl8 vdd 0 bitcell
xcwl8 wl8 0 cparasitic c=10f
xcell9 bl blb wl9 vdd 0 bitcell
xcwl9 wl9 0 cparasitic c=10f
xcell10 bl blb wl10 vdd 0 bitcell
xcwl10 wl10 0 cparasitic c=10f
xcell11 bl blb wl11 vdd 0 bitcell
xcwl11 wl11 0 cparasitic c=10f
xcell12 bl blb wl12 vdd 0 bitcell
xcwl12 wl12 0 cparasitic c=10f
xcell13 bl blb wl13 vdd 0 bitcell
xcwl13 wl13 0 cparasitic c=10f
xcell14 bl blb wl14 vdd 0 bitcell
xcwl14 wl14 0 cparasitic c=10f
xcell15 bl blb wl15 vdd 0 bitcell
xcwl15 wl15 0 cparasitic c=10f
xwll0 wl15 vdd 0 wlload
xwll1 wl15 vdd 0 wlload
xwll2 wl15 vdd 0 wlload
xwll3 wl15 vdd 0 wlload
xwll4 wl15 vdd 0 wlload
xwll5 wl15 vdd 0 wlload
xwll6 wl15 vdd 0 wlload
xwll7 wl15 vdd 0 wlload
xwll8 wl15 vdd 0 wlload
xwll9 wl15 vdd 0 wlload
xwll10 wl15 vdd 0 wlload
xwll11 wl15 vdd 0 wlload
xwll12 wl15 vdd 0 wlload
xwll13 wl15 vdd 0 wlload
xwll14 wl15 vdd 0 wlload
xpre bl blb pre_off pre_off pre_off vdd precharge
xcbl bl 0 cparasitic c=10f
xcblb blb 0 cparasitic c=10f

* SENSE AMPLIFIERS
xsa0 bl blb sae 0 saeq saeq_n q0 vdd vdd 0 senseamp
xsa1 vdd vdd sae 0 saeq saeq_n q1 vdd vdd 0 senseamp
xsa2 vdd vdd sae 0 saeq saeq_n q2 vdd vdd 0 senseamp
xsa3 vdd vdd sae 0 saeq saeq_n q3 vdd vdd 0 senseamp
xsa4 vdd vdd sae 0 saeq saeq_n q4 vdd vdd 0 senseamp
xsa5 vdd vdd sae 0 saeq saeq_n q5 vdd vdd 0 senseamp
xsa6 vdd vdd sae 0 saeq saeq_n q6 vdd vdd 0 senseamp
xsa7 vdd vdd sae 0 saeq saeq_n q7 vdd vdd 0 senseamp
xsa8 vdd vdd sae 0 saeq saeq_n q8 vdd vdd 0 senseamp
xsa9 vdd vdd sae 0 saeq saeq_n q9 vdd vdd 0 senseamp
xsa10 vdd vdd sae 0 saeq saeq_n q10 vdd vdd 0 senseamp
xsa11 vdd vdd sae 0 saeq saeq_n q11 vdd vdd 0 senseamp
xsa12 vdd vdd sae 0 saeq saeq_n q12 vdd vdd 0 senseamp
xsa13 vdd vdd sae 0 saeq saeq_n q13 vdd vdd 0 senseamp
xsa14 vdd vdd sae 0 saeq saeq_n q14 vdd vdd 0 senseamp
xsa15 vdd vdd sae 0 saeq saeq_n q15 vdd vdd 0 senseamp
xcsae sae 0 cparasitic c=10f
xcsaeq saeq 0 cparasitic c=10f
xcsaeq_n saeq_n 0 cparasitic c=10f

.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0

.control
set num_threads=1
save vdd rwlen wl15 rwl rbl sae saeq_n q0 bl blb xcell15.q xcell15.qb
tran 10p 3.5n
let half = v(vdd)[0]/2
meas tran tsae trig v(rwlen) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran twl trig v(rwlen) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran trwl trig v(rwlen) val=$&half rise=1 targ v(rwl) val=$&half rise=1
meas tran blsae find v(bl) when v(sae)=$&half rise=1
meas tran blbsae find v(blb) when v(sae)=$&half rise=1
meas tran rblsae find v(rbl) when v(sae)=$&half rise=1
meas tran tkill trig v(sae) val=$&half rise=1 targ v(wl15) val=$&half fall=1
meas tran tsaeq trig v(sae) val=$&half rise=1 targ v(saeq_n) val=$&half fall=1
meas tran blmin min v(bl)
meas tran q_end find v(q0) at=3.4n
let sae_ns = tsae*1e9
let split_mv = (blbsae - blsae)*1e3
let wl_ns = twl*1e9
let rwl_ns = trwl*1e9
let rbl_mv = rblsae*1e3
let wl_kill_ns = tkill*1e9
let saeq_n_lag_ns = tsaeq*1e9
let bl_min_mv = blmin*1e3
let q_end_mv = q_end*1e3
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
echo "wl_ns = $&wl_ns"
echo "rwl_ns = $&rwl_ns"
echo "rbl_at_sae_mv = $&rbl_mv"
echo "wl_kill_ns = $&wl_kill_ns"
echo "saeq_n_lag_ns = $&saeq_n_lag_ns"
echo "bl_min_mv = $&bl_min_mv"
echo "q_end_mv = $&q_end_mv"
.endc
.end
