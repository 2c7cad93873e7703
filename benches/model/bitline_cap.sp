model block run: replica and data bitline capacitance, extracted array and column periphery
.options method=gear reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}

* RAMPS
* From 1 ns to 3 ns RBL falls from VDD to the detector's trip level, the swing that the replica
* time covers, and BL0 falls by 0.3 V. Every other bitline stays at VDD. A kit capacitor of known
* value gets the same ramp as BL0, so a wrong sign or factor below shows as an error on it.
*
* The replica precharge turns off at 0.5 ns, as at the rising edge of CLK. Its gate lifts RBL by
* about 90 mV above VDD in the macro (tt), and the replica cells must take that charge off too, so
* C_RBL counts it over the same swing.
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} 3n {v_trip})
vbl0 bl0 0 pwl(0 {vdd} 1n {vdd} 3n {vdd - 0.3})
vknown known 0 pwl(0 {vdd} 1n {vdd} 3n {vdd - 0.3})
xcknown known 0 cparasitic c=20f
vtrip trip 0 {v_trip}

* ARRAY
* every wordline and RWL low
xarray
+ bl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 rbl vdd vdd 0 array

* The cells on BL0 hold a checkerboard. Left to the operating point they sit at their metastable
* level and flip during the ramp, and the charge they move onto BL0 reads as capacitance.
.ic v(xarray.xr0c0_q)=0 v(xarray.xr0c0_qb)={vdd} v(xarray.xr1c0_q)={vdd} v(xarray.xr1c0_qb)=0 v(xarray.xr2c0_q)=0 v(xarray.xr2c0_qb)={vdd} v(xarray.xr3c0_q)={vdd} v(xarray.xr3c0_qb)=0
.ic v(xarray.xr4c0_q)=0 v(xarray.xr4c0_qb)={vdd} v(xarray.xr5c0_q)={vdd} v(xarray.xr5c0_qb)=0 v(xarray.xr6c0_q)=0 v(xarray.xr6c0_qb)={vdd} v(xarray.xr7c0_q)={vdd} v(xarray.xr7c0_qb)=0
.ic v(xarray.xr8c0_q)=0 v(xarray.xr8c0_qb)={vdd} v(xarray.xr9c0_q)={vdd} v(xarray.xr9c0_qb)=0 v(xarray.xr10c0_q)=0 v(xarray.xr10c0_qb)={vdd} v(xarray.xr11c0_q)={vdd} v(xarray.xr11c0_qb)=0
.ic v(xarray.xr12c0_q)=0 v(xarray.xr12c0_qb)={vdd} v(xarray.xr13c0_q)={vdd} v(xarray.xr13c0_qb)=0 v(xarray.xr14c0_q)=0 v(xarray.xr14c0_qb)={vdd} v(xarray.xr15c0_q)={vdd} v(xarray.xr15c0_qb)=0

* REPLICA COLUMN PERIPHERY
* In a read the replica precharge is off, and RBL drives the timer's detector, whose gate is a
* large part of its load.
vrpre s_rpre 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbrpre rpre_n s_rpre vdd 0 sg13g2_buf_2
xcrpre_n rpre_n 0 cparasitic c=10f
xprer rbl vdd rpre_n rpre_n rpre_n vdd precharge
xtimer 0 rbl 0 vdd timer_rwl timer_sae timer_kill_n timer_saeq timer_saeq_n vdd vdd 0 timer

* DATA COLUMN PERIPHERY
* Precharge, equaliser and write driver off, and the sense amplifier open to the bitlines before
* SAE, so its latch nodes follow them. D is high, as in the macro run's reads, and PRE is low, as
* through every access.
xpre0 bl0 vdd pcb_bl0 pcb_blb0 vdd vdd precharge
xwd0 bl0 vdd vdd 0 0 0 0 vdd vdd pcb_bl0 pcb_blb0 vdd vdd 0 writedrv
xsa0 bl0 vdd 0 0 0 vdd q0 vdd vdd 0 senseamp

.control
set num_threads=1
save vdd trip i(vrbl) i(vbl0) i(vknown)
tran 0.1n 3n

* CAPACITANCE
* The charge that each source takes over the ramp, less the off current that flowed before it,
* over the swing. For RBL the charge is taken from before the precharge turns off.
let supply = v(vdd)[0]
let rbl_swing = supply - v(trip)[0]
meas tran i_rbl_dc find i(vrbl) at=0.4n
meas tran i_bl_dc find i(vbl0) at=0.9n
meas tran i_known_dc find i(vknown) at=0.9n
meas tran q_rbl integ i(vrbl) from=0.4n to=3n
meas tran q_bl integ i(vbl0) from=1n to=3n
meas tran q_known integ i(vknown) from=1n to=3n
let c_rbl_ff = (q_rbl - i_rbl_dc * 2.6e-9) / rbl_swing * 1e15
let c_bl_ff = (q_bl - i_bl_dc * 2e-9) / 0.3 * 1e15
let c_known_ff = (q_known - i_known_dc * 2e-9) / 0.3 * 1e15

* The kit scales its capacitor by the corner, by at most 10%.
if c_known_ff < 17.5 | c_known_ff > 22.5
  echo "Error: the 20 fF check capacitor measures $&c_known_ff fF"
  quit 1
end
echo "c_rbl_ff = $&c_rbl_ff"
echo "c_bl_ff = $&c_bl_ff"
echo "c_check_ff = $&c_known_ff"
.endc
.end
