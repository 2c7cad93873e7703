.subckt ctrl CLK CE_R WE TM_WW A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ WLEN RWLEN PRE PRE_N PATH_OFF LAT_G WEN WDEN WWEN WWEN_N SISO VDD VSS

* CLOCK BUFFERS
xclkn   clk_n   CLK     VDD VSS sg13g2_inv_4
xclkb   clk_b   clk_n   VDD VSS sg13g2_inv_2

* LATCH GATE
* LAT_G = !CLK & PATH_OFF. It falls one gate after CLK rises, while the access path to WLEN is
* four gates longer, so the latches are closed before WLEN can rise. It rises only once PATH_OFF
* shows the wordline path off: with a plain inverted clock, data and address that a user changed
* just after the rising edge reached the write drivers and the decoder while the write wordline
* was still falling, and overwrote the word (hold bench at ff_hot, doc/notes/latch-opening.md).
* The _2 drive is for the 22 latch gates and the CE latch's isolation gate.
xlatg   LAT_G   CLK PATH_OFF VDD VSS sg13g2_nor2b_2

* INPUT LATCHES
* Open while CLK is low and the wordlines are off, so every latch is rewritten in every low
* phase and needs no reset. The CE latch is in the sleep block, on the always-on supply.
* The 22 latches share one gate pair. The kit latch buffers its gate twice inside, and those 44
* inverters were the largest charge of ctrl in every cycle (doc/notes/energy-per-access.md).
xlatgn  lat_gn  LAT_G   VDD VSS sg13g2_inv_2
xlwe    we_r    WE      LAT_G lat_gn VDD VSS ctrl_latch
xltm    tm_r    TM_WW   LAT_G lat_gn VDD VSS ctrl_latch
xla0    AR0     A0      LAT_G lat_gn VDD VSS ctrl_latch
xla1    AR1     A1      LAT_G lat_gn VDD VSS ctrl_latch
xla2    AR2     A2      LAT_G lat_gn VDD VSS ctrl_latch
xla3    AR3     A3      LAT_G lat_gn VDD VSS ctrl_latch
xld0    DR0     D0      LAT_G lat_gn VDD VSS ctrl_latch
xld1    DR1     D1      LAT_G lat_gn VDD VSS ctrl_latch
xld2    DR2     D2      LAT_G lat_gn VDD VSS ctrl_latch
xld3    DR3     D3      LAT_G lat_gn VDD VSS ctrl_latch
xld4    DR4     D4      LAT_G lat_gn VDD VSS ctrl_latch
xld5    DR5     D5      LAT_G lat_gn VDD VSS ctrl_latch
xld6    DR6     D6      LAT_G lat_gn VDD VSS ctrl_latch
xld7    DR7     D7      LAT_G lat_gn VDD VSS ctrl_latch
xld8    DR8     D8      LAT_G lat_gn VDD VSS ctrl_latch
xld9    DR9     D9      LAT_G lat_gn VDD VSS ctrl_latch
xld10   DR10    D10     LAT_G lat_gn VDD VSS ctrl_latch
xld11   DR11    D11     LAT_G lat_gn VDD VSS ctrl_latch
xld12   DR12    D12     LAT_G lat_gn VDD VSS ctrl_latch
xld13   DR13    D13     LAT_G lat_gn VDD VSS ctrl_latch
xld14   DR14    D14     LAT_G lat_gn VDD VSS ctrl_latch
xld15   DR15    D15     LAT_G lat_gn VDD VSS ctrl_latch

* READ-DONE LATCH
* done = CLK & (SAE | done), so a low clock always clears it, even while SAE is still high.
xrdone  done    done_n  SAE clk_b VDD VSS ctrl_done

