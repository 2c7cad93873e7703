.subckt bitcell BL BLB WL VDD VSS lpu_q=0.13u lpu_qb=0.13u

* PULL-UPS
* 0.5 um gives about 68 uA of restoring current at fs_hot and 1.08 V.
* lpu_q and lpu_qb stay at 0.13 um but for the weak-pull-up screen benches.
xmpu_q  q  qb VDD VDD sg13_lv_pmos w=0.5u l={lpu_q}  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpu_qb qb q  VDD VDD sg13_lv_pmos w=0.5u l={lpu_qb} ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PULL-DOWNS
* cell ratio 1.67 over the access device for read margin
xmpd_q  q  qb VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd_qb qb q  VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ACCESS
* 1.2 times the pull-up width, so a write still wins against a strong PMOS at sf_cold
xmpg_q  BL  WL q  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xmpg_qb BLB WL qb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u

* STORAGE NODE WIRING
* cross-coupling in Metal1 and the gate contacts
xcq  q  VSS cparasitic c=0.4f
xcqb qb VSS cparasitic c=0.4f
.ends bitcell
