kunqcell function: checkerboard and inverse through standby at 50 MHz, from a supply ramp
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
.include stim/function.spice
.include harness.spice
.include powerup.spice

.control
set num_threads=1
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
* The bits and the wordline pulses are all this deck prints, so the quiet stretches may take 2 ns steps.
tran 0.5n 1542n 0 2n
let points = length(time)
echo "points = $&points"

* READ BACK
* Reads of the checkerboard are cycles 22 to 37, of its inverse 59 to 74; Q is sampled 0.5 ns before CLK falls.
let supply = v(vdd)[length(time) - 1]
let correct = 0
foreach phase 0 1
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t = 40e-9 + 20e-9 * (22 + 37 * $phase + $word) + 19.5e-9
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran qval find v(q$bit) at=$&t
      let odd = ($word + $bit) - 2 * floor(($word + $bit) / 2)
      let expect = odd ne $phase
      let correct = correct + ((qval gt supply / 2) eq expect)
    end
  end
end
echo "bits_correct = $&correct"

* WORDLINE PULSES IN A READ CYCLE
let wlsum = v(xdut.wl0) + v(xdut.wl1) + v(xdut.wl2) + v(xdut.wl3) + v(xdut.wl4) + v(xdut.wl5) + v(xdut.wl6) + v(xdut.wl7)
let wlsum = wlsum + v(xdut.wl8) + v(xdut.wl9) + v(xdut.wl10) + v(xdut.wl11) + v(xdut.wl12) + v(xdut.wl13) + v(xdut.wl14) + v(xdut.wl15)
let above = wlsum gt supply / 2
let n = length(above)
let rising = (above[1,n-1] - above[0,n-2]) gt 0
let cycle = floor((time[1,n-1] - 40e-9) / 20e-9)
let most = 0
let fewest = 99
foreach first 22 59
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let k = $first + $word
    let pulses = mean(rising * (cycle eq k)) * (n - 1)
    let most = (pulses gt most) * pulses + (pulses le most) * most
    let fewest = (pulses lt fewest) * pulses + (pulses ge fewest) * fewest
  end
end
echo "wl_pulses = $&most"
echo "wl_pulses_fewest = $&fewest"
.endc
.end
