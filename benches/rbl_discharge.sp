replica bitline discharge of the array by its four pull-down cells
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/bitcell.spice
.include ../cells/replica.spice
.include ../cells/array.spice
.csparam vdd_check={vdd}

* SUPPLY
* The ramp lets every data cell settle into a state of its own from 0 V.
vdd vdd 0 pwl(0 0 0.5n {vdd})

* PRECHARGE
* A kit PMOS on each bitline, on until 1.5 ns. The data bitlines keep theirs on.
vpre pre 0 pwl(0 0 1.5n 0 1.55n {vdd})
xpre_rbl  rbl  pre vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpre_rblb rblb pre vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
rbl0 bl0 vdd 1k
rblb0 blb0 vdd 1k
rbl1 bl1 vdd 1k
rblb1 blb1 vdd 1k
rbl2 bl2 vdd 1k
rblb2 blb2 vdd 1k
rbl3 bl3 vdd 1k
rblb3 blb3 vdd 1k
rbl4 bl4 vdd 1k
rblb4 blb4 vdd 1k
rbl5 bl5 vdd 1k
rblb5 blb5 vdd 1k
rbl6 bl6 vdd 1k
rblb6 blb6 vdd 1k
rbl7 bl7 vdd 1k
rblb7 blb7 vdd 1k
rbl8 bl8 vdd 1k
rblb8 blb8 vdd 1k
rbl9 bl9 vdd 1k
rblb9 blb9 vdd 1k
rbl10 bl10 vdd 1k
rblb10 blb10 vdd 1k
rbl11 bl11 vdd 1k
rblb11 blb11 vdd 1k
rbl12 bl12 vdd 1k
rblb12 blb12 vdd 1k
rbl13 bl13 vdd 1k
rblb13 blb13 vdd 1k
rbl14 bl14 vdd 1k
rblb14 blb14 vdd 1k
rbl15 bl15 vdd 1k
rblb15 blb15 vdd 1k

* WORDLINES
* Data wordlines held off through 2 kohm, RWL driven through 2 kohm from 1.6 ns.
rwl0 wl0 0 2k
rwl1 wl1 0 2k
rwl2 wl2 0 2k
rwl3 wl3 0 2k
rwl4 wl4 0 2k
rwl5 wl5 0 2k
rwl6 wl6 0 2k
rwl7 wl7 0 2k
rwl8 wl8 0 2k
rwl9 wl9 0 2k
rwl10 wl10 0 2k
rwl11 wl11 0 2k
rwl12 wl12 0 2k
rwl13 wl13 0 2k
rwl14 wl14 0 2k
rwl15 wl15 0 2k
vrwl rwl_drive 0 pwl(0 0 1.6n 0 1.65n {vdd})
rrwl rwl_drive rwl 2k

xa bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rbl rblb vdd 0 array

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
save v(rbl) v(rwl) v(xa.xr0c0.q) v(xa.xr0c0.qb)
tran 5p 3.5n

* RBL FALL
meas tran t_rwl when v(rwl)=0.5*supply rise=1
meas tran t_rbl when v(rbl)=0.5*supply fall=1
let rbl_fall = (t_rbl - t_rwl) * 1e12
echo "rbl_fall_ps = $&rbl_fall"

* A DATA CELL HOLDS A FULL LEVEL
meas tran r0c0_q find v(xa.xr0c0.q) at=3.4n
meas tran r0c0_qb find v(xa.xr0c0.qb) at=3.4n
let split = abs(r0c0_q - r0c0_qb) * 1e3
echo "cell_r0c0_split_mv = $&split"
.endc
.end