* ACCESS PHASE
xacc    acc     clk_b CE_R VDD VSS sg13g2_and2_1
xwen    wen_i   acc we_r VDD VSS sg13g2_and2_1
xrdn    rd_n    we_r done VDD VSS sg13g2_nor2_1
* done_n goes straight into the wordline gate, two stages ahead of done and rd_n, so the
* read wordline closes sooner and the bitlines swing less
xwlenn  wlen_n  we_r done_n acc VDD VSS sg13g2_o21ai_1
* two more stages, so the precharge and the equaliser are off before a wordline rises
xwlend  wlen_d  wlen_n  VDD VSS sg13g2_buf_1
xwlen   WLEN    wlen_d  VDD VSS sg13g2_inv_2
* RWLEN is taken after WLEN's driver, so the replica path can never start ahead of the decoder.
* When it led WLEN by a buffer, the drawn decoder's load on WLEN let the replica kill the
* wordline before it reached half supply (doc/notes/replica-tracking.md).
xrwlen  RWLEN   WLEN rd_n VDD VSS sg13g2_and2_1

* PRECHARGE
* Precharge and equaliser turn off two stages ahead of WLEN, but come back only after a delay
* that covers the decoder, so they never fight a wordline that is still high.
xpdly1  pre_d1  wlen_d  VDD VSS sg13g2_buf_1
xpdly2  PATH_OFF pre_d1 VDD VSS sg13g2_buf_1
xpren   PRE_N   wlen_n PATH_OFF VDD VSS sg13g2_nand2_2
xpre    PRE     PRE_N   VDD VSS sg13g2_inv_2

* WRITE ENABLES
* Both write enables follow WEN, which is gated by the high phase of CLK.
xtmn    tm_n    tm_r    VDD VSS sg13g2_inv_1
* WDEN waits for WLEN, which comes after the precharge gates and the equaliser are off,
* and falls with wen_i ahead of them.
xwden   wden_i  WLEN wen_i tm_n VDD VSS sg13g2_and3_1
xwwen   wwen_i  wen_i tm_r VDD VSS sg13g2_and2_1
xwenb   WEN     wen_i   VDD VSS sg13g2_buf_4
xwdenb  WDEN    wden_i  VDD VSS sg13g2_buf_4
xwwenb  WWEN    wwen_i  VDD VSS sg13g2_buf_4
xwwennb WWEN_N  wwen_i  VDD VSS sg13g2_inv_4

* SENSE ISOLATION
* Held past the end of a write until the written bitline is restored, so the sense latch nodes
* do not share their charge with a bitline still at ground.
xwlate  wen_late wen_i  VDD VSS sg13g2_dlygate4sd3_1
xsiso   siso_i  wen_i wen_late VDD VSS sg13g2_or2_1
xsisob  SISO    siso_i  VDD VSS sg13g2_buf_4
.ends ctrl

* INPUT LATCH
* Clocked inverter in, inverter out, and a clocked feedback inverter from Q back to the storage
* node. Transparent while G is high.
.subckt ctrl_latch Q D G G_N VDD VSS
xpin    in_p    D       VDD     VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpinen  store   G_N     in_p    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xninen  store   G       in_n    VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xnin    in_n    D       VSS     VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u

* Output drive as the kit latch's, for the write drivers and the predecoders
xpq     Q       store   VDD     VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
xnq     Q       store   VSS     VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u

* KEEPER
* Clocked, so it never fights the input inverter and can be sized for the critical charge of the
* cells: with a 0.3 um stack a strike of 5.8 fC flipped store at ss_cold (doc/notes/periphery-strike.md).
xpfb    fb_p    Q       VDD     VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xpfben  store   G       fb_p    VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xnfben  store   G_N     fb_n    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnfb    fb_n    Q       VSS     VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends ctrl_latch

* READ-DONE LATCH
.subckt ctrl_done DONE DONE_N SAE CLK_B VDD VSS
xdonen  DONE_N  SAE DONE CLK_B VDD VSS sg13g2_o21ai_1
xdone   DONE    DONE_N  VDD VSS sg13g2_inv_1
.ends ctrl_done
