* a cut-down extracted array: two wordlines, RWL with four replica cells, and a cell after it
.subckt array BL0 BLB0 WL0 WL15
+ RWL RBL RBLB VDD VSS
X0 BL0 WL15 xr15c0_q VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X1 BLB0 WL15 xr15c0_qb VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X2 RBL RWL xrp0_q VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X3 RBLB RWL xrp0_qb VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X4 RBL RWL xrp1_q VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X5 RBLB RWL xrp1_qb VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X6 RBL RWL xrp2_q VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X7 RBLB RWL xrp2_qb VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X8 RBL RWL xrp3_q VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X9 RBLB RWL xrp3_qb VSS sg13_lv_nmos
+ ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
X10 RWL VDD RWL VSS sg13_lv_nmos ad=0.1122p pd=1.34u as=0.1122p ps=1.34u w=0.33u l=0.13u
Cw0 WL15 VSS 1.5e-15
Cw1 BL0 WL15 2f
Cw2 WL15 xr15c0_q 0.5f
Cw3 RWL VSS 3e-15
Cw4 RBL RWL
+ 1f
Cw5 WL0 VSS 7f
.ends array

.subckt bitcell BL BLB WL VDD VSS
Cw0 WL VSS 9f
Cw1 RWL VSS 9f
.ends bitcell
