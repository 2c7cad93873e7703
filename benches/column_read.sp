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
.options method=gear reltol=1e-4

* WORDLINE LOAD
* the access gates of one cell in each of the other 15 columns
.subckt wlload WL VDD VSS
xhigh VDD WL VDD VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xlow VDD WL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
.ends wlload

* SAE LOAD
* every gate on SAE in one sense amplifier, with its channel at the level it idles at
.subckt saeload SAE VDD VSS
xpiso VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpisob VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnfoot VSS SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpsaen sae_n SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnsaen sae_n SAE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xpqb VDD sae_n VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnqb VSS SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends saeload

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

* READ-DONE LATCH AND PHASE LOGIC
* done = CLK & (SAE | done), cleared by the low clock
xdonen done_n sae done clk vdd 0 sg13g2_o21ai_1
xdone done done_n vdd 0 sg13g2_inv_1
xrdn rd_n we done vdd 0 sg13g2_nor2_1
xwlenn wlen_n we done_n clk vdd 0 sg13g2_o21ai_1
xwlen wlen wlen_n vdd 0 sg13g2_inv_2
xrwlen rwlen clk rd_n vdd 0 sg13g2_and2_1
xpdly1 pre_d1 wlen_n vdd 0 sg13g2_buf_1
xpdly2 pre_d2 pre_d1 vdd 0 sg13g2_buf_1
xpren pre_n wlen_n pre_d2 vdd 0 sg13g2_nand2_2
xpre pre pre_n vdd 0 sg13g2_inv_4
xeq eq_n pre_n vdd 0 sg13g2_buf_4
xrpre rpre_n clk vdd 0 sg13g2_buf_2
xweni wen_i clk we vdd 0 sg13g2_and2_1
xwen wen wen_i vdd 0 sg13g2_buf_4
xwdeni wden_i wlen wen_i vdd 0 sg13g2_and2_1
xwden wden wden_i vdd 0 sg13g2_buf_4

* TIMER AND REPLICA COLUMN
xtimer rwlen rbl rwl sae vdd 0 timer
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
xcrbl rbl 0 cparasitic c=10f
xcrblb rblb 0 cparasitic c=10f
xcrwl rwl 0 cparasitic c=10f

* DATA COLUMN
xrowdec a a a a wlen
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
xcwl0 wl0 0 cparasitic c=10f
xcwl1 wl1 0 cparasitic c=10f
xcwl2 wl2 0 cparasitic c=10f
xcwl3 wl3 0 cparasitic c=10f
xcwl4 wl4 0 cparasitic c=10f
xcwl5 wl5 0 cparasitic c=10f
xcwl6 wl6 0 cparasitic c=10f
xcwl7 wl7 0 cparasitic c=10f
xcwl8 wl8 0 cparasitic c=10f
xcwl9 wl9 0 cparasitic c=10f
xcwl10 wl10 0 cparasitic c=10f
xcwl11 wl11 0 cparasitic c=10f
xcwl12 wl12 0 cparasitic c=10f
xcwl13 wl13 0 cparasitic c=10f
xcwl14 wl14 0 cparasitic c=10f
xcwl15 wl15 0 cparasitic c=10f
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
xprech bl blb pcb_bl pcb_blb eq_n vdd precharge
xwrite bl blb d pre wen wden 0 vdd pcb_bl pcb_blb vdd 0 writedrv
xcbl bl 0 cparasitic c=10f
xcblb blb 0 cparasitic c=10f

* SENSE AMPLIFIERS
* The other 15 columns load SAE with the gates of their sense amplifiers.
xsa bl blb sae wen q vdd 0 senseamp
xsal1 sae vdd 0 saeload
xsal2 sae vdd 0 saeload
xsal3 sae vdd 0 saeload
xsal4 sae vdd 0 saeload
xsal5 sae vdd 0 saeload
xsal6 sae vdd 0 saeload
xsal7 sae vdd 0 saeload
xsal8 sae vdd 0 saeload
xsal9 sae vdd 0 saeload
xsal10 sae vdd 0 saeload
xsal11 sae vdd 0 saeload
xsal12 sae vdd 0 saeload
xsal13 sae vdd 0 saeload
xsal14 sae vdd 0 saeload
xsal15 sae vdd 0 saeload
xcsae sae 0 cparasitic c=10f
xqload q_n q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

* INITIAL STATE
* Both tested rows and Q start opposite to what is first written and read.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd} v(q)=0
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
tran 0.5n 160n uic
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
echo "bits_correct = $&bits_correct"
echo "split_mv = $&split_mv"
echo "sae_ns = $&sae_ns"
.endc
.end
