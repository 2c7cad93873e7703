.subckt timer RWLEN RBL ISO ISO_N RWL SAE KILL_N SAEQ SAEQ_N VDDP VDD VSS

* RWL PREDECODER
* The decoder's predecoder row, with its two address inputs tied on.
xppa rpre_n RWLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xppb rpre_n VDDP VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4636p as=0.6466p pd=3.2u ps=4.72u
xppc rpre_n VDDP VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4636p as=0.6466p pd=3.2u ps=4.72u
xnpa rpre_n RWLEN rpre_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnpb rpre_x VDDP rpre_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnpc rpre_y VDDP VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xppo rpre rpre_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnpo rpre rpre_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u

* RWL DRIVER
* The decoder's driver row, so RWL rises with the wordline. Both decoded inputs switch, as in a
* selected row, and the third stands for KILL_N.
xpwa rwl_n rpre VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.6466p as=0.4636p pd=4.72u ps=3.2u
xpwb rwl_n rpre VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.6466p as=0.4636p pd=4.72u ps=3.2u
xpwk rwl_n VDDP VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnwa rwl_n rpre rwl_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnwb rwl_x rpre rwl_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnwk rwl_y VDDP VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpwo RWL rwl_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnwo RWL rwl_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u
xclamp RWL ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PREDECODE LINE LOAD
* the gates of the two NAND3 inputs that a predecode line has beyond the RWL driver's
xpdum VDDP rpre VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.6466p as=0.6466p pd=4.72u ps=4.72u
xndum VSS rpre VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.6148p as=0.6148p pd=4.54u ps=4.54u

* RWL LOAD
* access gates of the 12 cells that RWL lacks against a wordline, half seen from a high node
* and half from a low one
xghi VDDP RWL VDDP VSS sg13_lv_nmos w=3.96u l=0.13u ng=1 ad=0.9009p as=0.9009p pd=6.77u ps=6.77u
xglo VSS RWL VSS VSS sg13_lv_nmos w=3.96u l=0.13u ng=1 ad=0.9009p as=0.9009p pd=6.77u ps=6.77u

* RBL DETECTOR
* Strong pull-up raises the threshold, so SAE starts before RBL has fallen half way.
xpdet det RBL VDDP VDDP sg13_lv_pmos w=6.1u l=0.13u ng=1 ad=1.342p as=1.342p pd=9.52u ps=9.52u
xndet det RBL VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.3944p pd=3u ps=3u

* WORDLINE KILL
* 16 NAND3 inputs of the wordline drivers and the KILL_N line across the rows
xpkill KILL_N det VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.8296p pd=3.2u ps=6.24u
xnkill KILL_N det VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u

* SAE DRIVER
* 19.5 um for 16 sense amplifiers (about 150 fF) and the SAE wire
xpbuf sae_n det VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.8296p pd=3.2u ps=6.24u
xnbuf sae_n det VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u
xpsae SAE sae_n VDDP VDDP sg13_lv_pmos w=19.52u l=0.13u ng=1 ad=3.7088p as=4.0748p pd=25.6u ps=28.64u
xnsae SAE sae_n VSS VSS sg13_lv_nmos w=5.8u l=0.13u ng=1 ad=1.276p as=1.276p pd=9.16u ps=9.16u

* Q CAPTURE ENABLES ON VDD
* In parallel with the SAE driver, one stage from det and sae_n, so the sense amplifiers' Q
* stacks open within a gate of SAE. ISO holds them off while asleep or waking.
xpqen1 SAEQ_N det    VDD VDD sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.8296p as=0.4636p pd=6.24u ps=3.2u
xpqen2 SAEQ_N ISO_N  VDD VDD sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.4636p pd=3.2u ps=3.2u
xnqen1 SAEQ_N det    qen_x VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.7888p as=0.4408p pd=6u ps=3.08u
xnqen2 qen_x  ISO_N  VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.4408p as=0.4408p pd=3.08u ps=3.08u
xpq1   saeq_x sae_n  VDD VDD sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.6954p as=0.8784p pd=4.8u ps=6.32u
xpq2   SAEQ   ISO    saeq_x VDD sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.6954p pd=6.32u ps=4.8u
xnq1   SAEQ   sae_n  VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnq2   SAEQ   ISO    VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
.ends timer
