.subckt sleep CLK CE LAT_G PATH_OFF PRE CE_R ISO ISO_N EQ_N RPRE_N VDDP VDD VSS

* CE INPUT AND ALWAYS-ON CE LATCH
* The latch gate is forced closed while isolated, so CE_R holds 0 through sleep and a CE that
* rises in the high phase starts no access in that cycle. The output is a NOR with ISO, so CE_R
* is held at 0 while asleep or waking whatever the storage node shows, and its keeper then
* rewrites ce_s to 1. A strike in sleep cannot start an access at the next wake.
xceb    ce_b    CE      VDD VSS sg13g2_buf_1
xlatgi  lat_gi  LAT_G ISO_N VDD VSS sg13g2_and2_1
xlatgin lat_gin lat_gi  VDD VSS sg13g2_inv_1
xpcein  ce_p    ce_b    VDD     VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpceen  ce_s    lat_gin ce_p    VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnceen  ce_s    lat_gi  ce_n    VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xncein  ce_n    ce_b    VSS     VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xpceoi  ce_o    ISO     VDD     VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpceo   CE_R    ce_s    ce_o    VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnceo   CE_R    ce_s    VSS     VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xnceoi  CE_R    ISO     VSS     VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
* keeper, as wide as the input latches' for the same critical charge
xpcefb  cek_p   CE_R    VDD     VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xpcefe  ce_s    lat_gi  cek_p   VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xncefe  ce_s    lat_gin cek_n   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xncefb  cek_n   CE_R    VSS     VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SLEEP STATE
* Set once the latched CE is low and the wordline path is off; CE high resets it at once, in
* either phase of CLK. ISO_N in the set gate keeps a floating PATH_OFF out of the state.
xcern   ce_r_n  CE_R    VDD VSS sg13g2_inv_1
xset    set     ce_r_n PATH_OFF ISO_N VDD VSS sg13g2_and3_1
xslp    slp     ce_b slp_n VDD VSS sg13g2_nor2_1
xslpn   slp_n   set slp VDD VSS sg13g2_nor2_1

* POWER-UP STATE
* Gate capacitance that holds slp_n low and pulls slp up with VDD, so the latch powers up asleep.
* Left balanced it stayed near mid-rail through the supply ramp at ss_cold and then switched the
* header at full strength at once (doc/notes/sleep-latch.md).
xporn   VSS slp_n VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xporp   VDD slp VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* HEADER GATE
* The latch sees one buffer input, and ISO is raised from the buffered gate, so the set pulse,
* which ISO_N ends, always outlasts the latch's own transition. With the header's 70 um on slp
* the set pulse ended first and the latch oscillated (doc/notes/sleep-latch.md). A _1 buffer
* opens the header over about a nanosecond, which limits the inrush into VDDP; with a _4 the
* setup bench stopped with a time step too small in its first wake at ss_cold.
xhdr    hdr     slp     VDD VSS sg13g2_buf_1
xhdrn   hdr_n   hdr     VDD VSS sg13g2_inv_1

* HEADER
* Carries only the periphery's logic current; the bitline restore draws on VDD through the
* precharge devices. 0.26 um for a sixth of the off current at 0.13 um. 80 um for the droop at
* ss_cold and 85 C, 43 nA off at ff_hot.
xhead0  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead1  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead2  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead3  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead4  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead5  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead6  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u
xhead7  VDDP hdr VDD VDD sg13_lv_pmos w=10u l=0.26u ng=4 ad=1.7p as=1.7p pd=14u ps=14u

* VDDP DECOUPLING
* NMOS gate capacitance, about 4 pF, carries the SAE and wordline edges so the header can stay
* small. The header's width, not this, holds the droop in an access (doc/notes/standby-leakage.md).
xdec0   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec1   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec2   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec3   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec4   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec5   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec6   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u
xdec7   VSS VDDP VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.7p as=1.7p pd=14u ps=14u

* VDDP READY
* The detector's output rises while asleep, and falls after wake once VDDP passes the switching
* point of this NAND. The narrow, long NMOS on VDDP puts that point well above mid-rail, about
* 0.7 V at ss and 85 C, clear of the droop of an access.
xrdyp1  vddp_low VDDP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdyp2  vddp_low hdr_n VDD VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdyn1  vddp_low VDDP rdy_x VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrdyn2  rdy_x hdr_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ISOLATION EDGE
* The detector's own edge follows VDDP's last approach to VDD and took 2.5 ns to fall at ss_cold.
* Two stages of gain give ISO a clean edge, so that every isolated gate of the macro is released
* at once rather than held in its switching region (doc/notes/convergence.md).
xrdyb   vddp_ok vddp_low VDD VSS sg13g2_inv_1
xiso    ISO     vddp_ok  VDD VSS sg13g2_inv_2
xison   ISO_N   ISO      VDD VSS sg13g2_inv_2

* ISOLATION TO VDD
* Equaliser off and replica precharge on while asleep or waking, so RBL is high when SAE can
* next fire. The Q capture enables are isolated in the timer.
xeqi    EQ_N    PRE ISO_N VDD VSS sg13g2_nand2_2
xrprei  RPRE_N  CLK ISO_N VDD VSS sg13g2_and2_2
.ends sleep
