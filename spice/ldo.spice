* ldo
.subckt ldo VRECT VREG VSS VREF IBIAS EN DIS FB FBIN

* bias mirror
XMBIAS IBIAS IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 nA, 32 um2 so that the tail ratio adds 0.5 mV at VREG
XMTAIL1 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 units, 0.3 uA tail
XMTAIL2 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTAIL3 tail IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair
* 144 um2 a side keeps the pair at 2.9 mV sigma referred to VREG.
* The wells go to VRECT, not to the tail: with the well on the tail, the gate-to-well capacitance
* couples the tail swing into VREF, whose 3 Mohm cannot hold it, at a cost of 8 degrees of phase margin.
XMINREF left VREF tail VRECT sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMINFB right FBIN tail VRECT sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Soft start
* A ramp gate beside XMINREF makes the OTA follow the lower of VREF and the ramp, so VREG rises with the ramp and does not overshoot.
* The ramp runs on to VRECT and turns its device off, which leaves no offset, and the ramp needs no current from VREF.
XMINRAMP left ramp tail VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L a quarter of the pair's
XMRAMP ramp IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA into 0.72 pF, VREG at 0.28 V/us
XCRAMP ramp VSS sky130_fd_pr__cap_mim_m3_2 w=19 l=19 $ ramp reaches VREF after the bandgap overshoot of a cold start at fast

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

* Mirrors
* Every mirror unit sits on its own source resistor of 0.1 V, which cuts its share of the offset by four.
* More would leave the pair too little drain voltage at ff, 70 C, and XMLIFT too little at ss, 1.45 V.

* reference side, mirrored up to VRECT
XMLEFT left left sleft VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 uA
XRLEFT sleft VSS VSS sky130_fd_pr__res_high_po w=0.35 l=667 $ 0.67 Mohm
XMLIFT1 mirror left slift1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units, gain 2
XRLIFT1 slift1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=667
XMLIFT2 mirror left slift2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRLIFT2 slift2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=667
XMTOP1 mirror mirror stop1 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 75 nA each
XRTOP1S VRECT stop1 VSS sky130_fd_pr__res_high_po w=0.35 l=1333 $ 1.33 Mohm
XMTOP2 mirror mirror stop2 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTOP2S VRECT stop2 VSS sky130_fd_pr__res_high_po w=0.35 l=1333
XMTOP3 mirror mirror stop3 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTOP3S VRECT stop3 VSS sky130_fd_pr__res_high_po w=0.35 l=1333
XMTOP4 mirror mirror stop4 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTOP4S VRECT stop4 VSS sky130_fd_pr__res_high_po w=0.35 l=1333

* Source 3/4 of the reference-side current into the pass gate.
* The missing quarter leaves 75 nA for the replica at zero input, the replica current at about 22 uA of load.
XMSOURCE1 gate mirror ssource1 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSOURCE1 VRECT ssource1 VSS sky130_fd_pr__res_high_po w=0.35 l=1333
XMSOURCE2 gate mirror ssource2 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSOURCE2 VRECT ssource2 VSS sky130_fd_pr__res_high_po w=0.35 l=1333
XMSOURCE3 gate mirror ssource3 VRECT sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSOURCE3 VRECT ssource3 VSS sky130_fd_pr__res_high_po w=0.35 l=1333

* feedback side
XMRIGHT right right sright VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMLEFT
XRRIGHT sright VSS VSS sky130_fd_pr__res_high_po w=0.35 l=667
XMSINK1 gate right ssink1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units, gain 2
XRSINK1 ssink1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=667
XMSINK2 gate right ssink2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSINK2 ssink2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=667

* Load the pass gate with a diode-connected replica of the pass device.
* The gate then follows VRECT at one pass-device Vsg, and the low gain keeps the gate pole above the loop bandwidth.
XMREPLICA1 stack1 gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 in series, pass current about 290 times the replica at tt
XMREPLICA2 stack2 gate stack1 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA3 stack3 gate stack2 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA4 stack4 gate stack3 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA5 stack5 gate stack4 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA6 stack6 gate stack5 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREPLICA7 gate gate stack6 VRECT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device
XMPASS VREG gate VRECT VRECT sky130_fd_pr__pfet_01v8 w=45 l=0.35 nf=45 ad=6.67 as=6.67 pd=15.3 ps=15.3 $ 1 um fingers as in the replica, gm/ID 15 at 30 uA, saturated at 0.18 V dropout

* disable switches
XMGATEOFF gate EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt, few nA with EN high at 1.2 V
XMBIASOFF IBIAS EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDISCHARGE VREG DIS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 300 pF to 60 mV in about 2 us

* Feedback divider, 300 kohm segments
* XRTOP5 is short by 7.2 um, which centres VREG on 1.200 V at 20 uA, tt, against the OTA's remaining systematic offset.
XRTOP1 VREG top1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRTOP5 top4 fb VSS sky130_fd_pr__res_high_po w=0.35 l=292.8
XRBOTTOM1 fb bottom1 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM4 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRBOTTOM5 bottom4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300

* divider compensation
XCTOP VREG fb sky130_fd_pr__cap_mim_m3_2 w=16 l=16
XCBOTTOM fb VSS sky130_fd_pr__cap_mim_m3_2 w=11 l=11 $ smaller than XCTOP by the input pair's gate capacitance

* output capacitor
XCLOAD VREG VSS sky130_fd_pr__cap_mim_m3_2 w=387 l=387

.ends ldo
