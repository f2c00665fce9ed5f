* ldo
.subckt ldo VRECT VREG VSS VREF IBIAS EN DIS FB FBIN

* bias mirror
XMBIAS IBIAS IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 nA, 8 um2 because the tail current sets the systematic offset
XMTAIL1 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units, 0.6 uA tail
XMTAIL2 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL3 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL4 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL5 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL6 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
XMINREF left VREF tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.3 uA, 32 um2, because larger pairs raised the fast cold-start peak
XMINFB right FBIN tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Soft start
* A current into FB holds VREG at 2 (VREF - Iss Rth), with Rth the divider's 750 kohm, and Iss falls as the ramp rises.
* The OTA stays near balance throughout, so its tail does not move under VREF's gate.
* The source is degenerated, so Iss falls linearly with the ramp and ends in XMSS's subthreshold tail, with no offset left.
XMRAMP ramp IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA into 0.39 pF
XCRAMP ramp VSS sky130_fd_pr__cap_mim_m3_2 w=14 l=14
XMSSON sstop enb VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts Iss while EN is low
XRSS1 sstop ss1 VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRSS2 ss1 ss2 VSS sky130_fd_pr__res_high_po w=0.35 l=270
XRSS3 ss2 ssdeg VSS sky130_fd_pr__res_high_po w=0.35 l=270
XMSS FB ramp ssdeg ssdeg sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.45 V, ss

* Kick FB above VREF at enable.
* XCSS dumps about 0.7 pC through XMSS into FB as sstop rises, before the OTA's tail is up, so the pass device stays off.
XCSS sstop ssdeg sky130_fd_pr__cap_mim_m3_2 w=22 l=22

* Skip the ramp's dead zone.
* While the pass gate sits near VRECT the follower charges the ramp at 0.1 uA more, until Iss is low enough for VREG to rise.
* The pass gate then falls one pass Vsg below VRECT and cuts the follower, whatever VRECT is.
XMFASTSRC fast IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFAST fast gate ramp VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp reset while EN is low
XMENP enb EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, off with EN high at 1.2 V
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRAMPOFF ramp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold the ramp at VSS until VREF passes about 0.45 V.
* With EN tied high the bias mirror conducts before the bandgap has started, so the ramp would otherwise be charged already.
* The pull-up is cut once VREG is up, so the hold draws no current in regulation.
XMHOLDUP holdfeed IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 nA
XMHOLDCUT hold VREG holdfeed VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, off at VRECT - VREG up to 0.75 V
XMHOLDDOWN hold VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA at VGS 0.46 V, tt
XMRAMPHOLD ramp hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference side, mirrored up to VRECT
XMLEFT left left VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=10.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ 9 um2 in strong inversion, so its offset counts less at the input; W/L 0.08 leaves the pair's drains headroom at ff, 70 C
XMLIFT1 mirror left VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=10.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ 2 units, gain 2
XMLIFT2 mirror left VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=10.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XMTOP1 mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA in 4 units, long for a low gm/ID
XMTOP2 mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTOP3 mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTOP4 mirror mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source only 3/4 of the reference-side current into the pass gate.
* The missing quarter leaves 150 nA for the two replica stacks at zero input, which puts zero offset near a 23 uA load at tt.
XMSOURCE1 gate mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSOURCE2 gate mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSOURCE3 gate mirror VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback side
XMRIGHT right right VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=10.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ matches XMLEFT
XMSINK1 gate right VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=10.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ 2 units, gain 2
XMSINK2 gate right VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=10.6 ad=0.2465 as=0.2465 pd=2.28 ps=2.28

* Load the pass gate with two diode-connected replica stacks of the pass device.
* The gate then follows VRECT at one pass-device Vsg, and the low gain keeps the gate pole above the loop bandwidth.
* Two stacks double the gate's conductance, which sets the loop's second pole, and the doubled OTA current keeps the loop gain.
XMREPLICA1 stack1 gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 in series, pass current about 110 times the two stacks
XMREPLICA2 stack2 gate stack1 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA3 stack3 gate stack2 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA4 stack4 gate stack3 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA5 stack5 gate stack4 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA6 stack6 gate stack5 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA7 gate gate stack6 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB1 stackb1 gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB2 stackb2 gate stackb1 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB3 stackb3 gate stackb2 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB4 stackb4 gate stackb3 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB5 stackb5 gate stackb4 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB6 stackb6 gate stackb5 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICB7 gate gate stackb6 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device
XMPASS VREG gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=45 l=0.35 nf=45 ad=6.67 as=6.67 pd=15.3 ps=15.3 $ 1 um fingers as in the replica, gm/ID 15 at 30 uA, saturated at 0.18 V dropout

* disable switches
XMGATEOFF gate EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, few nA with EN high at 1.2 V
XMBIASOFF IBIAS EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCBIASKICK IBIAS enb sky130_fd_pr__cap_mim_m3_2 w=7 l=7 $ pulls IBIAS near its level as EN rises, so the OTA wakes before FB's kick decays
XMDISCHARGE VREG DIS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 300 pF to 60 mV in about 2 us

* feedback divider, 300 kohm segments
XRTOP1 VREG top1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP5 top4 fb VSS sky130_fd_pr__res_high_po w=0.35 l=310.8 $ centres VREG at 1.200 V, 20 uA, tt
XRBOTTOM1 fb bottom1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM4 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM5 bottom4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300

* divider compensation
XCTOP VREG fb sky130_fd_pr__cap_mim_m3_2 w=16 l=16
XCBOTTOM fb VSS sky130_fd_pr__cap_mim_m3_2 w=16 l=16

* output capacitor
XCLOAD VREG VSS sky130_fd_pr__cap_mim_m3_2 w=387 l=387

.ends ldo
