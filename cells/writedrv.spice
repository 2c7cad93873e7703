.subckt writedrv BL BLB D PRE WEN WDEN WWEN WWEN_N PCB_BL PCB_BLB VDD VSS

* PRECHARGE GATES
* The bitline that stays high keeps its precharge during every write, so the
* cell's read current cannot write the old data back during a weak write.
xdata_n  D_N     D              VDD VSS sg13g2_inv_1
xgate_bl  PCB_BL  WEN D   PRE   VDD VSS sg13g2_a21oi_1
xgate_blb PCB_BLB WEN D_N PRE   VDD VSS sg13g2_a21oi_1

* FULL WRITE
* One enable device serves both sides, since only one data device is ever on. It halves the
* gate load on WDEN.
xdata_bl  BL   D_N write_foot VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdata_blb BLB  D   write_foot VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xen       write_foot WDEN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* WEAK LEG REFERENCE
* Replica of the cell pull-up at twice its length, biased as a pull-up that
* holds a 1. Its current sets the sink, so the flip point tracks the PMOS.
xref   VBN WWEN_N VDD VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* long devices for matching, wide enough to keep VBN near 0.55 V
xdiode VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xclamp VBN WWEN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* WEAK LEG SINK
* half the reference current, steered onto the bitline that a full write of D would pull
xsink     sink  VBN  VSS  VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xweak_en  steer WWEN sink VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1 um is plenty for a sink of a few tens of uA and keeps the load on D and the bitline small
xweak_bl  BL  D_N  steer  VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xweak_blb BLB D    steer  VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends writedrv
