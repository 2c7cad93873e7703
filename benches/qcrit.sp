critical charge of one bitcell, off-NMOS and off-PMOS strikes in both stored states
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bitcell.spice

.param stored=1 charge_n=0 charge_p=0
.param tau_rise=5p tau_fall=50p t_strike=0.35n
.param peak_n={charge_n * 1e-15 / (tau_fall - tau_rise)}
.param peak_p={charge_p * 1e-15 / (tau_fall - tau_rise)}
.csparam vdd_check={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* WORDLINE DRIVER
* The op point is a write of the stored value, and the wordline closes at 0.1 ns.
* 2 kohm stands for the on NMOS of a wordline driver.
vwl wl_drive 0 pwl(0 {vdd} 0.05n {vdd} 0.15n 0)
rwl wl_drive wl 2k
xcwl wl 0 cparasitic c=10f

* BITLINE DRIVERS
* After the write both bitlines return high through 1 kohm, as through an on precharge PMOS.
vbl bl_drive 0 pwl(0 {stored * vdd} 0.15n {stored * vdd} 0.25n {vdd})
vblb blb_drive 0 pwl(0 {(1 - stored) * vdd} 0.15n {(1 - stored) * vdd} 0.25n {vdd})
rbl bl_drive bl 1k
rblb blb_drive blb 1k
* 15 cells and the wire on each bitline
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

x1 bl blb wl vdd 0 bitcell

* STRIKES
* Each strike is a pair of exponential steps of opposite sign. The step with the short time
* constant leaves the struck node and the one with the long time constant returns, so the node
* loses peak * (exp(-t / tau_fall) - exp(-t / tau_rise)) with a charge of peak * (tau_fall - tau_rise).
* The off NMOS is below the node that holds 1, the off PMOS above the node that holds 0.
in_q_out   x1.q  0 exp(0 {peak_n * stored}       {t_strike} {tau_rise} 1 1)
in_q_back  0  x1.q exp(0 {peak_n * stored}       {t_strike} {tau_fall} 1 1)
in_qb_out  x1.qb 0 exp(0 {peak_n * (1 - stored)} {t_strike} {tau_rise} 1 1)
in_qb_back 0 x1.qb exp(0 {peak_n * (1 - stored)} {t_strike} {tau_fall} 1 1)
ip_q_in    vdd x1.q  exp(0 {peak_p * (1 - stored)} {t_strike} {tau_rise} 1 1)
ip_q_back  x1.q vdd  exp(0 {peak_p * (1 - stored)} {t_strike} {tau_fall} 1 1)
ip_qb_in   vdd x1.qb exp(0 {peak_p * stored}       {t_strike} {tau_rise} 1 1)
ip_qb_back x1.qb vdd exp(0 {peak_p * stored}       {t_strike} {tau_fall} 1 1)

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
let results = vector(4)
let slot = 0

* kind 0 is the off-NMOS strike, kind 1 the off-PMOS strike
foreach kind 0 1
  foreach state 0 1

    * BRACKET
    * Charges are counted in steps of 0.1 fC. For the first stored value upper bounds of 20, 40 and
    * 80 fC are tried above 0. The second starts 2 fC either side of the first one's result and
    * tries both ends before it bisects, which saves about one run in nine.
    if $state = 0
      let low = 0
      let high = 200
      let low_checked = 1
    else
      let first = floor(results[slot - 1] * 10 + 0.5)
      let low = first - 20
      let high = first + 20
      let low_checked = 0
      if low < 1
        let low = 0
        let low_checked = 1
      end
    end
    let bracketed = 0
    let runs = 0
    let probe = 0
    let upset = 0
    while runs < 16
      if bracketed = 0
        let probe = high
      end
      if bracketed = 1
        let probe = low
      end
      if bracketed = 2
        if high - low <= 1
          break
        end
        let probe = floor((low + high) / 2)
      end

      let charge = probe / 10
      alterparam stored = $state
      if $kind = 0
        alterparam charge_n = $&charge
        alterparam charge_p = 0
      else
        alterparam charge_n = 0
        alterparam charge_p = $&charge
      end
      let t_end = 0
      let held = -1
      reset
      save v(x1.q) v(x1.qb)
      tran 2p 1.15n

      * STATE CHECKS
      * A transient that failed or was cut short leaves t_end at 0 or early. The state before the strike is read at the last
      * point before 0.34 ns, without a measure, so that the log holds figures only.
      let t_end = time[length(time) - 1]
      if t_end < 1.149n
        echo "Error: the transient stopped at $&t_end s"
        quit 1
      end
      let early = time le 0.34n
      let index_before = floor(mean(early) * length(early) + 0.5) - 1
      if index_before < 10
        echo "Error: no cell state before the strike"
        quit 1
      end
      let q_before = v(x1.q)[index_before]
      let qb_before = v(x1.qb)[index_before]
      let q_after = v(x1.q)[length(time) - 1]
      let qb_after = v(x1.qb)[length(time) - 1]
      let held = (q_before - qb_before) * (2 * $state - 1)
      if held < 0.8 * supply
        echo "Error: the cell did not hold the stored $state before the strike"
        quit 1
      end

      * A cell still unresolved 0.8 ns after the strike counts as upset, to stay on the safe side.
      let kept = (q_after - qb_after) * (2 * $state - 1)
      if kept > 0.5 * supply
        let upset = 0
      else
        let upset = 1
      end

      if bracketed = 0
        if upset = 1
          if low_checked = 1
            let bracketed = 2
          else
            let bracketed = 1
          end
        else
          let low = high
          let low_checked = 1
          let high = 2 * high
          if high > 800
            echo "Error: no upset up to 80 fC for strike kind $kind with $state stored"
            quit 1
          end
        end
      else
        if bracketed = 1
          * an upset at the lower end sends the bisection back to 0
          if upset = 1
            let high = low
            let low = 0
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
      let runs = runs + 1
      destroy all
    end

    if high - low > 1
      echo "Error: bisection of strike kind $kind with $state stored did not converge"
      quit 1
    end
    * the lowest charge on the 0.1 fC grid that upsets the cell
    let results[slot] = high / 10
    let slot = slot + 1
  end
end

* RESULTS
let qcrit_n_q0 = results[0]
let qcrit_n_q1 = results[1]
let qcrit_p_q0 = results[2]
let qcrit_p_q1 = results[3]
let qcrit_n = qcrit_n_q0
if qcrit_n_q1 < qcrit_n_q0
  let qcrit_n = qcrit_n_q1
end
let qcrit_p = qcrit_p_q0
if qcrit_p_q1 < qcrit_p_q0
  let qcrit_p = qcrit_p_q1
end
echo "qcrit_n_q0_fc = $&qcrit_n_q0"
echo "qcrit_n_q1_fc = $&qcrit_n_q1"
echo "qcrit_p_q0_fc = $&qcrit_p_q0"
echo "qcrit_p_q1_fc = $&qcrit_p_q1"
echo "qcrit_n_fc = $&qcrit_n"
echo "qcrit_p_fc = $&qcrit_p"
.endc
.end
