.subckt replica RBL RBLB WL VDD VSS

* PULL-UPS
* One poly runs through both q-side gates, as in the bitcell, so the q pull-up's gate is on VDD
* with the pull-down's. qb holds 1, so the pull-up is off either way.
xmpu_q  q  VDD VDD VDD sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmpu_qb qb q  VDD VDD sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* PULL-DOWNS
* gate of the q pull-down strapped to VDD, so q holds 0 from power-up
xmpd_q  q  VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpd_qb qb q   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ACCESS
xmpg_q  RBL  WL q  VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xmpg_qb RBLB WL qb VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
.ends replica
