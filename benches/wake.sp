kunqcell wake: two sleeps of 5.1 us, woken in the high phase and t_wake before a rising edge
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
.include stim/wake.spice
.include harness.spice
.include powerup.spice

* With the harness's reltol of 5e-4 these decks stopped with a time step too small in the supply
* ramp at ff_hot; 1e-4 runs through.
.options reltol=1e-4

* LONG SLEEP
* The sleeping nets float down by their own leakage only. At ff_hot they fall about 1 V/us and
* are near ground well inside each 5.1 us sleep; at ss_cold they fall far more slowly, so that
* corner wakes a partly charged periphery.

.control
set num_threads=1
save v(vdd) v(ce) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.vddp) v(xdut.iso) v(xdut.sae) i(vmacro)
tran 0.5n 10502n 0 20n
let points = length(time)
echo "points = $&points"
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
let ready = 0.95 * supply

* WAKE TIMES
* Each wake is timed from CE at the macro pin crossing half the supply.
meas tran ce_rise1 when v(ce)=$&half rise=1 td=5.2u
meas tran ce_rise2 when v(ce)=$&half rise=1 td=10.4u
meas tran iso_fall1 when v(xdut.iso)=$&half fall=1 td=5.2u
meas tran iso_fall2 when v(xdut.iso)=$&half fall=1 td=10.4u

* The wake ends at the last point below the ready level before the first access edge, 19 ns
* after the first CE and 8 ns after the second. A VDDP that never fell below it in the sleep gives
* 0, as at ss_cold, where the periphery leaks too little to pull VDDP down in 5 us.
let early1 = (time ge ce_rise1) * (time le ce_rise1 + 18.5e-9)
let early2 = (time ge ce_rise2) * (time le ce_rise2 + 7.5e-9)
let wake1 = vecmax(abs(early1 * (v(xdut.vddp) lt ready) * (time - ce_rise1)))
let wake2 = vecmax(abs(early2 * (v(xdut.vddp) lt ready) * (time - ce_rise2)))
let iso1 = iso_fall1 - ce_rise1
let iso2 = iso_fall2 - ce_rise2
let wake = ((wake1 gt wake2) * wake1 + (wake1 le wake2) * wake2) * 1e9
let iso = ((iso1 gt iso2) * iso1 + (iso1 le iso2) * iso2) * 1e9
echo "wake_ns = $&wake"
echo "iso_ns = $&iso"

* CHARGE OF ONE WAKE
* From CE rising in the high phase to the rising edge of the first read, 19 ns later.
meas tran wake_charge integ i(vmacro) from=$&ce_rise1 to=5270n
let charge = -wake_charge * 1e12
echo "wake_pc = $&charge"

* NOTHING FIRES WHILE WAKING
let wlpeak = 0
let saepeak = 0
compose starts values $&ce_rise1 $&ce_rise2
compose edges values 5270e-9 10430e-9
let i = 0
while i < 2
  let t0 = starts[i]
  let t1 = edges[i]
  foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran wlmax max v(xdut.wl$word) from=$&t0 to=$&t1
    let wlpeak = (wlmax gt wlpeak) * wlmax + (wlmax le wlpeak) * wlpeak
  end
  meas tran saemax max v(xdut.sae) from=$&t0 to=$&t1
  let saepeak = (saemax gt saepeak) * saemax + (saemax le saepeak) * saepeak
  let i = i + 1
end
let wlpeak = wlpeak * 1e3
let saepeak = saepeak * 1e3
echo "wake_wl_peak_mv = $&wlpeak"
echo "wake_sae_peak_mv = $&saepeak"

* READS
* The two words alternate, so every read moves every Q. Q is sampled 0.5 ns before CLK falls.
compose cycles values 4 261 263 519 521
compose words values 23130 42405 23130 42405 23130
let correct = 0
let i = 0
while i < length(cycles)
  let t = 40e-9 + 20e-9 * cycles[i] + 19.5e-9
  let word = words[i]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qval find v(q$bit) at=$&t
    let expect = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let correct = correct + ((qval gt half) eq expect)
  end
  let i = i + 1
end

* Q THROUGH SLEEP AND WAKE
* Q holds 0x5a5a from each read before a sleep to the next rising edge, in four windows: through
* each sleep up to CE rising, and from CE rising to the edge of the first read. A bit counts if its
* Q stays within a quarter of the supply of its rail over the whole window.
compose from values 145e-9 $&ce_rise1 5325e-9 $&ce_rise2
compose until values $&ce_rise1 5270e-9 $&ce_rise2 10430e-9
let word = 23130
let excursion = 0
let i = 0
while i < 4
  let t0 = from[i]
  let t1 = until[i]
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qmin min v(q$bit) from=$&t0 to=$&t1
    meas tran qmax max v(q$bit) from=$&t0 to=$&t1
    let expect = floor(word / 2^$bit) - 2 * floor(word / 2^($bit + 1))
    let high = (supply - qmin gt qmax - supply) * (supply - qmin) + (supply - qmin le qmax - supply) * (qmax - supply)
    let low = (qmax gt -qmin) * qmax + (qmax le -qmin) * (-qmin)
    let away = expect * high + (1 - expect) * low
    let correct = correct + (away lt supply / 4)
    let excursion = (away gt excursion) * away + (away le excursion) * excursion
  end
  let i = i + 1
end
let excursion = excursion * 1e3
echo "q_hold_excursion_mv = $&excursion"
echo "bits_correct = $&correct"
.endc
.end
