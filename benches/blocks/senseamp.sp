sense amplifier and Q hold: sense time, end of read, write and sleep at ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../cells/senseamp.spice
.param vdd=1.08
.param split=0.12
.temp -40
.options method=gear reltol=1e-4

* SUPPLIES
* VDDP falls to 0 V over 1 us and sits there, once with Q at 0 and once with Q at 1.
vdd vdd 0 {vdd}
vddp vddp 0 pwl(0 {vdd} 26n {vdd} 1026n 0 1526n 0 1626n {vdd} 1730n {vdd} 2730n 0 3240n 0)

* BITLINES
* Reads at 1, 4, 7, 10, 13 and 21 ns give 1 0 0 1 1 0, and the read at 1710 ns after the
* first sleep gives 1. The write at 16 ns takes BL to ground with SISO high. In each sleep,
* 100 ns into the fall of VDDP, SAE pulses with the bitline that would write the other value
* into Q at ground.
vbl bl_source 0 pwl(0 {vdd} 4n {vdd} 4.5n {vdd-split} 5.5n {vdd-split} 5.7n {vdd}
+ 7n {vdd} 7.5n {vdd-split} 8.5n {vdd-split} 8.7n {vdd}
+ 16.5n {vdd} 16.6n 0 18n 0 18.5n {vdd}
+ 21n {vdd} 21.5n {vdd-split} 22.5n {vdd-split} 22.7n {vdd}
+ 1830n {vdd} 1830.5n 0 1850n 0 1850.5n {vdd})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-split} 2.5n {vdd-split} 2.7n {vdd}
+ 10n {vdd} 10.5n {vdd-split} 11.5n {vdd-split} 11.7n {vdd}
+ 13n {vdd} 13.5n {vdd-split} 14.5n {vdd-split} 14.7n {vdd}
+ 126n {vdd} 126.5n 0 146n 0 146.5n {vdd}
+ 1710n {vdd} 1710.5n {vdd-split} 1711.5n {vdd-split} 1711.7n {vdd})
rbl bl_source bl 2k
rblb blb_source blb 2k
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* ENABLES
* SAEQ and SAEQ_N come from the SAE source through gates on VDD, held idle by awake. Q falls
* later by as much as SAEQ_N falls later, and here SAEQ_N falls 0.16 ns after SAE.
vsae sae_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0
+ 4.5n 0 4.6n {vdd} 6n {vdd} 6.1n 0 7.5n 0 7.6n {vdd} 9n {vdd} 9.1n 0
+ 10.5n 0 10.6n {vdd} 12n {vdd} 12.1n 0 13.5n 0 13.6n {vdd} 15n {vdd} 15.1n 0
+ 21.5n 0 21.6n {vdd} 23n {vdd} 23.1n 0
+ 126.5n 0 126.6n {vdd} 146n {vdd} 146.1n 0
+ 1710.5n 0 1710.6n {vdd} 1712n {vdd} 1712.1n 0
+ 1830.5n 0 1830.6n {vdd} 1850n {vdd} 1850.1n 0)
vsiso siso_in 0 pwl(0 0 16n 0 16.1n {vdd} 19.5n {vdd} 19.6n 0)
vawake awake_in 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 1700n 0 1700.1n {vdd} 1720n {vdd} 1720.1n 0)
xbsae sae sae_in vddp 0 sg13g2_buf_16
xbsiso siso siso_in vddp 0 sg13g2_buf_4
xbawake awake awake_in vdd 0 sg13g2_buf_1
xnsaeq saeq_x sae_in awake vdd 0 sg13g2_nand2_2
xasaeq saeq_y sae_in awake vdd 0 sg13g2_and2_2
xbsaeq saeq saeq_x vdd 0 sg13g2_inv_8
xbsaeqn saeq_n saeq_y vdd 0 sg13g2_inv_8

* OTHER 15 COLUMNS AND WIRE
xcsae sae 0 cparasitic c=120f
xcsiso siso 0 cparasitic c=50f
xcsaeq saeq 0 cparasitic c=40f
xcsaeqn saeq_n 0 cparasitic c=70f

xdut bl blb sae siso saeq saeq_n q vddp vdd 0 senseamp

* OUTPUT LOAD
xload qo q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

.control
set num_threads=1
save vdd vddp sae saeq_n q xdut.sn xdut.snb xdut.set xdut.rst
tran 10p 26n
let supply = v(vdd)[0]
let half = supply/2

