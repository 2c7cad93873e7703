read current of one bitcell holding 0, both bitlines precharged
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bitcell.spice
.csparam vdd_check={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* BITLINES
* 1 kohm stands for the on precharge PMOS, and 20 fF for 15 cells and the wire.
vbl bl_drive 0 {vdd}
vblb blb_drive 0 {vdd}
rbl bl_drive bl 1k
rblb blb_drive blb 1k
xcbl bl 0 cparasitic c=20f
xcblb blb 0 cparasitic c=20f

* WORDLINE
* 2 kohm stands for the on NMOS of a wordline driver.
vwl wl_drive 0 pwl(0 0 0.5n 0 0.6n {vdd})
rwl wl_drive wl 2k
xcwl wl 0 cparasitic c=10f

x1 bl blb wl vdd 0 bitcell
.ic v(x1.q)=0 v(x1.qb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
save i(vbl) v(x1.q) v(x1.qb)
tran 2p 3n

* HOLD CHECK
meas tran qb_end find v(x1.qb) at=2.9n
if qb_end < 0.8 * supply
  echo "Error: the cell lost its 0 during the read"
  quit 1
end

* READ CURRENT AND BUMP
meas tran i_off avg i(vbl) from=0.3n to=0.45n
meas tran i_on avg i(vbl) from=2.5n to=2.9n
meas tran q_peak max v(x1.q) from=0.5n to=2.9n
let read_current = (i_off - i_on) * 1e6
let read_bump = q_peak * 1e3
echo "read_current_ua = $&read_current"
echo "read_bump_mv = $&read_bump"
.endc
.end
