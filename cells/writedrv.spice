.subckt writedrv BL BLB D PRE WEN WDEN WWEN WWEN_N ISO_N PCB_BL PCB_BLB VDDP VDD VSS

* PRECHARGE GATES
* One complex gate per bitline on VDD, PCB = !(ISO_N & (PRE | WEN & D)). The bitline that stays
* high keeps its precharge during every write, so the cell's read current cannot write the old
* data back during a weak write. While asleep or waking ISO_N holds both gates at VDD, since the
* precharge devices are on VDD.
* D inverter, drawn as the two devices of the kit's sg13g2_inv_1
xdn_n D_N D VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xdn_p D_N D VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* PRE rises at the end of every access and turns the precharge on through the two-high stack.
xnibl  PCB_BL ISO_N ibl_x VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=1.18u
xnpbl  ibl_x  PRE   VSS   VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.152p as=0.272p pd=1.18u ps=2.28u
* the kept bitline in a write, switched once WEN rises and then held
xnwbl  ibl_x  WEN   kbl_x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xndbl  kbl_x  D     VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u
* PRE falls at the start of every access, and the two-high stack turns the precharge off.
xpibl  PCB_BL ISO_N VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xppbl  PCB_BL PRE   pbl_x VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=1.18u
xpwbl  pbl_x  WEN   VDD   VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.152p as=0.152p pd=1.18u ps=1.18u
xpdbl  pbl_x  D     VDD   VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=1.18u
xniblb PCB_BLB ISO_N iblb_x VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=1.18u
xnpblb iblb_x  PRE   VSS    VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.152p as=0.272p pd=1.18u ps=2.28u
xnwblb iblb_x  WEN   kblb_x VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xndblb kblb_x  D_N   VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.17p pd=0.88u ps=1.68u
xpiblb PCB_BLB ISO_N VDD    VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xppblb PCB_BLB PRE   pblb_x VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=1.18u
xpwblb pblb_x  WEN   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.152p as=0.152p pd=1.18u ps=1.18u
xpdblb pblb_x  D_N   VDD    VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.152p pd=2.28u ps=1.18u

* FULL WRITE
* One enable device serves both sides, since only one data device is ever on. The cell's access
* device is 0.33 um, so a 1 um data device over a 1.5 um foot still writes within a few hundred
* picoseconds at sf_cold and keeps the load on D and WDEN small.
xdata_bl  BL   D_N write_foot VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xdata_blb BLB  D   write_foot VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xen       write_foot WDEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* WEAK LEG REFERENCE
* Replica of the cell pull-up at twice its length, biased as a pull-up that
* holds a 1. Its current sets the sink, so the flip point tracks the PMOS.
xref   VBN WWEN_N VDDP VDDP sg13_lv_pmos w=0.8u l=0.52u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* long devices for matching, wide enough to keep VBN near 0.55 V; drawn with the sink from one
* 1 um by 1 um unit, the diode's four above and below the sink's two
xdiode_a VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xdiode_b VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xdiode_c VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xdiode_d VBN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xclamp VBN WWEN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* WEAK LEG SINK
* half the reference current, steered onto the bitline that a full write of D would pull
xsink_a   sink  VBN  VSS  VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xsink_b   sink  VBN  VSS  VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xweak_en  steer WWEN sink VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 0.5 um is plenty for a sink of a few tens of uA and keeps the load on D and the bitline small
xweak_bl  BL  D_N  steer  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xweak_blb BLB D    steer  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
.ends writedrv
