model block run: RBL level at which the replica detector switches
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vrbl rbl 0 {vdd}

* Awake, with RWLEN low. The detector is one inverter, so its input level at half supply on its
* output is the trip level.
xtimer 0 rbl 0 vdd rwl sae kill_n saeq saeq_n vdd vdd 0 timer

.control
set num_threads=1
dc vrbl 0 1.4 1m
let half = v(vdd)[0] / 2
meas dc v_trip find v(rbl) when v(xtimer.det)=$&half cross=1
meas dc sae_trip find v(rbl) when v(sae)=$&half cross=1
let v_trip_v = v_trip
let sae_trip_v = sae_trip
echo "v_trip_v = $&v_trip_v"
echo "sae_trip_v = $&sae_trip_v"
.endc
.end
