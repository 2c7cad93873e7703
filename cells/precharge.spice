.subckt precharge BL BLB PCB_BL PCB_BLB EQ_N VDD

* PRECHARGE
* 2 um restores a fully written bitline well inside 2 ns at ss_cold, and holds
* the high bitline against a cell's read current during a weak write.
xpre_bl  BL  PCB_BL  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpre_blb BLB PCB_BLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* EQUALISER
xeq BL EQ_N BLB VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends precharge
