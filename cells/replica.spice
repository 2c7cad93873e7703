.subckt replica RBL RBLB WL VDD VSS

* PULL-UPS
xmpu_q  q  qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpu_qb qb q  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PULL-DOWNS
* gate of the q pull-down strapped to VDD, so q holds 0 from power-up
xmpd_q  q  VDD VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd_qb qb q   VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ACCESS
xmpg_q  RBL  WL q  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xmpg_qb RBLB WL qb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
.ends replica
