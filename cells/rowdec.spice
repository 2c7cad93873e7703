.subckt rowdec A0 A1 A2 A3 WLEN KILL_N ISO
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDP VSS

* ADDRESS COMPLEMENTS
xpa0n a0_n A0 VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.8296p pd=3.2u ps=6.24u
xna0n a0_n A0 VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.4408p as=0.7888p pd=3.08u ps=6u
xpa1n a1_n A1 VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.8296p pd=3.2u ps=6.24u
xna1n a1_n A1 VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.4408p as=0.7888p pd=3.08u ps=6u
xpa2n a2_n A2 VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.8296p pd=3.2u ps=6.24u
xna2n a2_n A2 VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.4408p as=0.7888p pd=3.08u ps=6u
xpa3n a3_n A3 VDDP VDDP sg13_lv_pmos w=2.44u l=0.13u ng=1 ad=0.4636p as=0.8296p pd=3.2u ps=6.24u
xna3n a3_n A3 VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.4408p as=0.7888p pd=3.08u ps=6u

* PREDECODERS
* WLEN sits at the top of the NAND3 stack since it arrives last.
* Each line drives four NAND3 inputs and its wire across the rows.
xpplo0a plo0_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpplo0b plo0_n a1_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpplo0c plo0_n a0_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnplo0a plo0_n WLEN plo0_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnplo0b plo0_x a1_n plo0_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnplo0c plo0_y a0_n VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpplo0o plo0 plo0_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnplo0o plo0 plo0_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpplo1a plo1_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpplo1b plo1_n a1_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpplo1c plo1_n A0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnplo1a plo1_n WLEN plo1_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnplo1b plo1_x a1_n plo1_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnplo1c plo1_y A0 VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpplo1o plo1 plo1_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnplo1o plo1 plo1_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpplo2a plo2_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpplo2b plo2_n A1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpplo2c plo2_n a0_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnplo2a plo2_n WLEN plo2_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnplo2b plo2_x A1 plo2_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnplo2c plo2_y a0_n VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpplo2o plo2 plo2_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnplo2o plo2 plo2_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpplo3a plo3_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpplo3b plo3_n A1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpplo3c plo3_n A0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnplo3a plo3_n WLEN plo3_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnplo3b plo3_x A1 plo3_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnplo3c plo3_y A0 VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpplo3o plo3 plo3_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnplo3o plo3 plo3_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpphi0a phi0_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpphi0b phi0_n a3_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpphi0c phi0_n a2_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnphi0a phi0_n WLEN phi0_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnphi0b phi0_x a3_n phi0_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnphi0c phi0_y a2_n VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpphi0o phi0 phi0_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnphi0o phi0 phi0_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpphi1a phi1_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpphi1b phi1_n a3_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpphi1c phi1_n A2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnphi1a phi1_n WLEN phi1_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnphi1b phi1_x a3_n phi1_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnphi1c phi1_y A2 VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpphi1o phi1 phi1_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnphi1o phi1 phi1_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpphi2a phi2_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpphi2b phi2_n A3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpphi2c phi2_n a2_n VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnphi2a phi2_n WLEN phi2_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnphi2b phi2_x A3 phi2_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnphi2c phi2_y a2_n VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpphi2o phi2 phi2_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnphi2o phi2 phi2_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u
xpphi3a phi3_n WLEN VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpphi3b phi3_n A3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpphi3c phi3_n A2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnphi3a phi3_n WLEN phi3_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnphi3b phi3_x A3 phi3_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnphi3c phi3_y A2 VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpphi3o phi3 phi3_n VDDP VDDP sg13_lv_pmos w=4.88u l=0.13u ng=1 ad=0.9272p as=1.2932p pd=6.4u ps=9.44u
xnphi3o phi3 phi3_n VSS VSS sg13_lv_nmos w=4.64u l=0.13u ng=1 ad=0.8816p as=1.2296p pd=6.16u ps=9.08u

