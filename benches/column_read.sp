column read of the far cell with replica timing, both data values
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/precharge.spice
.include ../cells/writedrv.spice
.include ../cells/senseamp.spice
.include ../cells/timer.spice
* KLU gives the same figures as the default solver here, at about 10% less CPU time. Gear
* stopped with a time step too small on a clock edge at tt for one mismatch seed (24); trap runs
* it through (doc/notes/convergence.md).
.options method=trap reltol=1e-4 klu

* SUPPLY
* The column is awake, so VDDP and VDD are both this supply.
vdd vdd 0 {vdd}

* STIMULUS
* 50 MHz, CLK high from 5 ns in each 20 ns cycle. Inputs change in the low phase.
* Cycles: read, read, write 0, read, read, all at row 15.
vclk clk_in 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vwe we_in 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vd d_in 0 0
* The clock driver is a _8 with 50 fF on its output, as in the macro decks' harness: behind a
* bare _4, two seeds at tt stopped with a time step too small at its inner node at 65 ns
* (doc/notes/convergence.md).
xbclk clk clk_in vdd 0 sg13g2_buf_8
xcclk clk 0 cparasitic c=50f
xbwe we we_in vdd 0 sg13g2_buf_2
xbd d d_in vdd 0 sg13g2_buf_2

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
xrwlen rwlen wlen rd_n vdd 0 sg13g2_and2_1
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
xrp0 rbl rblb rwl vdd 0 replica
xrp1 rbl rblb rwl vdd 0 replica
xrp2 rbl rblb rwl vdd 0 replica
xrp3 rbl rblb rwl vdd 0 replica

* REPLICA LOAD CELLS
* Loads that only need their summed gate and junction charge are lumped here and below, since
* mismatch on them does not reach the read. Each lumped device is one finger of the summed
* width: with ng set to the device count, the kit's model gave 13 to 26% less gate charge than
* the separate devices, and one wide finger came within 2%.
* The access devices of the 16 load cells sit with their storage node on the rail it holds
* (q at 0, qb at VDD), and their wordline is grounded.
xrlbl rbl 0 0 0 sg13_lv_nmos w=5.28u l=0.13u ng=1 ad=1.792p as=1.792p pd=21.44u ps=21.44u
xrlblb rblb 0 vdd 0 sg13_lv_nmos w=5.28u l=0.13u ng=1 ad=1.792p as=1.792p pd=21.44u ps=21.44u

* WIRE
* Extracted from the drawn array: RBL 17.3 fF, RBLB 10.5 fF, RWL 5.5 fF, and on each data line
* about 15.6 fF on BL, 15.1 fF on BLB and 19.7 fF on a wordline. The extracted cells carry
* 0.55 fF of BL, 0.52 fF of BLB and 1.3 fF of their wordline each, so only the rest is added.
xcrbl rbl 0 cparasitic c=17f
xcrblb rblb 0 cparasitic c=10f
xcrwl rwl 0 cparasitic c=5.5f

* ROW 15 DECODE PATH
* Copied from rowdec for A = 15, with the address inputs tied high. The other decoded paths
* stay off through the run, so only the gates that they hang on WLEN, plo3, phi3 and KILL_N
* are kept, each group as one device of the summed width (below). Sizes and junctions follow
* cells/rowdec.spice.
* Every decoder device takes pre_layout=0, as in the extracted netlist, since the kit's default
* adds its own estimate of the wiring to the gate overlap and the wire is added below. With the
* default this copy was 23% slower than the extracted decoder under the wordline bench's load
* (393 against 320 ps at tt).
xpplo3a plo3_n wlen vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u pre_layout=0
xpplo3b plo3_n vdd vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u pre_layout=0
xpplo3c plo3_n vdd vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u pre_layout=0
xnplo3a plo3_n wlen plo3_x 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u pre_layout=0
xnplo3b plo3_x vdd plo3_y 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u pre_layout=0
xnplo3c plo3_y vdd 0 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u pre_layout=0
xpplo3o plo3 plo3_n vdd vdd sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u pre_layout=0
xnplo3o plo3 plo3_n 0 0 sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u pre_layout=0
xpphi3a phi3_n wlen vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u pre_layout=0
xpphi3b phi3_n vdd vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u pre_layout=0
xpphi3c phi3_n vdd vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u pre_layout=0
xnphi3a phi3_n wlen phi3_x 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u pre_layout=0
xnphi3b phi3_x vdd phi3_y 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u pre_layout=0
xnphi3c phi3_y vdd 0 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u pre_layout=0
xpphi3o phi3 phi3_n vdd vdd sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u pre_layout=0
xnphi3o phi3 phi3_n 0 0 sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u pre_layout=0
xpw15a wl15_n plo3 vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u pre_layout=0
xpw15b wl15_n phi3 vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u pre_layout=0
xpw15k wl15_n kill_n vdd vdd sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u pre_layout=0
xnw15a wl15_n plo3 wl15_x 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u pre_layout=0
xnw15b wl15_x phi3 wl15_y 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u pre_layout=0
xnw15k wl15_y kill_n 0 0 sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u pre_layout=0
xpw15o wl15 wl15_n vdd vdd sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u pre_layout=0
xnw15o wl15 wl15_n 0 0 sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u pre_layout=0
xcl15 wl15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u pre_layout=0

