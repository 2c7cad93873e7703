kunqcell access: CLK to the last Q bit, reads of both values after writes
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
.include stim/access.spice
.include harness.spice
.include powerup.spice

* The access time is read to a few picoseconds. At the harness's reltol of 5e-4 it read 2.505 ns
* at ss_cold, -40 C, against 2.450 ns at 1e-4 (doc/notes/convergence.md).
.options reltol=1e-4

.control
set num_threads=1
save v(vdd) v(xdut.vddp) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
* A 2 ns max step, as in the function deck: with 0.5 ns the run stopped with a time step too small
* in its first wake at ss_cold, -40 C (doc/notes/sleep-latch.md). The edges set their own steps.
tran 0.5n 182n 0 2n

* Q TABLE FOR THE POST SCRIPT
* The reads at 130, 150 and 170 ns toggle every bit; the first read only sets Q.
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

compose cycles values 3 4 5 6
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
echo "access_bits_correct = $&correct"

* Q EXCURSION
* Q is held from 5 ns after the rising edge of each read (the access limit) to the next read's
* edge, and after the last read to the end of the run. A window without a time point stops
* the run with an error, and a Q missing from the plot leaves the figure unprinted, so that
* neither can read as 0 mV.
compose held_from values 105e-9 125e-9 145e-9 165e-9
compose held_to values 120e-9 140e-9 160e-9 182e-9
let held = 0 * time
let w = 0
while w < length(held_from)
  let inside = (time ge held_from[w]) * (time le held_to[w])
  if mean(inside) * length(inside) < 1
    let from_ns = held_from[w] * 1e9
    let to_ns = held_to[w] * 1e9
    echo "Error: no time point between $&from_ns and $&to_ns ns"
    quit 1
  end
  let held = held + inside
  let w = w + 1
end
let outside = 10 * (1 - held)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let above$bit = vecmax(v(q$bit) - v(vdd) - outside)
  let below$bit = vecmax(-v(q$bit) - outside)
end
compose peaks values 0 above0 above1 above2 above3 above4 above5 above6 above7 above8 above9 above10 above11 above12 above13 above14 above15 below0 below1 below2 below3 below4 below5 below6 below7 below8 below9 below10 below11 below12 below13 below14 below15
let q_excursion_mv = vecmax(peaks) * 1e3
echo "q_excursion_mv = $&q_excursion_mv"

* BITLINE LEVEL
* The highest bitline above VDD from each read's rising edge to 5 ns after it, while the
* precharge turns off and SAE fires. The read margin bench is biased at this level.
compose read_from values 110e-9 130e-9 150e-9 170e-9
let reading = 0 * time
let w = 0
while w < length(read_from)
  let inside = (time ge read_from[w]) * (time le read_from[w] + 5e-9)
  if mean(inside) * length(inside) < 1
    echo "Error: no time point in the read window"
    quit 1
  end
  let reading = reading + inside
  let w = w + 1
end
let notreading = 10 * (1 - reading)
let bl_peak = -10
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = vecmax(v(xdut.bl$bit) - v(vdd) - notreading)
  let bl_peak = bl_peak + (peak - bl_peak) * (peak gt bl_peak)
  let peak = vecmax(v(xdut.blb$bit) - v(vdd) - notreading)
  let bl_peak = bl_peak + (peak - bl_peak) * (peak gt bl_peak)
end
let bitline_above_vdd_mv = bl_peak * 1e3
echo "bitline_above_vdd_mv = $&bitline_above_vdd_mv"

* VDDP DROOP
* From just before the first access edge, once the wake has brought VDDP up, to the end.
meas tran vddp_low min v(xdut.vddp) from=68n to=182n
let vddp_droop_mv = (supply - vddp_low) * 1e3
echo "vddp_droop_mv = $&vddp_droop_mv"
.endc
.end
