ctrl phases: a read ended by SAE, a write, a weak write and a cycle with CE low
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../cells/ctrl.spice
.param vdd=1.2
.temp 27

vdd vdd 0 {vdd}

* INPUTS
* 20 ns cycles from 0: read, write, weak write, CE low. SAE stands in for the timer, 2 ns after the
* rising edge, and falls 1 ns after CLK falls as the replica bitline recharges.
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
vce ce 0 pwl(0 {vdd} 61n {vdd} 61.1n 0)
vwe we 0 pwl(0 0 21n 0 21.1n {vdd})
vtm tm 0 pwl(0 0 41n 0 41.1n {vdd})
vsae sae 0 pwl(0 0 12n 0 12.1n {vdd} 21n {vdd} 21.1n 0)

xdut clk ce we tm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sae
+ ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ wlen rwlen pre eq_n wen wden wwen wwen_n rpre_n vdd 0 ctrl

.control
set num_threads=1
tran 20p 80n
meas tran read_wlen_on when v(wlen)=0.6 rise=1
meas tran read_wlen_off when v(wlen)=0.6 fall=1
meas tran read_wlen_again when v(wlen)=0.6 rise=2
meas tran wden_write find v(wden) at=35n
meas tran wwen_write find v(wwen) at=35n
meas tran wden_weak find v(wden) at=55n
meas tran wwen_weak find v(wwen) at=55n
meas tran wlen_ce_low max v(wlen) from=61n to=80n
meas tran wen_clk_low max v(wen) from=40.5n to=49.5n
.endc
.end
