sense amplifier offset, found by bisection of a static bitline split
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/senseamp.spice
.csparam vdd_check={vdd}
.param dv=0

* SUPPLY
vdd vdd 0 {vdd}

* BITLINES
* BLB stays at VDD and BL settles dv below it before SAE, as in a read of 0.
vbl bl 0 pwl(0 {vdd} 0.1n {vdd} 0.2n {vdd - dv})
vblb blb 0 {vdd}

* CONTROLS
* The isolation stays on until SAE, and the capture stacks stay off.
vsiso siso 0 0
vsae sae 0 pwl(0 0 0.5n 0 0.6n {vdd})
vsaeq saeq 0 0
vsaeq_n saeq_n 0 {vdd}

x1 bl blb sae siso saeq saeq_n q vdd vdd 0 senseamp

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(x1.sn) v(x1.snb)

* BISECTION
* sn below snb at the end means the latch read BL as the low side. Near the flip point the
* latch resolves late, so only the sign of the difference is taken.
let low = -0.1
let high = 0.1
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 2p 1.2n
  let end_time = time[length(time) - 1]
  if end_time < 1.19n
    echo "Error: the transient stopped at $&end_time s"
    quit 1
  end
  meas tran sn_end find v(x1.sn) at=1.2n
  meas tran snb_end find v(x1.snb) at=1.2n
  if sn_end < snb_end
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