* WORDLINE DRIVERS
* KILL_N from the replica detector ends a read wordline at its own driver, about one gate after
* SAE, so the low bitline swings only part way. It is static high before the access, so it sits
* at the foot of the stack. Every device fits one 3.6 um row, so the inverter has two fingers on
* each side for the 32 access gates of 0.33 um and the wordline wire.
xpw0a wl0_n plo0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw0b wl0_n phi0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw0k wl0_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw0a wl0_n plo0 wl0_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw0b wl0_x phi0 wl0_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw0k wl0_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw0o WL0 wl0_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw0o WL0 wl0_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw1a wl1_n plo1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw1b wl1_n phi0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw1k wl1_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw1a wl1_n plo1 wl1_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw1b wl1_x phi0 wl1_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw1k wl1_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw1o WL1 wl1_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw1o WL1 wl1_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw2a wl2_n plo2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw2b wl2_n phi0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw2k wl2_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw2a wl2_n plo2 wl2_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw2b wl2_x phi0 wl2_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw2k wl2_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw2o WL2 wl2_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw2o WL2 wl2_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw3a wl3_n plo3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw3b wl3_n phi0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw3k wl3_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw3a wl3_n plo3 wl3_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw3b wl3_x phi0 wl3_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw3k wl3_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw3o WL3 wl3_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw3o WL3 wl3_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw4a wl4_n plo0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw4b wl4_n phi1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw4k wl4_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw4a wl4_n plo0 wl4_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw4b wl4_x phi1 wl4_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw4k wl4_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw4o WL4 wl4_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw4o WL4 wl4_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw5a wl5_n plo1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw5b wl5_n phi1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw5k wl5_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw5a wl5_n plo1 wl5_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw5b wl5_x phi1 wl5_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw5k wl5_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw5o WL5 wl5_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw5o WL5 wl5_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw6a wl6_n plo2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw6b wl6_n phi1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw6k wl6_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw6a wl6_n plo2 wl6_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw6b wl6_x phi1 wl6_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw6k wl6_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw6o WL6 wl6_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw6o WL6 wl6_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw7a wl7_n plo3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw7b wl7_n phi1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw7k wl7_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw7a wl7_n plo3 wl7_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw7b wl7_x phi1 wl7_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw7k wl7_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw7o WL7 wl7_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw7o WL7 wl7_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw8a wl8_n plo0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw8b wl8_n phi2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw8k wl8_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw8a wl8_n plo0 wl8_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw8b wl8_x phi2 wl8_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw8k wl8_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw8o WL8 wl8_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw8o WL8 wl8_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw9a wl9_n plo1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw9b wl9_n phi2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw9k wl9_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw9a wl9_n plo1 wl9_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw9b wl9_x phi2 wl9_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw9k wl9_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw9o WL9 wl9_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw9o WL9 wl9_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw10a wl10_n plo2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw10b wl10_n phi2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw10k wl10_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw10a wl10_n plo2 wl10_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw10b wl10_x phi2 wl10_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw10k wl10_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw10o WL10 wl10_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw10o WL10 wl10_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw11a wl11_n plo3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw11b wl11_n phi2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw11k wl11_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw11a wl11_n plo3 wl11_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw11b wl11_x phi2 wl11_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw11k wl11_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw11o WL11 wl11_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw11o WL11 wl11_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw12a wl12_n plo0 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw12b wl12_n phi3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw12k wl12_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw12a wl12_n plo0 wl12_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw12b wl12_x phi3 wl12_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw12k wl12_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw12o WL12 wl12_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw12o WL12 wl12_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw13a wl13_n plo1 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw13b wl13_n phi3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw13k wl13_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw13a wl13_n plo1 wl13_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw13b wl13_x phi3 wl13_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw13k wl13_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw13o WL13 wl13_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw13o WL13 wl13_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw14a wl14_n plo2 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw14b wl14_n phi3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw14k wl14_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw14a wl14_n plo2 wl14_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw14b wl14_x phi3 wl14_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw14k wl14_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw14o WL14 wl14_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw14o WL14 wl14_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

xpw15a wl15_n plo3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.4148p as=0.2318p pd=3.12u ps=1.6u
xpw15b wl15_n phi3 VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.2318p pd=1.6u ps=1.6u
xpw15k wl15_n KILL_N VDDP VDDP sg13_lv_pmos w=1.22u l=0.13u ng=1 ad=0.2318p as=0.4148p pd=1.6u ps=3.12u
xnw15a wl15_n plo3 wl15_x VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.3944p as=0.2204p pd=3u ps=1.54u
xnw15b wl15_x phi3 wl15_y VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.54u ps=1.54u
xnw15k wl15_y KILL_N VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.3944p pd=1.54u ps=3u
xpw15o WL15 wl15_n VDDP VDDP sg13_lv_pmos w=3.66u l=0.13u ng=1 ad=0.8784p as=0.8784p pd=6.32u ps=6.32u
xnw15o WL15 wl15_n VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=1 ad=0.8352p as=0.8352p pd=6.08u ps=6.08u

* WORDLINE CLAMPS
* Hold every wordline low while asleep or waking, when the drivers' supply floats or ramps.
xcl0 WL0 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl1 WL1 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl2 WL2 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl3 WL3 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl4 WL4 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl5 WL5 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl6 WL6 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl7 WL7 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl8 WL8 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl9 WL9 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl10 WL10 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl11 WL11 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl12 WL12 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl13 WL13 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl14 WL14 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcl15 WL15 ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rowdec