* SENSE TIME
meas tran t_fall trig v(sae) val=$&half td=4n rise=1 targ v(q) val=$&half td=4n fall=1
meas tran t_rise trig v(sae) val=$&half td=10n rise=1 targ v(q) val=$&half td=10n rise=1
meas tran t_saeq_n trig v(sae) val=$&half td=4n rise=1 targ v(saeq_n) val=$&half td=4n fall=1
let sense_q0_ns = t_fall*1e9
let sense_q1_ns = t_rise*1e9
let saeq_n_lag_ns = t_saeq_n*1e9

* READS
* Q is held from 2 ns after each read starts to 0.5 ns after the next one starts, when SAE
* rises. The first nanosecond of that is the end of the read.
compose starts values 1n 4n 7n 10n 13n 21n 25n
compose expect values 1 0 0 1 1 0
let reads_correct = 0
let kick = 0
let above = 0
let below = 0
let bump = 0
let k = 0
while k < length(expect)
  let t_sense = starts[k] + 0.5n
  let t_end = starts[k] + 2n
  let t_kick = starts[k] + 3n
  let t_next = starts[k + 1] + 0.5n
  meas tran q_held find v(q) at=$&t_end
  meas tran q_high max v(q) from=$&t_end to=$&t_kick
  meas tran q_low min v(q) from=$&t_end to=$&t_kick
  meas tran q_top max v(q) from=$&t_end to=$&t_next
  meas tran q_bottom min v(q) from=$&t_end to=$&t_next
  meas tran q_read_top max v(q) from=$&t_sense to=$&t_end
  meas tran q_read_bottom min v(q) from=$&t_sense to=$&t_end
  let reads_correct = reads_correct + ((q_held gt half) eq expect[k])
  if q_high - q_held > kick
    let kick = q_high - q_held
  end
  if q_held - q_low > kick
    let kick = q_held - q_low
  end
  if q_top - supply > above
    let above = q_top - supply
  end
  if -q_bottom > below
    let below = -q_bottom
  end
  if q_read_top - supply > bump
    let bump = q_read_top - supply
  end
  if -q_read_bottom > bump
    let bump = -q_read_bottom
  end
  let k = k + 1
end
let q_kick_mv = kick*1e3
let excursion = above
if below > excursion
  let excursion = below
end
let q_excursion_mv = excursion*1e3
let q_transition_mv = bump*1e3

* WRITE WITH SISO HIGH
meas tran q_before find v(q) at=16n
meas tran q_write_high max v(q) from=16n to=21n
meas tran q_write_low min v(q) from=16n to=21n
meas tran sn_low min v(xdut.sn) from=16n to=21n
meas tran snb_low min v(xdut.snb) from=16n to=21n
let move = q_write_high - q_before
if q_before - q_write_low > move
  let move = q_before - q_write_low
end
let write_q_move_mv = move*1e3
let lowest = sn_low
if snb_low < lowest
  let lowest = snb_low
end
let write_sense_min_mv = lowest*1e3

echo "sense_q0_ns = $&sense_q0_ns"
echo "sense_q1_ns = $&sense_q1_ns"
echo "saeq_n_lag_ns = $&saeq_n_lag_ns"
echo "q_kick_mv = $&q_kick_mv"
echo "q_excursion_mv = $&q_excursion_mv"
echo "q_transition_mv = $&q_transition_mv"
echo "write_q_move_mv = $&write_q_move_mv"
echo "write_sense_min_mv = $&write_sense_min_mv"

* SLEEP
tran 10p 3240n 0 1n
meas tran q_sleep0 find v(q) at=25n
meas tran q_sleep0_high max v(q) from=25n to=1700n
meas tran q_sleep0_low min v(q) from=25n to=1700n
meas tran q_wake find v(q) at=1713n
meas tran q_sleep1 find v(q) at=1720n
meas tran q_sleep1_high max v(q) from=1720n to=3240n
meas tran q_sleep1_low min v(q) from=1720n to=3240n
meas tran set_asleep max v(xdut.set) from=126n to=147n
meas tran rst_asleep max v(xdut.rst) from=1830n to=1851n
let reads_correct = tran1.reads_correct + (q_wake gt tran1.half)
compose moves values q_sleep0_high-q_sleep0 q_sleep0-q_sleep0_low q_sleep1_high-q_sleep1 q_sleep1-q_sleep1_low
let sleep_q_move_mv = vecmax(moves)*1e3
let detector = set_asleep
if rst_asleep < detector
  let detector = rst_asleep
end
let sleep_detector_mv = detector*1e3
echo "reads_correct = $&reads_correct"
echo "sleep_q_move_mv = $&sleep_q_move_mv"
echo "sleep_detector_mv = $&sleep_detector_mv"
.endc
.end
