.subckt writedrv BL BLB D PRE_N WEN WDEN WWEN WWEN_N ISO_N PCB_BL PCB_BLB VDDP VDD VSS

* PRECHARGE GATES
* The bitline that stays high keeps its precharge during every write, so the cell's read
* current cannot write the old data back during a weak write. pc = PRE | (WEN & D) as two
* NAND2, so PRE_N reaches the precharge gate in two stages. The gates are near minimum,
* because each drives one small gate and all 32 switch in every access.
xdata_n   D_N       D              VDDP VSS sg13g2_inv_1
xpkbla keep_bl_n WEN VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpkblb keep_bl_n D VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnkbla keep_bl_n WEN kbl_x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnkblb kbl_x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpkblba keep_blb_n WEN VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpkblbb keep_blb_n D_N VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnkblba keep_blb_n WEN kblb_x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnkblbb kblb_x D_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgbla pc_bl PRE_N VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpgblb pc_bl keep_bl_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xngbla pc_bl PRE_N gbl_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xngblb gbl_x keep_bl_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpgblba pc_blb PRE_N VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpgblbb pc_blb keep_blb_n VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xngblba pc_blb PRE_N gblb_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xngblbb gblb_x keep_blb_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ISOLATION TO VDD
* The precharge devices are on VDD, so their gates are held high while asleep or waking.
xpibla PCB_BL pc_bl VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpiblb PCB_BL ISO_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xnibla PCB_BL pc_bl ibl_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xniblb ibl_x ISO_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpiblba PCB_BLB pc_blb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpiblbb PCB_BLB ISO_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xniblba PCB_BLB pc_blb iblb_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xniblbb iblb_x ISO_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* FULL WRITE
* One enable device serves both sides, since only one data device is ever on. The cell's access
* device is 0.33 um, so a 1 um data device over a 1.5 um foot still writes within a few hundred
* picoseconds at sf_cold and keeps the load on D and WDEN small.
xdata_bl  BL   D_N write_foot VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdata_blb BLB  D   write_foot VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen       write_foot WDEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* WEAK LEG REFERENCE
* Replica of the cell pull-up at twice its length, biased as a pull-up that
* holds a 1. Its current sets the sink, so the flip point tracks the PMOS.
xref   VBN WWEN_N VDDP VDDP sg13_lv_pmos w=0.8u l=0.52u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* long devices for matching, wide enough to keep VBN near 0.55 V
xdiode VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xclamp VBN WWEN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* WEAK LEG SINK
* half the reference current, steered onto the bitline that a full write of D would pull
xsink     sink  VBN  VSS  VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xweak_en  steer WWEN sink VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.5 um is plenty for a sink of a few tens of uA and keeps the load on D and the bitline small
xweak_bl  BL  D_N  steer  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xweak_blb BLB D    steer  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends writedrv
