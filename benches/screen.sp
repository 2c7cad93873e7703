kunqcell weak-write screen through the pins, with a 4L pull-up on each side
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.spice
.include ../cells/bitcell_schematic.spice
.include ../cells/replica.spice
.include ../cells/precharge.spice
.include ../cells/writedrv.spice
.include ../cells/senseamp.spice
.include ../cells/timer.spice
.include ../cells/rowdec.spice
.include ../cells/ctrl.spice
.include ../cells/sleep.spice
.include screen_array.spice
.include screen_top.spice
.include stim/screen.spice
.include harness.spice
.include powerup_screen.spice

.control
set num_threads=1
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xarray.xr5c3.q) v(xdut.xarray.xr5c9.qb) v(xdut.xarray.xr5c0.q)
tran 0.5n 182n

* RERUN
* A run that stops with a time step too small is run once more at reltol 1e-4
* (doc/notes/convergence.md); a second stop leaves the figures unprinted.
if time[length(time) - 1] < 181.9e-9
  echo "Note: the transient stopped early and runs again at reltol 1e-4"
  option reltol=1e-4
  tran 0.5n 182n
end

* SCREEN READS
* Word 5 bit 3 has a 4L pull-up on q and bit 9 one on qb. Weak-writing 0x0000 over 0xffff must flip
* bit 3 alone, and 0xffff over 0x0000 bit 9 alone.
compose cycles values 3 6
compose words values 65527 512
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
echo "screen_bits_correct = $&correct"

* HEALTHY MARGIN
* lowest level of a healthy stored 1 (word 5 bit 0) during the first weak write
meas tran healthy_min min v(xdut.xarray.xr5c0.q) from=90n to=100n
let healthy_mv = healthy_min * 1000
echo "screen_healthy_min_mv = $&healthy_mv"
.endc
.end
