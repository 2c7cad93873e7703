critical charge of the periphery latches in their holding states, one latch kind a run
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/senseamp.spice
.include ../cells/ctrl.spice
.include ../cells/sleep.spice

.param stored=1 charge_n=0 charge_p=0
.param tau_rise=5p tau_fall=50p t_strike=0.35n
.param peak_n={charge_n * 1e-15 / (tau_fall - tau_rise)}
.param peak_p={charge_p * 1e-15 / (tau_fall - tau_rise)}
.csparam vdd_check={vdd}
.csparam kind_check={kind}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* STATE FORCE
* Conductances to the stored levels, faded out before the strike, so that the operating point
* starts the latch in the wanted state while its enables are already at their holding levels.
vforce force 0 pwl(0 1 0.1n 1 0.15n 0)
bforce_a 0 a i = ({stored * vdd} - v(a)) * v(force) * 1m
bforce_b 0 b i = ({(1 - stored) * vdd} - v(b)) * v(force) * 1m

* STRIKES
* As in the qcrit bench: two exponential steps of opposite sign, peak * (tau_fall - tau_rise) of
* charge. Node a holds stored and node b its inverse. The off NMOS is below the node that holds 1,
* the off PMOS above the node that holds 0.
in_a_out   a 0 exp(0 {peak_n * stored}       {t_strike} {tau_rise} 1 1)
in_a_back  0 a exp(0 {peak_n * stored}       {t_strike} {tau_fall} 1 1)
in_b_out   b 0 exp(0 {peak_n * (1 - stored)} {t_strike} {tau_rise} 1 1)
in_b_back  0 b exp(0 {peak_n * (1 - stored)} {t_strike} {tau_fall} 1 1)
ip_a_in    vdd a exp(0 {peak_p * (1 - stored)} {t_strike} {tau_rise} 1 1)
ip_a_back  a vdd exp(0 {peak_p * (1 - stored)} {t_strike} {tau_fall} 1 1)
ip_b_in    vdd b exp(0 {peak_p * stored}       {t_strike} {tau_rise} 1 1)
ip_b_back  b vdd exp(0 {peak_p * stored}       {t_strike} {tau_fall} 1 1)

* Q HOLD LATCH, AWAKE (0) AND ASLEEP WITH VDDP DOWN (1)
* One sense amplifier between reads: SAE low, bitlines precharged, SAEQ low and SAEQ_N high from
* drivers on VDD like the timer's, the other 15 columns as wire load, Q into a kit inverter and
* 10 fF. Asleep, VDDP and the bitlines are at ground.
.if (kind < 2)
.param awake={kind == 0 ? 1 : 0}
vvddp vddp 0 {awake * vdd}
vbl bl_source 0 {awake * vdd}
rbl bl_source bl 2k
rblb bl_source blb 2k
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f
xbsae sae vss vddp 0 sg13g2_buf_16
xbsiso siso vss vddp 0 sg13g2_buf_4
xbsaeq saeq vdd vdd 0 sg13g2_inv_2
xbsaeqn saeq_n vss vdd 0 sg13g2_inv_2
xcsae sae 0 cparasitic c=120f
xcsaeq saeq 0 cparasitic c=40f
xcsaeqn saeq_n 0 cparasitic c=70f
xsa bl blb sae siso saeq saeq_n q vddp vdd 0 senseamp
xload qo q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f
va a xsa.hold 0
vb b xsa.hold_n 0
.endif

* INPUT LATCH OF A, D, WE OR TM_WW, CLK HIGH (2)
* The latch gate pair is driven as in ctrl, with the other 21 latches as wire load, and the input
* has already changed to the other value. Q drives a write driver's data gates.
.if (kind == 2)
xlatg lat_g vdd vdd vdd 0 sg13g2_nor2b_2
xlatgn lat_gn lat_g vdd 0 sg13g2_inv_2
xclatg lat_g 0 cparasitic c=40f
xclatgn lat_gn 0 cparasitic c=40f
vd d 0 {(1 - stored) * vdd}
xlatch q d lat_g lat_gn vdd 0 ctrl_latch
xload qo q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=4f
va a q 0
vb b xlatch.store 0
.endif

* READ-DONE LATCH, CLK HIGH (3)
* With 1 stored the latch holds between SAE and the falling edge of CLK, with 0 from the rising
* edge to SAE. SAE is held low by the timer's driver, here a kit buffer.
.if (kind == 3)
xclkb clk_b vss vdd 0 sg13g2_inv_2
xbsae sae vss vdd 0 sg13g2_buf_16
xcsae sae 0 cparasitic c=120f
xdone done done_n sae clk_b vdd 0 ctrl_done
xrdn rd_n vss done vdd 0 sg13g2_nor2_1
xwlenn wlen_n vss done_n vdd vdd 0 sg13g2_o21ai_1
va a done 0
vb b done_n 0
.endif

