.subckt precharge BL BLB PCB_BL PCB_BLB EQ_N VDD

* PRECHARGE
* 0.26 um long, so that while asleep its off current does not hold the floating bitline up
* against the access devices. 1.5 um restores a fully written bitline well within 2 ns at
* ss_cold and holds the high bitline against a cell's read current during a weak write.
* The two share their VDD diffusion, 0.38 um between the gates, so each source is half of it.
xpre_bl  BL  PCB_BL  VDD VDD sg13_lv_pmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.285p pd=3.68u ps=1.88u
xpre_blb BLB PCB_BLB VDD VDD sg13_lv_pmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.285p pd=3.68u ps=1.88u

* EQUALISER
* only evens out what the precharge leaves, so it is small
xeq BL EQ_N BLB VDD sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
.ends precharge
