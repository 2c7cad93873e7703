row decoder delay, WLEN to WL15 and KILL_N to WL15, at ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../cells/rowdec.spice
.param vdd=1.08
.temp -40
.options method=gear reltol=1e-4

* WORDLINE LOAD
* both access gates of a cell, one with q high and one with q low
.subckt wlload WL VDD VSS
xhigh VDD WL VDD VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xlow VDD WL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
.ends wlload

vdd vdd 0 {vdd}

* INPUTS
* The first wordline pulse is ended by WLEN at 4 ns, the second by KILL_N at 7.5 ns, as the
* replica detector ends a read. The macro is awake, so ISO is low.
vwlen wlen_in 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)
vkill kill_in 0 pwl(0 {vdd} 7.5n {vdd} 7.6n 0 9.5n 0 9.6n {vdd})
va a_in 0 {vdd}
xbwlen wlen wlen_in vdd 0 sg13g2_buf_2
xbkill kill_n kill_in vdd 0 sg13g2_buf_4
xba a a_in vdd 0 sg13g2_buf_2
xckill kill_n 0 cparasitic c=10f

xdut a a a a wlen kill_n 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec

* LOADED ROWS
xl15_0 wl15 vdd 0 wlload
xl15_1 wl15 vdd 0 wlload
xl15_2 wl15 vdd 0 wlload
xl15_3 wl15 vdd 0 wlload
xl15_4 wl15 vdd 0 wlload
xl15_5 wl15 vdd 0 wlload
xl15_6 wl15 vdd 0 wlload
xl15_7 wl15 vdd 0 wlload
xl15_8 wl15 vdd 0 wlload
xl15_9 wl15 vdd 0 wlload
xl15_10 wl15 vdd 0 wlload
xl15_11 wl15 vdd 0 wlload
xl15_12 wl15 vdd 0 wlload
xl15_13 wl15 vdd 0 wlload
xl15_14 wl15 vdd 0 wlload
xl15_15 wl15 vdd 0 wlload
xc15 wl15 0 cparasitic c=10f
xc14 wl14 0 cparasitic c=10f
xc0 wl0 0 cparasitic c=10f

.control
set num_threads=1
save vdd wlen kill_n wl15 wl14 wl0
tran 10p 11n
let half = v(vdd)[0]/2
meas tran tr trig v(wlen) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran tf trig v(wlen) val=$&half fall=1 targ v(wl15) val=$&half fall=1
meas tran tk trig v(kill_n) val=$&half fall=1 targ v(wl15) val=$&half fall=2
meas tran idle max v(wl14) from=0 to=11n
let wl_delay_ns = tr*1e9
let wl_off_ns = tf*1e9
let wl_kill_ns = tk*1e9
let other_max_mv = idle*1e3
echo "wl_delay_ns = $&wl_delay_ns"
echo "wl_off_ns = $&wl_off_ns"
echo "wl_kill_ns = $&wl_kill_ns"
echo "other_max_mv = $&other_max_mv"
.endc
.end
