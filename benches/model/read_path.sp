model block run: CLK to RWL and to a wordline in a read, ctrl, rowdec and timer awake
.options method=gear reltol=1e-4

* SUPPLIES
* Awake: VDDP is a plain supply, ISO is low and ISO_N high. The supply ramps from 0 V, so the
* operating point is the trivial one, since at full supply it failed at -40 C as the macro's does.
vdd vdd 0 pwl(0 0 2n {vdd})

* INPUTS
* A read of word 15. The latches are open while CLK is low, so they load during the ramp, and CLK
* rises at 5 ns. RBL is held high, so SAE never fires and the wordline stays up.
vclk s_clk 0 pwl(0 0 5n 0 5.1n {vdd})
vce s_ce 0 {vdd}
vwe s_we 0 0
vtm s_tm 0 0
vaddr s_a 0 {vdd}
vdata s_d 0 0
xbclk clk s_clk vdd 0 sg13g2_buf_4
xbce ce_r s_ce vdd 0 sg13g2_buf_2
xbwe we s_we vdd 0 sg13g2_buf_2
xbtm tm s_tm vdd 0 sg13g2_buf_2
xba a s_a vdd 0 sg13g2_buf_2
xbd d s_d vdd 0 sg13g2_buf_2

* BLOCKS
xctrl clk ce_r we tm a a a a d d d d d d d d d d d d d d d d sae
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wlen rwlen pre pre_n path_off lat_g wen wden wwen wwen_n siso vdd 0 ctrl
xrowdec ar0 ar1 ar2 ar3 wlen kill_n 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec
xtimer rwlen vdd 0 vdd rwl sae kill_n saeq saeq_n vdd vdd 0 timer

* CONTROL WIRES
* as in the top level
xcpre_n pre_n 0 cparasitic c=10f
xcwen wen 0 cparasitic c=10f
xcwden wden 0 cparasitic c=10f
xcwwen wwen 0 cparasitic c=10f
xcwwen_n wwen_n 0 cparasitic c=10f
xcsae sae 0 cparasitic c=10f
xcsiso siso 0 cparasitic c=10f
xcsaeq saeq 0 cparasitic c=10f
xcsaeq_n saeq_n 0 cparasitic c=10f

* WORDLINE AND RWL LOADS
* One access device of each cell sees a stored 1 and the other a stored 0, with the bitlines
* precharged. The wire capacitance of WL15 and RWL is summed from the extracted array, and is a
* plain capacitor as it is there, since the kit's corner factor does not scale extracted wire.
.subckt access_pair WL VDD VSS
xhigh VDD WL VDD VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xlow VDD WL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
.ends access_pair
xwl0 wl15 vdd 0 access_pair
xwl1 wl15 vdd 0 access_pair
xwl2 wl15 vdd 0 access_pair
xwl3 wl15 vdd 0 access_pair
xwl4 wl15 vdd 0 access_pair
xwl5 wl15 vdd 0 access_pair
xwl6 wl15 vdd 0 access_pair
xwl7 wl15 vdd 0 access_pair
xwl8 wl15 vdd 0 access_pair
xwl9 wl15 vdd 0 access_pair
xwl10 wl15 vdd 0 access_pair
xwl11 wl15 vdd 0 access_pair
xwl12 wl15 vdd 0 access_pair
xwl13 wl15 vdd 0 access_pair
xwl14 wl15 vdd 0 access_pair
xwl15 wl15 vdd 0 access_pair
cwl wl15 0 {c_wl_wire}
* the four replica pull-down cells
xrwl0 rwl vdd 0 access_pair
xrwl1 rwl vdd 0 access_pair
xrwl2 rwl vdd 0 access_pair
xrwl3 rwl vdd 0 access_pair
crwl rwl 0 {c_rwl_wire}

.control
set num_threads=1
save clk rwl wl15 wl0
tran 10p 9n 0 20p
let half = v(clk)[length(time) - 1] / 2
meas tran t_rwl trig v(clk) val=$&half rise=1 targ v(rwl) val=$&half rise=1
meas tran t_wl trig v(clk) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran wl0_peak max v(wl0) from=4n
let t_rwl_ns = t_rwl * 1e9
let t_wl_ns = t_wl * 1e9
let other_wl_mv = wl0_peak * 1e3
echo "t_rwl_ns = $&t_rwl_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "other_wl_mv = $&other_wl_mv"
.endc
.end