* OFF DECODE PATHS
* WLEN: the first input of the six other predecoders. Their output node stays high and the
* node below the input floats, on the junctions of the next NMOS in the stack.
xpwlenl vdd wlen vdd vdd sg13_lv_pmos w=7.32u l=0.13u ng=1 ad=2.4888p as=1.3908p pd=18.72u ps=9.6u pre_layout=0
xnwlenl vdd wlen wlen_x 0 sg13_lv_nmos w=6.96u l=0.13u ng=1 ad=2.3664p as=1.3224p pd=18u ps=9.24u pre_layout=0
xnwlenx wlen_x 0 0 0 sg13_lv_nmos w=6.96u l=0.13u ng=1 ad=1.3224p as=1.3224p pd=9.24u ps=9.24u pre_layout=0
* plo3: the first input of the drivers of rows 3, 7 and 11, whose second input is low
xpplo3l vdd plo3 vdd vdd sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=1.2444p as=0.6954p pd=9.36u ps=4.8u pre_layout=0
xnplo3l vdd plo3 plo3_l 0 sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=1.1832p as=0.6612p pd=9u ps=4.62u pre_layout=0
xnplo3m plo3_l 0 0 0 sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.6612p as=0.6612p pd=4.62u ps=4.62u pre_layout=0
* phi3: the second input of the drivers of rows 12, 13 and 14, whose first input is low
xpphi3l vdd phi3 vdd vdd sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.6954p as=0.6954p pd=4.8u ps=4.8u pre_layout=0
xnphi3l phi3_l phi3 0 0 sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.6612p as=0.6612p pd=4.62u ps=4.62u pre_layout=0
xnphi3m vdd 0 phi3_l 0 sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=1.1832p as=0.6612p pd=9u ps=4.62u pre_layout=0
* KILL_N: the third input of the 15 other drivers, whose NMOS sits on ground
xpkilll vdd kill_n vdd vdd sg13_lv_pmos w=18.3u l=0.13u ng=1 ad=3.477p as=6.222p pd=24u ps=46.8u pre_layout=0
xnkilll 0 kill_n 0 0 sg13_lv_nmos w=17.4u l=0.13u ng=1 ad=3.306p as=5.916p pd=23.1u ps=45u pre_layout=0

* DECODER WIRE
* Extracted from the drawn row decoder (build/extracted/rowdec.spice), each net's capacitance to
* all other nets taken to ground. Most of it is to nets that hold still through the access.
xcwlen wlen 0 cparasitic c=35.7f
xcplo3_n plo3_n 0 cparasitic c=2.8f
xcphi3_n phi3_n 0 cparasitic c=2.8f
xcplo3 plo3 0 cparasitic c=20.5f
xcphi3 phi3 0 cparasitic c=29.8f
xckill_n kill_n 0 cparasitic c=39.8f
xcwl15_n wl15_n 0 cparasitic c=2.6f
xcwl15d wl15 0 cparasitic c=2.6f

* WORDLINE
xcwl15 wl15 0 cparasitic c=18f
* The access gates of row 15 in the other 15 columns, half seen from a high node and half from
* a low one.
xwlhigh vdd wl15 vdd 0 sg13_lv_nmos w=4.95u l=0.13u ng=1 ad=1.68p as=1.68p pd=20.1u ps=20.1u
xwllow vdd wl15 0 0 sg13_lv_nmos w=4.95u l=0.13u ng=1 ad=1.68p as=1.68p pd=20.1u ps=20.1u

