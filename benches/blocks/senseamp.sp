sense amplifier resolve time and smallest split at ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.include sg13g2_stdcell.spice
.include ../../cells/senseamp.spice
.param vdd=1.08
.param split=0.12
.temp -40
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* BITLINES
* Read 1 with a 200 mV split, read 0 and read 1 with the swept split, and a
* full swing on BLB in between that Q must ignore.
vbl bl_src 0 pwl(0 {vdd} 5n {vdd} 5.5n {vdd-split} 6.5n {vdd-split} 6.7n {vdd})
vblb blb_src 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-0.2} 2.5n {vdd-0.2} 2.7n {vdd}
+ 7n {vdd} 7.1n 0 7.8n 0 8n {vdd} 9n {vdd} 9.5n {vdd-split} 10.5n {vdd-split} 10.7n {vdd})
rbl bl_src bl 2k
rblb blb_src blb 2k
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* SENSE ENABLE
vsae sae_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0 5.5n 0 5.6n {vdd} 7n {vdd} 7.1n 0
+ 9.5n 0 9.6n {vdd} 11n {vdd} 11.1n 0)
xbsae sae sae_in vdd 0 sg13g2_buf_4

xdut bl blb sae 0 q vdd 0 senseamp

* OUTPUT LOAD
xload qo q vdd 0 sg13g2_inv_1
xcq q 0 cparasitic c=10f

.control
set num_threads=1
save vdd sae q xdut.sn xdut.snb xdut.set xdut.rst
let splits = vector(6)
let splits[0] = 0.12
let splits[1] = 0.06
let splits[2] = 0.03
let splits[3] = 0.015
let splits[4] = 0.008
let splits[5] = 0.004
let smallest = 1
let sense_ns = -1
let i = 0
while i < 6
  let s = splits[i]
  alterparam split = $&s
  reset
  tran 10p 12n
  let half = v(vdd)[0]/2
  meas tran t0 trig v(sae) val=$&half td=5n rise=1 targ v(q) val=$&half td=5n fall=1
  meas tran t1 trig v(sae) val=$&half td=9n rise=1 targ v(q) val=$&half td=9n rise=1
  meas tran qhold max v(q) from=6.2n to=9.5n
  meas tran qend find v(q) at=11.9n
  meas tran tl0 trig v(sae) val=$&half td=5n rise=1 targ v(xdut.rst) val=$&half td=5n rise=1
  meas tran tl1 trig v(sae) val=$&half td=9n rise=1 targ v(xdut.set) val=$&half td=9n rise=1
  let worst = t0
  if t1 > t0
    let worst = t1
  end
  let ok = 0
  if (worst < 0.4n) & (qhold < 0.1*v(vdd)[0]) & (qend > 0.9*v(vdd)[0])
    let ok = 1
    let smallest = s
  end
  if i = 0
    let sense_ns = worst*1e9
  end
  let split_now = s*1e3
  let worst_ns = worst*1e9
  echo "split $&split_now mV: resolve $&worst_ns ns, pass $&ok"
  let i = i + 1
end
let smallest_split_mv = smallest*1e3
echo "sense_ns = $&sense_ns"
echo "smallest_split_mv = $&smallest_split_mv"
.endc
.end
