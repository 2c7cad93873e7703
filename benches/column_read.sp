column read with replica timing, far and near cell, both data values
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/precharge.spice
.include ../cells/writedrv.spice
.include ../cells/rowdec.spice
.include ../cells/senseamp.spice
.include ../cells/timer.spice
* KLU gives the same figures as the default solver here, at about 10% less CPU time.
.options method=gear reltol=1e-4 klu

* WORDLINE LOAD
* the access gates of one cell in each of the other 15 columns
.subckt wlload WL VDD VSS
xhigh VDD WL VDD VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xlow VDD WL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
.ends wlload

* SENSE ENABLE LOAD
* every gate on SAE, SAEQ and SAEQ_N in one sense amplifier, with its channel at the level it
* idles at
.subckt saeload SAE SAEQ SAEQ_N VDD VSS
xpiso VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpisob VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnfoot VSS SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnsete VSS SAEQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpfbe VDD SAEQ VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xprste VDD SAEQ_N VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfbe VSS SAEQ_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends saeload

* SUPPLY
* The column is awake, so VDDP and VDD are both this supply.
vdd vdd 0 {vdd}

* STIMULUS
* 50 MHz, CLK high from 5 ns in each 20 ns cycle. Inputs change in the low phase.
* Cycles: write 1, read, write 0, read at row 15, then the same at row 0.
vclk clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vwe we_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
vd d_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0)
va a_in 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
xbclk clk clk_in vdd 0 sg13g2_buf_4
xbwe we we_in vdd 0 sg13g2_buf_2
xbd d d_in vdd 0 sg13g2_buf_2
xba a a_in vdd 0 sg13g2_buf_2

* CONTROL
* The access path of ctrl and the isolation gates of sleep, awake and with CE high. The input
* latches are left out, since every input changes only in the low phase.
xclkn clk_n clk vdd 0 sg13g2_inv_4
xclkb clk_b clk_n vdd 0 sg13g2_inv_2
xdonen done_n sae done clk_b vdd 0 sg13g2_o21ai_1
xdone done done_n vdd 0 sg13g2_inv_1
xacc acc clk_b vdd vdd 0 sg13g2_and2_1
xweni wen_i acc we vdd 0 sg13g2_and2_1
xrdn rd_n we done vdd 0 sg13g2_nor2_1
xwlenn wlen_n we done_n acc vdd 0 sg13g2_o21ai_1
xwlend wlen_d wlen_n vdd 0 sg13g2_buf_1
xwlen wlen wlen_d vdd 0 sg13g2_inv_2
xrwlen rwlen acc rd_n vdd 0 sg13g2_and2_1
xpdly1 pre_d1 wlen_d vdd 0 sg13g2_buf_1
xpdly2 path_off pre_d1 vdd 0 sg13g2_buf_1
xpren pre_n wlen_n path_off vdd 0 sg13g2_nand2_2
xpre pre pre_n vdd 0 sg13g2_inv_2
xwdeni wden_i wlen wen_i vdd vdd 0 sg13g2_and3_1
xwen wen wen_i vdd 0 sg13g2_buf_4
xwden wden wden_i vdd 0 sg13g2_buf_4
xwlate wen_late wen_i vdd 0 sg13g2_dlygate4sd3_1
xsisoi siso_i wen_i wen_late vdd 0 sg13g2_or2_1
xsiso siso siso_i vdd 0 sg13g2_buf_4
xeqi eq_n pre vdd vdd 0 sg13g2_nand2_2
xrprei rpre_n clk vdd vdd 0 sg13g2_and2_2

* CONTROL WIRES
xcpre_n pre_n 0 cparasitic c=10f
xceq_n eq_n 0 cparasitic c=10f
xcwen wen 0 cparasitic c=10f
xcwden wden 0 cparasitic c=10f
xcsiso siso 0 cparasitic c=10f
xcrpre_n rpre_n 0 cparasitic c=10f

