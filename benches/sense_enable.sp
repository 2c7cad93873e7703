sense enable of the timer, RWL to SAE through the replica bitline
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/replica.spice
.include ../cells/timer.spice
.csparam vdd_check={vdd}

* SUPPLY AND ENABLE
* The macro is awake (ISO low, ISO_N high) and the replica precharge lets go as RWLEN rises.
vdd vdd 0 {vdd}
vrwlen rwlen 0 pwl(0 0 1n 0 1.05n {vdd})
vpre pre 0 pwl(0 0 1n 0 1.05n {vdd})

xdut rwlen rbl 0 vdd rwl sae kill_n saeq saeq_n vdd vdd 0 timer

* REPLICA COLUMN
* The four pull-down cells on RWL. The 16 load cells' access drains are one device with its gate
* off, and RBL carries its wire from the array's extraction.
xrp0 rbl rblb rwl vdd 0 replica
xrp1 rbl rblb rwl vdd 0 replica
xrp2 rbl rblb rwl vdd 0 replica
xrp3 rbl rblb rwl vdd 0 replica
xrload rbl 0 rbl_s 0 sg13_lv_nmos w=5.28u l=0.13u ng=1 ad=1.79p as=1.79p pd=21.4u ps=21.4u
rrload rbl_s 0 1g
xcrbl rbl 0 cparasitic c=17.3f
xprer rbl pre vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xprerb rblb pre vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* LOADS
* SAE, SAEQ and SAEQ_N carry the gates of 16 sense amplifiers and their wire, and KILL_N the third
* input of 16 wordline drivers and its line across the decoder.
xlsae_p vdd sae vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.9p as=10.9p pd=65u ps=65u
xlsae_n 0 sae 0 0 sg13_lv_nmos w=32u l=0.13u ng=1 ad=10.9p as=10.9p pd=65u ps=65u
xlsaeq_n 0 saeq 0 0 sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.4p as=5.4p pd=33u ps=33u
xlsaeq_p vdd saeq vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.4p as=5.4p pd=33u ps=33u
xlsaeqn_p vdd saeq_n vdd vdd sg13_lv_pmos w=48u l=0.2u ng=1 ad=16.3p as=16.3p pd=97u ps=97u
xlsaeqn_n 0 saeq_n 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.7p as=2.7p pd=17u ps=17u
xlkill_p vdd kill_n vdd vdd sg13_lv_pmos w=19.52u l=0.13u ng=1 ad=6.6p as=6.6p pd=40u ps=40u
xlkill_n 0 kill_n 0 0 sg13_lv_nmos w=18.56u l=0.13u ng=1 ad=6.3p as=6.3p pd=38u ps=38u
xcsae sae 0 cparasitic c=20f
xcsaeq saeq 0 cparasitic c=20f
xcsaeq_n saeq_n 0 cparasitic c=20f
xckill kill_n 0 cparasitic c=40f

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
save rwl rbl sae saeq saeq_n kill_n
tran 5p 3n

* SAE AFTER RWL
meas tran t_rwl when v(rwl)=0.5*supply rise=1
meas tran t_rbl when v(rbl)=0.5*supply fall=1
meas tran t_sae when v(sae)=0.5*supply rise=1
meas tran t_saeq when v(saeq)=0.5*supply rise=1
meas tran t_kill when v(kill_n)=0.5*supply fall=1
let sae_delay = (t_sae - t_rwl) * 1e12
let rbl_to_sae = (t_sae - t_rbl) * 1e12
let saeq_after_sae = (t_saeq - t_sae) * 1e12
let kill_after_sae = (t_kill - t_sae) * 1e12
echo "sae_delay_ps = $&sae_delay"
echo "rbl_to_sae_ps = $&rbl_to_sae"
echo "saeq_after_sae_ps = $&saeq_after_sae"
echo "kill_after_sae_ps = $&kill_after_sae"
.endc
.end
