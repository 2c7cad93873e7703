wordline delay of the row decoder, WLEN to the top wordline
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/rowdec.spice
.csparam vdd_check={vdd}

* SUPPLY AND INPUTS
* Every address bit high selects WL15, the row farthest from the predecoders. KILL_N is held
* high and ISO low, as in an awake read before the replica detector fires.
vdd vdd 0 {vdd}
va a 0 {vdd}
vwlen wlen 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

xdut a a a a wlen vdd 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec

* WORDLINE LOAD
* The access gates of 16 cells, half seen from a high node and half from a low one, and the
* array's wordline wire from its extraction.
xhigh vdd wl15 vdd 0 sg13_lv_nmos w=5.28u l=0.13u ng=1 ad=1.79p as=1.79p pd=21.4u ps=21.4u
xlow 0 wl15 0 0 sg13_lv_nmos w=5.28u l=0.13u ng=1 ad=1.79p as=1.79p pd=21.4u ps=21.4u
xcwire wl15 0 cparasitic c=22f
xcwire14 wl14 0 cparasitic c=22f

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
save wlen wl15 wl14
tran 5p 4.5n

* DELAY
meas tran t_wlen when v(wlen)=0.5*supply rise=1
meas tran t_wl when v(wl15)=0.5*supply rise=1
meas tran t_wlen_off when v(wlen)=0.5*supply fall=1
meas tran t_wl_off when v(wl15)=0.5*supply fall=1
let wl_delay = (t_wl - t_wlen) * 1e12
let wl_off = (t_wl_off - t_wlen_off) * 1e12
echo "wl_delay_ps = $&wl_delay"
echo "wl_off_ps = $&wl_off"

* UNSELECTED ROW STAYS LOW
meas tran wl14_peak max v(wl14) from=0 to=4.5n
let wl14_peak_mv = wl14_peak * 1e3
echo "wl14_peak_mv = $&wl14_peak_mv"
.endc
.end
