.subckt senseamp BL BLB SAE SISO SAEQ SAEQ_N Q VDDP VDD VSS

* ISOLATION
* The latch nodes follow the bitlines, and so share their precharge, while SAE is low.
* SISO isolates them through a write and until the written bitline is restored, so the
* write swing never reaches them. Every PMOS, those on VDDP too, sits in the n-well on VDD,
* because these devices and the latch nodes reach the bitline level while VDDP is low.
xpiso sn SAE sn_w VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xpisob snb SAE snb_w VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xpisow sn_w SISO BL VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xpisowb snb_w SISO BLB VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u

* LATCH
* 1 um by 0.2 um pair, about 12 mV of offset sigma by the kit mismatch coefficients
xnl sn snb tail VSS sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xnlb snb sn tail VSS sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xpl sn snb VDDP VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
xplb snb sn VDDP VDD sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.114p pd=1.88u ps=0.98u
* drawn as two 1 um fingers on either side of the tail contact
xnfoot_a tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
xnfoot_b tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u

* DETECTORS
* They switch near half the supply, so the common-mode dip of both latch nodes when SAE
* rises (at most 470 mV, at ff_hot) does not reach them, and Q changes once.
xpdet set snb VDDP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xndet set snb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpdetb rst sn VDDP VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xndetb rst sn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* drives the 2 um data PMOS of the pull-up stack
xprstn rst_n rst VDDP VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnrstn rst_n rst VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CAPTURE
* The enable of each stack sits at the rail and is the device held off while asleep, so a
* floating VDDP cannot write the hold latch. The data device, which switches last at the
* start and the end of a read, sits next to hold_n, one inverter away from Q.
xnsetd hold_n set ns VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xnsete ns SAEQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
* 3 um, so that Q still falls within 0.4 ns of SAE at ss_cold with the hold latch's load on hold_n
xprstd hold_n rst_n pr VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=0.57p pd=6.68u ps=3.38u
* 0.2 um long, about 3 nA off at ff_hot against 13 nA at 0.13 um
xprste pr SAEQ_N VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=0.57p as=1.02p pd=3.38u ps=6.68u

* HOLD LATCH
* The feedback is opened while SAEQ is high, so the stacks never fight it and its width costs
* only load. Sized for the critical charge of the cells: at 0.15 um a strike of 3.1 fC flipped
* it at ss_cold, at 1 um the lowest is 14.4 fC at fs_hot (doc/notes/periphery-strike.md).
* The PMOS are 0.26 um long for their off current.
xpfwd hold hold_n VDD VDD sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xnfwd hold hold_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xpfbd hold_n hold pf VDD sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.19p pd=2.68u ps=1.38u
xpfbe pf SAEQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xnfbd hold_n hold nf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.095p pd=1.68u ps=0.88u
xnfbe nf SAEQ_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u

* Q DRIVER
* It drives a kit inverter and 10 fF of wire. 1.2 um at 0.18 um has about the current of
* 1 um at 0.13 um and a third of its off current.
xpq Q hold_n VDD VDD sg13_lv_pmos w=1.2u l=0.18u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnq Q hold_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends senseamp
