* bandgap

.subckt bandgap VRECT VSS EN VREF IB_LDO IB_CMP REF_OK

* core source A
* Run every core source at 200 nA, W/L 0.2 and 180 um2 (gm/ID about 12), over 0.2 V of source resistor that cuts the mismatch of the lvt PMOS by about three.
XRSA_1 VRECT SA VSS sky130_fd_pr__res_high_po w=0.35 l=1000.0
XMPA_1 mpa_1 PG SA VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPA_2 VA PG mpa_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* core source B
XRSB_1 VRECT SB VSS sky130_fd_pr__res_high_po w=0.35 l=1000.0
XMPB_1 mpb_1 PG SB VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPB_2 VB PG mpb_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output sources, 2 x 200 nA
* Two sources into half of R3 halve the output's own mismatch and the VREF shift that the LDO's soft start couples in.
XRSO_1 VRECT SO VSS sky130_fd_pr__res_high_po w=0.35 l=1000.0
XMPO_1 mpo_1 PG SO VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPO_2 VREF PG mpo_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRSO_2 VRECT SO2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000.0
XMPO_3 mpo_3 PG SO2 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPO_4 VREF PG mpo_3 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* core bipolars 1 : 8
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_1 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_2 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_3 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_4 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_5 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_6 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_7 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_8 VSS VSS VE8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT resistor, 0.6 Mohm for 100 nA
XR1_1 VB VE8 VSS sky130_fd_pr__res_high_po w=0.35 l=540.0

* VBE resistors, 7.1 Mohm each
* Set R2 for a flat VREF from 0 to 70 C, then R3 for VREG = 1.200 V at 20 uA, tt, 27 C, VRECT 1.7 V (VREF 0.598 V).
XR2A_1 VA r2a_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2A_2 r2a_1 r2a_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2A_3 r2a_2 r2a_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2A_4 r2a_3 r2a_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2A_5 r2a_4 r2a_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2A_6 r2a_5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1360.0
XR2B_1 VB r2b_t VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ tap at 0.94 VB for the headroom comparator
XR2B_T r2b_t r2b_1 VSS sky130_fd_pr__res_high_po w=0.35 l=600
XR2B_2 r2b_1 r2b_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2B_3 r2b_2 r2b_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2B_4 r2b_3 r2b_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2B_5 r2b_4 r2b_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2B_6 r2b_5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1360.0

* output resistor, 1.7 Mohm
XR3_1 VREF r3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR3_2 r3_1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=506.1

* OTA input pair, 100 um2 a side at 130 nA (gm/ID about 23)
XMIA_1 PG VA TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIA_2 PG VA TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIB_1 OD VB TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIB_2 OD VB TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OTA load, 255 nA a side
* Degenerate the load by 0.2 V so that its mismatch adds little offset, and size it so that OD sits within 25 mV of PG.
* The 64 um2 devices cut the load's share of the VREF mismatch to a quarter of what W/L 2/8 gave.
XRSLB_1 VRECT SLB VSS sky130_fd_pr__res_high_po w=0.35 l=784
XRSLA_1 VRECT SLA VSS sky130_fd_pr__res_high_po w=0.35 l=784
XMLB_1 OD OD SLB VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLA_1 PG OD SLA VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias, about 85 nA
* Set the tail mostly by its resistor, because a tail that followed the core current could outgrow the load and latch the OTA with PG low.
XRST_1 VRECT rst_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRST_2 rst_1 rst_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRST_3 rst_2 rst_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRST_4 rst_3 ST VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMPT_1 NT PG ST VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNT_1 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT_2 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT_3 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT_4 NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA tail, six times the tail bias
XMT_1 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_2 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_3 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_4 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_5 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_6 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_7 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT_8 TAIL NT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VA filter
* Match the charging of VA to VB, whose bipolars sit behind R1, so that the OTA sees no false error while the core comes up.
XCA VA VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bias source, 100 nA
XRSN_1 VRECT rsn_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSN_2 rsn_1 SN VSS sky130_fd_pr__res_high_po w=0.35 l=1000.0
XMPN_1 mpn_1 PG SN VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN_2 NB PG mpn_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias diode, 25 nA a unit
XMND_1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND_2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND_3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND_4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs, 100 nA and 50 nA
XMLDO_1 IB_LDO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDO_2 IB_LDO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDO_3 IB_LDO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLDO_4 IB_LDO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_1 IB_CMP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_2 IB_CMP NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up detector, DN high while the core is dead
* Compare the canary with VE8, the VBE of the 8x bipolars, because below the bipolars' knee both follow the core current through resistors and the canary stays at 0.86 VE8 at any current and corner.
* The canary side is twice as wide, so DN is high with both inputs at VSS and falls once VC is 40 to 55 mV above VE8, while the kick holds VC at least 110 mV above VE8 from VRECT 1.3 V.
XMSUE_1 SUE ENB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ lvt, so DN is high from VRECT 1.1 V, before the kick's hvt devices switch
XRSU_1 SUE rsu_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 8 Mohm tail, 20 to 150 nA from VRECT 1.3 to 1.95 V
XRSU_2 rsu_1 rsu_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSU_3 rsu_2 rsu_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSU_4 rsu_3 rsu_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSU_5 rsu_4 rsu_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSU_6 rsu_5 rsu_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSU_7 rsu_6 rsu_7 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRSU_8 rsu_7 SUT VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMSUC_1 DN VC SUT SUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own well, so the pair works from VRECT 1.3 V
XMSUC_2 DN VC SUT SUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSUV_1 SUM VE8 SUT SUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the canary side, 2 um2 for offset
XMSUN_1 SUM SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror 1 : 1
XMSUN_2 DN SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIP_1 DNB DN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, because DN high is only the pair's VSG, 0.55 V at ff, 70 C
XMDIN_1 DNB DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, trips at DN 0.1 to 0.5 V