* TIMER AND REPLICA COLUMN
xtimer rwlen rbl 0 vdd rwl sae kill_n saeq saeq_n vdd vdd 0 timer
xrprech rbl rblb rpre_n rpre_n rpre_n vdd precharge
xrl0 rbl rblb 0 vdd 0 replica
xrl1 rbl rblb 0 vdd 0 replica
xrl2 rbl rblb 0 vdd 0 replica
xrl3 rbl rblb 0 vdd 0 replica
xrl4 rbl rblb 0 vdd 0 replica
xrl5 rbl rblb 0 vdd 0 replica
xrl6 rbl rblb 0 vdd 0 replica
xrl7 rbl rblb 0 vdd 0 replica
xrl8 rbl rblb 0 vdd 0 replica
xrl9 rbl rblb 0 vdd 0 replica
xrl10 rbl rblb 0 vdd 0 replica
xrl11 rbl rblb 0 vdd 0 replica
xrl12 rbl rblb 0 vdd 0 replica
xrl13 rbl rblb 0 vdd 0 replica
xrl14 rbl rblb 0 vdd 0 replica
xrl15 rbl rblb 0 vdd 0 replica
xrp0 rbl rblb rwl vdd 0 replica
xrp1 rbl rblb rwl vdd 0 replica
xrp2 rbl rblb rwl vdd 0 replica
xrp3 rbl rblb rwl vdd 0 replica

* WIRE
* Extracted from the drawn array: RBL 17.3 fF, RBLB 10.5 fF, RWL 5.5 fF, and on each data line
* about 15.6 fF on BL, 15.1 fF on BLB and 19.7 fF on a wordline. The extracted cells carry
* 0.55 fF of BL, 0.52 fF of BLB and 1.3 fF of their wordline each, so only the rest is added.
xcrbl rbl 0 cparasitic c=17f
xcrblb rblb 0 cparasitic c=10f
xcrwl rwl 0 cparasitic c=5.5f

* DATA COLUMN
xrowdec a a a a wlen kill_n 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec
xcell0 bl blb wl0 vdd 0 bitcell
xcell1 bl blb wl1 vdd 0 bitcell
xcell2 bl blb wl2 vdd 0 bitcell
xcell3 bl blb wl3 vdd 0 bitcell
xcell4 bl blb wl4 vdd 0 bitcell
xcell5 bl blb wl5 vdd 0 bitcell
xcell6 bl blb wl6 vdd 0 bitcell
xcell7 bl blb wl7 vdd 0 bitcell
xcell8 bl blb wl8 vdd 0 bitcell
xcell9 bl blb wl9 vdd 0 bitcell
xcell10 bl blb wl10 vdd 0 bitcell
xcell11 bl blb wl11 vdd 0 bitcell
xcell12 bl blb wl12 vdd 0 bitcell
xcell13 bl blb wl13 vdd 0 bitcell
xcell14 bl blb wl14 vdd 0 bitcell
xcell15 bl blb wl15 vdd 0 bitcell
xcwl0 wl0 0 cparasitic c=18f
xcwl1 wl1 0 cparasitic c=18f
xcwl2 wl2 0 cparasitic c=18f
xcwl3 wl3 0 cparasitic c=18f
xcwl4 wl4 0 cparasitic c=18f
xcwl5 wl5 0 cparasitic c=18f
xcwl6 wl6 0 cparasitic c=18f
xcwl7 wl7 0 cparasitic c=18f
xcwl8 wl8 0 cparasitic c=18f
xcwl9 wl9 0 cparasitic c=18f
xcwl10 wl10 0 cparasitic c=18f
xcwl11 wl11 0 cparasitic c=18f
xcwl12 wl12 0 cparasitic c=18f
xcwl13 wl13 0 cparasitic c=18f
xcwl14 wl14 0 cparasitic c=18f
xcwl15 wl15 0 cparasitic c=18f
xwll0_0 wl0 vdd 0 wlload
xwll0_1 wl0 vdd 0 wlload
xwll0_2 wl0 vdd 0 wlload
xwll0_3 wl0 vdd 0 wlload
xwll0_4 wl0 vdd 0 wlload
xwll0_5 wl0 vdd 0 wlload
xwll0_6 wl0 vdd 0 wlload
xwll0_7 wl0 vdd 0 wlload
xwll0_8 wl0 vdd 0 wlload
xwll0_9 wl0 vdd 0 wlload
xwll0_10 wl0 vdd 0 wlload
xwll0_11 wl0 vdd 0 wlload
xwll0_12 wl0 vdd 0 wlload
xwll0_13 wl0 vdd 0 wlload
xwll0_14 wl0 vdd 0 wlload
xwll15_0 wl15 vdd 0 wlload
xwll15_1 wl15 vdd 0 wlload
xwll15_2 wl15 vdd 0 wlload
xwll15_3 wl15 vdd 0 wlload
xwll15_4 wl15 vdd 0 wlload
xwll15_5 wl15 vdd 0 wlload
xwll15_6 wl15 vdd 0 wlload
xwll15_7 wl15 vdd 0 wlload
xwll15_8 wl15 vdd 0 wlload
xwll15_9 wl15 vdd 0 wlload
xwll15_10 wl15 vdd 0 wlload
xwll15_11 wl15 vdd 0 wlload
xwll15_12 wl15 vdd 0 wlload
xwll15_13 wl15 vdd 0 wlload
xwll15_14 wl15 vdd 0 wlload
xcbl bl 0 cparasitic c=7f
xcblb blb 0 cparasitic c=7f
xprech bl blb pcb_bl pcb_blb eq_n vdd precharge
xwrite bl blb d pre_n wen wden 0 vdd vdd pcb_bl pcb_blb vdd vdd 0 writedrv

