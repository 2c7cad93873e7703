model macro run: writes, reads that toggle every Q bit, and the awake idle current
* The stimulus, the harness and the power-up state are included ahead of this body.

* the access deck's tolerance, since the model is held to this run's access time
.options reltol=1e-4

* TRIP LEVEL
* from the detector's block run, for the timing of the replica bitline below
vtrip trip 0 {v_trip}

.control
set num_threads=1
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ i(vmacro) v(trip) v(xdut.rwl) v(xdut.wl0) v(xdut.wl15) v(xdut.rbl) v(xdut.sae)
* the max step of the access deck
tran 0.5n 182n 0 2n

* Q TABLE FOR LASTQ
set wr_singlescale
set wr_vecnames
wrdata model_macro.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* READ BACK
* Q is sampled 0.5 ns before CLK falls, in the reads of 0x0000, 0xffff and 0x0000.
compose cycles values 3 4 5
compose words values 0 65535 0
let supply = v(vdd)[length(time) - 1]
let correct = 0
let i = 0
while i < length(cycles)
  let t = 40e-9 + 20e-9 * cycles[i] + 19.5e-9
  let word = words[i]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qval find v(q$bit) at=$&t
    let expect = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let correct = correct + ((qval gt supply / 2) eq expect)
  end
  let i = i + 1
end
echo "macro_bits_correct = $&correct"

* ENERGY
* Each access is charged from the input change that sets it up to that of the next access, as in
* the energy deck: the write of 0xffff in cycle 2 and the read of 0xffff in cycle 4.
meas tran charge_write integ i(vmacro) from=80.95n to=100.95n
meas tran charge_read integ i(vmacro) from=120.95n to=140.95n
let e_write_pj = -charge_write * supply * 1e12
let e_read_pj = -charge_read * supply * 1e12
echo "e_write_pj = $&e_write_pj"
echo "e_read_pj = $&e_read_pj"

* AWAKE CURRENT
* CE high and CLK stopped low from the falling edge at 160 ns. This is the transistor run's idle
* current 17 ns after the last access, averaged over its last 5 ns, and it is not fully settled.
meas tran i_idle avg i(vmacro) from=177n to=182n
let i_awake_ua = -i_idle * 1e6
echo "i_awake_ua = $&i_awake_ua"

* READ PATH NODES
* The read of 0xffff (word 15) from its edge at 130 ns and that of 0x0000 (word 0) at 150 ns, for
* comparison with the block runs.
let half = supply / 2
let level = v(trip)[0]
meas tran rwl_one trig v(clk) val=$&half td=125n rise=1 targ v(xdut.rwl) val=$&half td=125n rise=1
meas tran wl_one trig v(clk) val=$&half td=125n rise=1 targ v(xdut.wl15) val=$&half td=125n rise=1
meas tran rbl_one trig v(xdut.rwl) val=$&half td=125n rise=1 targ v(xdut.rbl) val=$&level td=125n fall=1
meas tran sae_one trig v(xdut.rbl) val=$&level td=125n fall=1 targ v(xdut.sae) val=$&half td=125n rise=1
meas tran rwl_zero trig v(clk) val=$&half td=145n rise=1 targ v(xdut.rwl) val=$&half td=145n rise=1
meas tran wl_zero trig v(clk) val=$&half td=145n rise=1 targ v(xdut.wl0) val=$&half td=145n rise=1
meas tran rbl_zero trig v(xdut.rwl) val=$&half td=145n rise=1 targ v(xdut.rbl) val=$&level td=145n fall=1
meas tran sae_zero trig v(xdut.rbl) val=$&level td=145n fall=1 targ v(xdut.sae) val=$&half td=145n rise=1
meas tran clk_sae_one trig v(clk) val=$&half td=125n rise=1 targ v(xdut.sae) val=$&half td=125n rise=1
meas tran clk_sae_zero trig v(clk) val=$&half td=145n rise=1 targ v(xdut.sae) val=$&half td=145n rise=1
let macro_rwl_one_ns = rwl_one * 1e9
let macro_wl_one_ns = wl_one * 1e9
let macro_rbl_one_ns = rbl_one * 1e9
let macro_sae_one_ns = sae_one * 1e9
let macro_clk_sae_one_ns = clk_sae_one * 1e9
let macro_rwl_zero_ns = rwl_zero * 1e9
let macro_wl_zero_ns = wl_zero * 1e9
let macro_rbl_zero_ns = rbl_zero * 1e9
let macro_sae_zero_ns = sae_zero * 1e9
let macro_clk_sae_zero_ns = clk_sae_zero * 1e9
echo "macro_rwl_one_ns = $&macro_rwl_one_ns"
echo "macro_wl_one_ns = $&macro_wl_one_ns"
echo "macro_rbl_one_ns = $&macro_rbl_one_ns"
echo "macro_sae_one_ns = $&macro_sae_one_ns"
echo "macro_clk_sae_one_ns = $&macro_clk_sae_one_ns"
echo "macro_rwl_zero_ns = $&macro_rwl_zero_ns"
echo "macro_wl_zero_ns = $&macro_wl_zero_ns"
echo "macro_rbl_zero_ns = $&macro_rbl_zero_ns"
echo "macro_sae_zero_ns = $&macro_sae_zero_ns"
echo "macro_clk_sae_zero_ns = $&macro_clk_sae_zero_ns"
.endc
.end
