.subckt bitcell BL BLB WL VDD VSS lpu_q=0.26u lpu_qb=0.26u

* PULL-UPS
* Twice the minimum length leaks a sixth of a 0.13 um PMOS at ff_hot; 0.8 um wide keeps
* the restoring current of the first cut's 0.5/0.13 um device. lpu_q and lpu_qb change
* only in the weak-pull-up screen benches.
xmpu_q  q  qb VDD VDD sg13_lv_pmos w=0.8u l={lpu_q}  ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmpu_qb qb q  VDD VDD sg13_lv_pmos w=0.8u l={lpu_qb} ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* PULL-DOWNS
* The off pull-down is most of the cell's standby current, so it is as narrow as read margin allows.
xmpd_q  q  qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpd_qb qb q  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ACCESS
* cell ratio 1.52, and still strong enough to write against the pull-up at sf_cold
xmpg_q  BL  WL q  VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xmpg_qb BLB WL qb VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
.ends bitcell