* SENSE AMPLIFIERS
* The other 15 columns load SAE, SAEQ and SAEQ_N with the gates of their sense amplifiers.
xsa bl blb sae siso saeq saeq_n q vdd vdd 0 senseamp
xsal1 sae saeq saeq_n vdd 0 saeload
xsal2 sae saeq saeq_n vdd 0 saeload
xsal3 sae saeq saeq_n vdd 0 saeload
xsal4 sae saeq saeq_n vdd 0 saeload
xsal5 sae saeq saeq_n vdd 0 saeload
xsal6 sae saeq saeq_n vdd 0 saeload
xsal7 sae saeq saeq_n vdd 0 saeload
xsal8 sae saeq saeq_n vdd 0 saeload
xsal9 sae saeq saeq_n vdd 0 saeload
xsal10 sae saeq saeq_n vdd 0 saeload
xsal11 sae saeq saeq_n vdd 0 saeload
xsal12 sae saeq saeq_n vdd 0 saeload
xsal13 sae saeq saeq_n vdd 0 saeload
xsal14 sae saeq saeq_n vdd 0 saeload
xsal15 sae saeq saeq_n vdd 0 saeload
xcsae sae 0 cparasitic c=10f
xcsaeq saeq 0 cparasitic c=10f
xcsaeq_n saeq_n 0 cparasitic c=10f
xqload q_n q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

* INITIAL STATE
* Both tested rows and Q start opposite to what is first written and read.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(xsa.hold_n)={vdd} v(xsa.hold)=0 v(q)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd}

.control
set num_threads=1
save vdd clk sae bl blb q
* The operating point of the whole column fails at ss_cold for some seeds, so the run starts from
* the initial conditions with every other node at ground, and the low phase before the first edge
* precharges the bitlines.
* A max step of 2 ns and the points that the edges force leave both printed figures as they
* were at a max step of 0.5 ns. A looser reltol moved the split by 2 mV and SAE by 4 ps.
tran 1n 160n 0 2n uic
let half = v(vdd)[0]/2
let bits_correct = 0
let split_mv = 10000
let sae_ns = 0

* READS
* Each read is checked at the end of its cycle and again after the next one,
* so Q must also hold through a write.
let expect = vector(4)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let n = 0
while n < 4
  let start = 20n + 40n*n
  let tread = start + 19.5n
  let thold = start + 39.5n
  let value = expect[n]
  meas tran blval find v(bl) when v(sae)=$&half rise=1 td=$&start
  meas tran blbval find v(blb) when v(sae)=$&half rise=1 td=$&start
  meas tran tsae trig v(clk) val=$&half rise=1 td=$&start targ v(sae) val=$&half rise=1 td=$&start
  meas tran qread find v(q) at=$&tread
  if n < 3
    meas tran qhold find v(q) at=$&thold
  else
    let qhold = qread
  end
  if value = 1
    let split = (blval - blbval)*1e3
    if (qread > 0.8*v(vdd)[0]) & (qhold > 0.8*v(vdd)[0])
      let bits_correct = bits_correct + 1
    end
  else
    let split = (blbval - blval)*1e3
    if (qread < 0.2*v(vdd)[0]) & (qhold < 0.2*v(vdd)[0])
      let bits_correct = bits_correct + 1
    end
  end
  if split < split_mv
    let split_mv = split
  end
  if tsae*1e9 > sae_ns
    let sae_ns = tsae*1e9
  end
  let n = n + 1
end

* FIGURES
* rounded to 1 mV and 10 ps, the precision at which the solver settings above were checked
let split_mv = floor(split_mv + 0.5)
let sae_ns = floor(sae_ns*100 + 0.5)/100
echo "bits_correct = $&bits_correct"
echo "split_mv = $&split_mv"
echo "sae_ns = $&sae_ns"
.endc
.end
