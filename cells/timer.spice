.subckt timer RWLEN RBL ISO ISO_N RWL SAE KILL_N SAEQ SAEQ_N VDDP VDD VSS

* RWL DRIVER
* Same gates and loads as one path of the row decoder, so RWL rises with the
* wordline. The unused NAND3 inputs are tied on.
xppa rpre_n RWLEN VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xppb rpre_n VDDP VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xppc rpre_n VDDP VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpa rpre_n RWLEN rpre_x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnpb rpre_x VDDP rpre_y VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnpc rpre_y VDDP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xppo rpre rpre_n VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnpo rpre rpre_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xcrpre rpre VSS cparasitic c=5f
* Both decoded inputs switch, as in a selected row, and the third input stands for KILL_N.
xpwa rwl_n rpre VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpwb rwl_n rpre VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpwk rwl_n VDDP VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnwa rwl_n rpre rwl_x VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnwb rwl_x rpre rwl_y VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xnwk rwl_y VDDP VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xpwo RWL rwl_n VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnwo RWL rwl_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xclamp RWL ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PREDECODE LINE LOAD
* two more NAND3 inputs, for the four that a predecode line drives
xpdum0 VDDP rpre VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xndum0 VSS rpre VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xpdum1 VDDP rpre VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xndum1 VSS rpre VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* RWL LOAD
* access gates of the 12 cells that RWL lacks against a wordline,
* half seen from a high node and half from a low one
xghi0 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo0 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi1 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo1 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi2 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo2 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi3 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo3 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi4 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo4 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi5 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo5 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi6 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo6 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi7 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo7 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi8 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo8 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi9 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo9 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi10 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo10 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xghi11 VDDP RWL VDDP VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u
xglo11 VSS RWL VSS VSS sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.112p as=0.112p pd=1.34u ps=1.34u

* RBL DETECTOR
* Strong pull-up raises the threshold, so SAE starts before RBL has fallen half way. det drives
* the SAE, kill and Q-enable stages, about 30 fF.
xpdet det RBL VDDP VDDP sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xndet det RBL VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* WORDLINE KILL
* 16 NAND3 inputs of the wordline drivers and the wire across the rows
xpkill KILL_N det VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xnkill KILL_N det VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xckill KILL_N VSS cparasitic c=10f

* SAE DRIVER
* 20 um for 16 sense amplifiers (about 150 fF) and the SAE wire
xpbuf sae_n det VDDP VDDP sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbuf sae_n det VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpsae SAE sae_n VDDP VDDP sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
xnsae SAE sae_n VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* Q CAPTURE ENABLES ON VDD
* In parallel with the SAE driver, one stage from det and sae_n, so the sense amplifiers' Q
* stacks open within a gate of SAE. ISO holds them off while asleep or waking.
xpqen1 SAEQ_N det    VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpqen2 SAEQ_N ISO_N  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnqen1 SAEQ_N det    qen_x VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnqen2 qen_x  ISO_N  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpq1   saeq_x sae_n  VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpq2   SAEQ   ISO    saeq_x VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnq1   SAEQ   sae_n  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnq2   SAEQ   ISO    VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends timer