* DATA COLUMN
xcell15 bl blb wl15 vdd 0 bitcell
xcbl bl 0 cparasitic c=7f
xcblb blb 0 cparasitic c=7f
xprech bl blb pcb_bl pcb_blb eq_n vdd precharge
xwrite bl blb d pre wen wden 0 vdd vdd pcb_bl pcb_blb vdd vdd 0 writedrv

* OTHER ROWS
* The 15 other cells of the column, as the access devices that the bitlines see, one device of
* the summed width for each stored value (8 holding 0, 7 holding 1). Their wordlines stay low
* through the run. The extracted cells' own bitline capacitance, all of it to nodes that do
* not move, is added as it was extracted, so it does not follow the cparasitic corner.
xrowbl0 bl 0 0 0 sg13_lv_nmos w=2.64u l=0.13u ng=1 ad=0.8976p as=0.8976p pd=10.72u ps=10.72u
xrowbl1 bl 0 vdd 0 sg13_lv_nmos w=2.31u l=0.13u ng=1 ad=0.7854p as=0.7854p pd=9.38u ps=9.38u
xrowblb0 blb 0 vdd 0 sg13_lv_nmos w=2.64u l=0.13u ng=1 ad=0.8976p as=0.8976p pd=10.72u ps=10.72u
xrowblb1 blb 0 0 0 sg13_lv_nmos w=2.31u l=0.13u ng=1 ad=0.7854p as=0.7854p pd=9.38u ps=9.38u
crowbl bl 0 8.24f
crowblb blb 0 7.79f

* SENSE AMPLIFIER
xsa bl blb sae siso saeq saeq_n q vdd vdd 0 senseamp
xcsae sae 0 cparasitic c=10f
xcsaeq saeq 0 cparasitic c=10f
xcsaeq_n saeq_n 0 cparasitic c=10f
xqload q_n q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

* SENSE ENABLE LOAD
* The gates of the other 15 sense amplifiers on SAE, SAEQ and SAEQ_N, with the channel at the
* level it idles at, one device of the summed width for each kind.
xsaliso vdd sae vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=80.4u ps=80.4u
xsalfoot 0 sae 0 0 sg13_lv_nmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=70.2u ps=70.2u
xsalsete 0 saeq 0 0 sg13_lv_nmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=40.2u ps=40.2u
xsalfbe vdd saeq vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=14.7u ps=14.7u
xsalrste vdd saeq_n vdd vdd sg13_lv_pmos w=30u l=0.2u ng=1 ad=10.2p as=10.2p pd=70.2u ps=70.2u
xsalfbe_n 0 saeq_n 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=14.7u ps=14.7u

* INITIAL STATE
* The far cell starts holding 1 and Q starts at 0. The first read needs no write before it,
* since its split and SAE delay match those of a read that follows a write of 1 to 1 mV and
* 10 ps. Starting the bitlines at VDD as well moved the split by 4 mV, so they are left out.
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xsa.hold_n)={vdd} v(xsa.hold)=0 v(q)=0

.control
set num_threads=1
save vdd clk sae bl blb q
* The operating point of the whole column fails at ss_cold for some seeds, so the run starts from
* the initial conditions with every other node at ground, and the low phase before the first edge
* precharges the bitlines. A max step of 10 ns took as many points as 2 ns, since the edges set
* the steps.
tran 1n 100n 0 2n uic

* A transient that stops early leaves every later measure at its old value, so it voids the run.
let end_time = time[length(time) - 1]
if end_time < 99.9e-9
  echo "Error: the transient stopped at $&end_time s"
  quit 1
end
let half = v(vdd)[0]/2
let bits_correct = 0
let split_mv = 10000
let sae_ns = 0

* READS
* Each read is checked at the end of its cycle and again after the next one, so Q must also
* hold through the write. A read that follows a read splits the bitlines about 7 mV less than
* one that follows a write, so each value is read once after each.
let cycle = vector(4)
let cycle[0] = 0
let cycle[1] = 1
let cycle[2] = 3
let cycle[3] = 4
let expect = vector(4)
let expect[0] = 1
let expect[1] = 1
let expect[2] = 0
let expect[3] = 0
let n = 0
while n < 4
  let start = 20n*cycle[n] + 4n
  let tread = start + 15.5n
  let thold = start + 35.5n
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
