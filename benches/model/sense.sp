model block run: SAE to Q of one sense amplifier, both data values
.options method=gear reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}

* BITLINES
* Three reads from 1, 5 and 9 ns: 0, 1 and 0 again, so the second and third toggle Q. The low
* bitline falls by the split that the cell has made when SAE fires and is restored after SAE
* falls. Each bitline is its capacitance from the extracted array, a plain capacitor as there,
* behind 2 kohm.
vbl s_bl 0 pwl(0 {vdd} 1n {vdd} 1.3n {vdd - split} 3.6n {vdd - split} 3.8n {vdd}
+ 9n {vdd} 9.3n {vdd - split} 11.6n {vdd - split} 11.8n {vdd})
vblb s_blb 0 pwl(0 {vdd} 5n {vdd} 5.3n {vdd - split} 7.6n {vdd - split} 7.8n {vdd})
rbl s_bl bl 2k
rblb s_blb blb 2k
cbl bl 0 {c_bl}
cblb blb 0 {c_bl}

* ENABLES
* SAE from a kit buffer, SAEQ_N one stage after its input and SAEQ two, as the timer makes them.
vsae s_sae 0 pwl(0 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd} 7.5n {vdd} 7.6n 0
+ 10n 0 10.1n {vdd} 11.5n {vdd} 11.6n 0)
xbsae sae s_sae vdd 0 sg13g2_buf_16
xbsaeq saeq s_sae vdd 0 sg13g2_buf_2
xbsaeqn saeq_n s_sae vdd 0 sg13g2_inv_2

* SENSE AMPLIFIER
xsa bl blb sae 0 saeq saeq_n q vdd vdd 0 senseamp

* ENABLE LOADS
* the gates of the other 15 sense amplifiers on SAE, SAEQ and SAEQ_N, and the wires
.subckt enable_gates SAE SAEQ SAEQ_N VDD VSS
xfoot VSS SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xiso VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xisob VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsete VSS SAEQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbe VDD SAEQ VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrste VDD SAEQ_N VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfbne VSS SAEQ_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends enable_gates
xl1 sae saeq saeq_n vdd 0 enable_gates
xl2 sae saeq saeq_n vdd 0 enable_gates
xl3 sae saeq saeq_n vdd 0 enable_gates
xl4 sae saeq saeq_n vdd 0 enable_gates
xl5 sae saeq saeq_n vdd 0 enable_gates
xl6 sae saeq saeq_n vdd 0 enable_gates
xl7 sae saeq saeq_n vdd 0 enable_gates
xl8 sae saeq saeq_n vdd 0 enable_gates
xl9 sae saeq saeq_n vdd 0 enable_gates
xl10 sae saeq saeq_n vdd 0 enable_gates
xl11 sae saeq saeq_n vdd 0 enable_gates
xl12 sae saeq saeq_n vdd 0 enable_gates
xl13 sae saeq saeq_n vdd 0 enable_gates
xl14 sae saeq saeq_n vdd 0 enable_gates
xl15 sae saeq saeq_n vdd 0 enable_gates
xcsae sae 0 cparasitic c=10f
xcsaeq saeq 0 cparasitic c=10f
xcsaeq_n saeq_n 0 cparasitic c=10f

* OUTPUT LOAD
xload q_load q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

.control
set num_threads=1
save vdd sae q bl blb
tran 10p 12.5n 0 50p
let half = v(vdd)[0] / 2
meas tran t_one trig v(sae) val=$&half td=4.5n rise=1 targ v(q) val=$&half td=4.5n rise=1
meas tran t_zero trig v(sae) val=$&half td=8.5n rise=1 targ v(q) val=$&half td=8.5n fall=1
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran sae_low when v(sae)=$&low td=4.5n rise=1
meas tran sae_high when v(sae)=$&high td=4.5n rise=1
let t_sense_one_ns = t_one * 1e9
let t_sense_zero_ns = t_zero * 1e9
let sae_rise_ns = (sae_high - sae_low) * 1e9
echo "t_sense_one_ns = $&t_sense_one_ns"
echo "t_sense_zero_ns = $&t_sense_zero_ns"
echo "sense_sae_rise_ns = $&sae_rise_ns"
.endc
.end