* CE LATCH, ASLEEP (4) AND AWAKE WITH CLK HIGH (5), AND THE SLEEP STATE, ASLEEP (6)
* The whole sleep block with the periphery on VDDP as a resistor. Asleep, CE and CLK are low, the
* signals from ctrl are at ground with VDDP, and the sleep state is started asleep. Awake, CLK is
* high, CE has already changed to the other value, PATH_OFF is low during an access and high
* otherwise, and the sleep state is started awake.
.if (kind >= 4)
.param awake={kind == 5 ? 1 : 0}
vclk clk 0 {awake * vdd}
vce ce 0 {awake * (1 - stored) * vdd}
vpath path_off 0 {awake * (1 - stored) * vdd}
vpre pre 0 0
xlatg lat_g clk path_off vddp 0 sg13g2_nor2b_2
xsl clk ce lat_g path_off pre ce_r iso iso_n eq_n rpre_n vddp vdd 0 sleep
rvddp vddp 0 10k
xacc acc vss ce_r vddp 0 sg13g2_and2_1
xcce_r ce_r 0 cparasitic c=5f
.endif
.if (kind == 4 || kind == 5)
bforce_s 0 xsl.slp i = ({1 - awake} * vdd - v(xsl.slp)) * v(force) * 1m
va a ce_r 0
vb b xsl.ce_s 0
.endif
.if (kind == 6)
va a xsl.slp 0
vb b xsl.slp_n 0
.endif

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
let kind = kind_check

* KINDS
* Each kind names its figure and the stored values it can hold.
set label = qhold
set figname = strike_qhold_fc
let state_first = 0
let state_last = 1
if kind = 1
  set label = qhold_asleep
  set figname = strike_qhold_asleep_fc
end
if kind = 2
  set label = input
  set figname = strike_input_fc
end
if kind = 3
  set label = read_done
  set figname = strike_read_done_fc
end
if kind = 4
  set label = ce_asleep
  set figname = strike_ce_asleep_fc
  let state_last = 0
end
if kind = 5
  set label = ce_awake
  set figname = strike_ce_awake_fc
end
if kind = 6
  set label = sleep_state
  set figname = strike_sleep_state_fc
  let state_first = 1
end

* CHARGES
* Charges are counted in steps of 0.1 fC up to a ceiling of 40 fC, four times the bar. The first
* strike brackets from 20 fC and bisects. Every later strike is tried first at the lowest charge
* found so far and bisected only if that upsets it, since only the lowest one is the figure.
let ceiling = 400
let lowest = ceiling
let results = vector(4) * 0 - 1
let slot = 0

* kind 0 of strike is the off-NMOS strike, kind 1 the off-PMOS strike
foreach strike 0 1
  let state = state_first
  while state <= state_last
    if lowest = ceiling
      let low = 0
      let high = 200
      let bracketed = 0
    else
      let low = 0
      let high = lowest
      let bracketed = 1
    end
    let runs = 0
    let probe = 0
    let upset = 0
    let above = 0
    while runs < 16
      if bracketed < 2
        let probe = high
      else
        if high - low <= 1
          break
        end
        let probe = floor((low + high) / 2)
      end

      let charge = probe / 10
      alterparam stored = $&state
      if $strike = 0
        alterparam charge_n = $&charge
        alterparam charge_p = 0
      else
        alterparam charge_n = 0
        alterparam charge_p = $&charge
      end
      reset
      save v(a) v(b)
      tran 10p 1.15n

      * STATE CHECKS
      * A transient that stopped early fails the run. The state before the strike is read at the
      * last point before 0.34 ns, without a measure, so that the log holds figures only.
      let t_end = time[length(time) - 1]
      if t_end < 1.149n
        echo "Error: the transient stopped at $&t_end s"
        quit 1
      end
      let early = time le 0.34n
      let index_before = floor(mean(early) * length(early) + 0.5) - 1
      if index_before < 5
        echo "Error: no latch state before the strike"
        quit 1
      end
      let held = (v(a)[index_before] - v(b)[index_before]) * (2 * state - 1)
      if held < 0.8 * supply
        echo "Error: latch $label did not hold $&state before the strike"
        quit 1
      end

      * A latch still unresolved 0.8 ns after the strike counts as upset.
      let kept = (v(a)[length(time) - 1] - v(b)[length(time) - 1]) * (2 * state - 1)
      if kept > 0.5 * supply
        let upset = 0
      else
        let upset = 1
      end
      destroy all
      let runs = runs + 1

      if bracketed = 0
        if upset = 1
          let bracketed = 2
        else
          let low = high
          let high = 2 * high
          if high > ceiling
            let above = 1
            break
          end
        end
      else
        if bracketed = 1
          if upset = 0
            let above = 1
            break
          end
          let bracketed = 2
        else
          if upset = 1
            let high = probe
          else
            let low = probe
          end
        end
      end
    end

    if above = 0
      if high - low > 1
        echo "Error: bisection of strike $strike on $label with $&state stored did not converge"
        quit 1
      end
      let results[slot] = high / 10
      let lowest = high
    end
    if above = 0
      let result = results[slot]
      echo "strike $strike, stored $&state: $&result fC, $&runs runs"
    else
      let result = lowest / 10
      echo "strike $strike, stored $&state: no upset up to $&result fC, $&runs runs"
    end
    let slot = slot + 1
    let state = state + 1
  end
end

* RESULTS
* The figure is the lowest charge that upsets the latch, or the ceiling if none did.
let figure = lowest / 10
echo "$figname = $&figure"
.endc
.end
