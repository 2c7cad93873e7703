model block run: read current of the extracted bitcell, WL, BL and BLB at VDD, q at 0
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
op
let supply = v(vdd)
let q_mv = v(xcell.q) * 1e3
let qb_mv = v(xcell.qb) * 1e3

* The cell must hold its 0 under the read, or the current is that of some other state.
if v(xcell.q) > supply / 4 | v(xcell.qb) < 3 * supply / 4
  echo "Error: the cell did not hold q at 0 (q $&q_mv mV, qb $&qb_mv mV)"
  quit 1
end
let i_read_ua = -i(vbl) * 1e6
echo "i_read_ua = $&i_read_ua"
echo "read_q_mv = $&q_mv"
.endc
.end
