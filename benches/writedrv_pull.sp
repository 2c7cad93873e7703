write driver pulling a precharged bitline to 0 V
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/writedrv.spice
.csparam vdd_check={vdd}

* SUPPLIES
vdd vdd 0 {vdd}

* CONTROLS
* A write of 0 to BL, awake, with the weak leg off. WDEN rises at 0.5 ns.
vd d 0 0
vpre pre 0 0
vwen wen 0 {vdd}
vwden wden 0 pwl(0 0 0.5n 0 0.6n {vdd})
vwwen wwen 0 0
vwwen_n wwen_n 0 {vdd}
viso_n iso_n 0 {vdd}

x1 bl blb d pre wen wden wwen wwen_n iso_n pcb_bl pcb_blb vdd vdd 0 writedrv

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

.ic v(bl)={vdd} v(blb)={vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
let supply = vdd_check
let half = 0.5 * supply
let low = 0.1 * supply
save v(bl) v(blb) v(wden) v(pcb_bl) v(pcb_blb)
tran 5p 3n

meas tran t_enable when v(wden)=$&half rise=1
meas tran t_low when v(bl)=$&low fall=1
meas tran blb_min min v(blb) from=0.5n to=3n
meas tran pcb_bl_end find v(pcb_bl) at=3n
meas tran pcb_blb_end find v(pcb_blb) at=3n
let pull_ns = (t_low - t_enable) * 1e9
let blb_droop_mv = (supply - blb_min) * 1e3

* PRECHARGE GATES
* The written bitline's precharge must be off and the kept bitline's on.
if pcb_bl_end < 0.9 * supply
  echo "Error: PCB_BL did not rise in the write"
  quit 1
end
if pcb_blb_end > 0.1 * supply
  echo "Error: PCB_BLB did not stay low in the write"
  quit 1
end

echo "pull_ns = $&pull_ns"
echo "blb_droop_mv = $&blb_droop_mv"
.endc
.end