* kick stretch
* Raise SU at once while the core is dead, and discharge it with two bias units once the core runs.
* The detector releases only above half of the core current, when VA, VB and NB have nearly charged, so the kick can end 1 to 2 us after the release.
XMKP_1 SU DNB VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKB_1 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 50 nA
XMKB_2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK SU VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* kick Schmitt trigger, SUB low while the kick runs
* The hysteresis makes the kick all or nothing, so no partial kick can balance the OTA and hold the core below its current.
* The PMOS are hvt because in power-down each one blocks the whole of VRECT.
XMKSP_1 ksp SU VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKSP_2 SUB SU ksp VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKSP_3 ksp SUB VSS VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKSN_1 ksn SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKSN_2 SUB SU ksn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKSN_3 ksn SUB VRECT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up kick into PG and OD
* Short VA to VB during the kick so that both charge together and the OTA takes over without a false error.
XMSW_1 PG KICK PK VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMSW_2 OD KICK PK VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMEQ_1 VA KICK VB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset diode, 25 core sources wide, about 5 uA through RK
* Pull PG and OD only down to this diode, which lands the core at 65 to 160 % of its current from VRECT 1.3 to 1.95 V.
XRSP_1 VRECT SP VSS sky130_fd_pr__res_high_po w=0.35 l=40
XMPK_1 mpk_1 PK SP VRECT sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPK_2 PK PK mpk_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSK_1 PK KICK RK VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK_1 RK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* bipolar precharge, about 250 nA into VA and VB while the kick runs
* VA and VB carry about 1 pF of input pair and resistor, which the core currents alone take 3 us to charge at 0 C.
XRSQ_1 VRECT SQ VSS sky130_fd_pr__res_high_po w=0.35 l=800
XMPQ_1 mpq_1 PK SQ VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPQ_2 PQ PK mpq_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSQ_1 PQ KICK VA VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* headroom canary
* Run a core-source copy into 5.6 Mohm so that its drain sits near 1.0 V and it leaves saturation at about 1.3 V, before the OTA input runs out of drain voltage.
* TAP sits about 10 % above VREF while the canary is in saturation, so the comparator trips where TAP falls fastest, and HY lowers it by 2 % while REF_OK is low.
XRSC_1 VRECT SC VSS sky130_fd_pr__res_high_po w=0.35 l=1000.0
XMPC_1 mpc_1 PG SC VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC_2 VC PG mpc_1 VRECT sky130_fd_pr__pfet_01v8_lvt w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRCT_1 VC rct_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRCT_2 rct_1 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=1145
XRCB_1 TAP rcb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRCB_2 rcb_1 rcb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRCB_3 rcb_2 HY VSS sky130_fd_pr__res_high_po w=0.35 l=1245
XRCH_1 HY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60
XMHY_1 HY TDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* headroom comparator, CO low when TAP falls below VREF
* Three of the eight reference-side units take 0.94 VB instead of VREF, so the reference falls with VBE at hot and fast dies, where the canary's own knee sits about 30 mV higher.
* Keep the units at W/L 1/2, because W/L 2/4 units loaded VB enough to slow the core's start-up at slow.
XMCA_1 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_2 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_3 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_4 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_5 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_6 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_7 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA_8 CMA TAP CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB_1 CO VREF CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB_2 CO VREF CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB_3 CO VREF CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB_4 CO VREF CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB_5 CO VREF CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCV_1 CO r2b_t CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCV_2 CO r2b_t CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCV_3 CO r2b_t CT VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLA_1 CMA CMA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLA_2 CMA CMA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLB_1 CO CMA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLB_2 CO CMA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT_1 CT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREF floor comparator
* Pull FO low when VREF falls below 0.84 VA, which catches a deep brown-out where the canary and VREF shrink together.
XMFA_1 FMA VREF FT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB_1 FO r2a_1 FT VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLA_1 FMA FMA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFLB_1 FO FMA VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFT_1 FT NT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick driver
XMSIP_1 KICK SUB VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSIN_1 KICK SUB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* settling timer
* Hold TM at VRECT while the kick runs, either comparator reports low or EN is low, then discharge it at 25 nA, so REF_OK rises about 1.5 us after the kick ends.
* The LDO's soft start takes about 5 us at ss, 0 C, and it shifts VREF while it runs, so the timer is kept short.
XMTE_1 TM EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS_1 TM SUB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTC_1 TM CO VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTF_1 TM FO VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD_1 TM NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT VRECT TM sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* timer threshold
XMTP_1 TD TM VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN_1 TD TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XMB1P_1 TDB TD VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1N_1 TDB TD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P_1 REF_OK TDB VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2N_1 REF_OK TDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable inverter
XMENP_1 ENB EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN_1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* disable switches
XMXPG_1 PG EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXNB_1 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXNT_1 NT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXDN_1 DN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXDL_1 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bandgap
