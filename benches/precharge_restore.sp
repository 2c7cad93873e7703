precharge restore of a bitline written to 0 V
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/precharge.spice
.csparam vdd_check={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* PRECHARGE AND EQUALISER GATES
* all three fall together at 0.5 ns, as after a write
vpcb pcb 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)

x1 bl blb pcb pcb pcb vdd precharge

* BITLINE LOADS
* The access devices of 16 cells, off, and the wire of an inner bitline of the extracted
* array (15.6 fF, most of it to the facing bitline of the next column, taken here to ground).
xabl0 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl1 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl2 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl3 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl4 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl5 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl6 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl7 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl8 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl9 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl10 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl11 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl12 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl13 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl14 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xabl15 bl 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb0 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb1 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb2 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb3 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb4 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb5 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb6 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb7 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb8 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb9 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb10 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb11 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb12 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb13 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb14 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xablb15 blb 0 0 0 sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xcbl bl 0 cparasitic c=15.6f
xcblb blb 0 cparasitic c=15.6f

.ic v(bl)=0 v(blb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
let half = 0.5 * supply
let restored = 0.9 * supply
let near = supply - 0.05
save v(bl) v(blb) v(pcb)
tran 5p 4.5n

meas tran t_gate when v(pcb)=$&half fall=1
meas tran t_restored when v(bl)=$&restored rise=1
meas tran t_near when v(bl)=$&near rise=1
meas tran blb_min min v(blb) from=0.5n to=4.5n
let restore_ns = (t_restored - t_gate) * 1e9
let restore_50mv_ns = (t_near - t_gate) * 1e9
let blb_dip_mv = (supply - blb_min) * 1e3
echo "restore_ns = $&restore_ns"
echo "restore_50mv_ns = $&restore_50mv_ns"
echo "blb_dip_mv = $&blb_dip_mv"
.endc
.end
