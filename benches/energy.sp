kunqcell energy: one 16-bit write and one 16-bit read
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/precharge.spice
.include ../cells/writedrv.spice
.include ../cells/senseamp.spice
.include ../cells/timer.spice
.include ../cells/rowdec.spice
.include ../cells/ctrl.spice
.include ../cells/sleep.spice
.include ../cells/array.spice
.include ../cells/kunqcell.spice
.include stim/energy.spice
.include harness.spice
.include powerup.spice

.control
set num_threads=1
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vmacro) v(xdut.wl7)
tran 0.5n 162n

* ENERGY OF EACH ACCESS
* Each access is charged from the input change that sets it up, 1 ns after the falling edge
* before it, to the input change of the next access. Cycle 3 writes 0xffff over 0x0000, so
* every data latch and every bit flips, and cycle 4 reads it back.
meas tran charge_write integ i(vmacro) from=100.95n to=120.95n
meas tran charge_read integ i(vmacro) from=120.95n to=140.95n
let supply = v(vdd)[length(time) - 1]
let write_pj = -charge_write * supply * 1e12
let read_pj = -charge_read * supply * 1e12
let energy = (write_pj + read_pj) / 2
echo "energy_write_pj = $&write_pj"
echo "energy_read_pj = $&read_pj"
echo "energy_pj = $&energy"

* WORDLINE PULSES IN THE MEASURED READ
let above = v(xdut.wl7) gt supply / 2
let n = length(above)
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let late = (time[1,n-1] gt 130e-9) * (time[1,n-1] lt 150e-9)
let pulses = mean(rising * late) * (n - 1)
echo "read_wl_pulses = $&pulses"

compose cycles values 2 4
compose words values 0 65535
* READ BACK
* Q is sampled 0.5 ns before CLK falls.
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
echo "energy_bits_correct = $&correct"
.endc
.end
