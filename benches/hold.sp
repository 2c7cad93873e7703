kunqcell input hold: inputs change 0.3 ns after CLK rises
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
.include stim/hold.spice
.include harness.spice
.include powerup.spice

.control
set num_threads=1
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 0.5n 222n

compose cycles values 5 6 7 8
compose words values 0 65535 0 65535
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
echo "bits_correct = $&correct"
.endc
.end
