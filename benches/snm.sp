read static noise margin of one bitcell
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bitcell_schematic.spice

.csparam vdd_sweep={vdd}

* SUPPLY AND READ BIAS
vdd vdd 0 {vdd}
vwl_in wl_in 0 {vdd}
xwl wl wl_in vdd 0 sg13g2_buf_2
* BITLINE LEVEL
* The bitlines float up when the precharge turns off, and the read starts from there: 166 mV above
* VDD in the access bench at ff_hot, 85 C (schematic periphery, the worst read margin corner).
* They are held there by an on precharge device.
.param bl_lift=0.166
vbl_level bl_level 0 {vdd + bl_lift}
rbl bl bl_level 200
rblb blb bl_level 200

x1 bl blb wl vdd 0 bitcell_schematic

* NODE FORCING
* Both halves come from the same instance, so that a mismatch draw shows in both lobes.
* One node at a time is forced through 1 ohm while the other source is parked behind 1 Tohm.
vforce_q force_q 0 0
rforce_q force_q x1.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb 1e12

.control
set num_threads=1
set wr_singlescale

dc vforce_q 0 $&vdd_sweep 2m
wrdata snm_qb_vs_q.txt v(x1.qb)

alter rforce_q = 1e12
alter rforce_qb = 1
dc vforce_qb 0 $&vdd_sweep 2m
wrdata snm_q_vs_qb.txt v(x1.q)
.endc
.end
