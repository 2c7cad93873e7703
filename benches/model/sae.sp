model block run: RBL crossing the trip level to SAE, SAE loaded by 16 sense amplifiers
.options method=gear reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}

* REPLICA BITLINE
* RBL falls from VDD at the slope that the replica cells give it, N_REPLICA read currents into
* C_RBL, starting at 1 ns.
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} {1n + vdd / rbl_slope} 0)
* the trip level, for the control section
vtrip trip 0 {v_trip}

* TIMER
xtimer 0 rbl 0 vdd rwl sae kill_n saeq saeq_n vdd vdd 0 timer

* KILL LOAD
* the 16 wordline drivers, idle
xrowdec 0 0 0 0 0 kill_n 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec

* SENSE AMPLIFIERS
* Bitlines at VDD and the write isolation open, as in a read.
xsa0 vdd vdd sae 0 saeq saeq_n q0 vdd vdd 0 senseamp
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

* WIRES
* as in the top level
xcsae sae 0 cparasitic c=10f
xcsaeq saeq 0 cparasitic c=10f
xcsaeq_n saeq_n 0 cparasitic c=10f

.control
set num_threads=1
save vdd rbl sae trip
tran 10p 4n 0 20p
let half = v(vdd)[0] / 2
let level = v(trip)[0]
meas tran t_sae trig v(rbl) val=$&level fall=1 targ v(sae) val=$&half rise=1
let t_sae_ns = t_sae * 1e9
echo "t_sae_ns = $&t_sae_ns"
.endc
.end
