* limiter

.subckt limiter VRECT VSS GATE GSHUNT

* sense stack, two diodes of four series devices
* Each diode is an effective W/L of 0.42/32 and carries 65 nA at the trip point,
* about 0.75 V a diode, where the stack drifts little with temperature.
XMA1_1 VRECT VRECT sa_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1_2 sa_1 VRECT sa_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1_3 sa_2 VRECT sa_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1_4 sa_3 VRECT SMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2_1 SMID SMID sb_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2_2 sb_1 SMID sb_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2_3 sb_2 SMID sb_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2_4 sb_3 SMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense copy into the comparator node, matched to the lower diode
XMG_1 CMP SMID sg_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG_2 sg_1 SMID sg_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG_3 sg_2 SMID sg_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG_4 sg_3 SMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference branch, 65 nA at the trip point
* The two lvt drops fall with temperature and with fast process, so the
* reference rises and cancels the drift of the sense stack.
XMPDB RTOP RTOP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB PREF PREF RTOP VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB_1 PREF rb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_2 rb_1 rb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_3 rb_2 rb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_4 rb_3 rb_4 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_5 rb_4 rb_5 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_6 rb_5 rb_6 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_7 rb_6 rb_7 VSS sky130_fd_pr__res_high_po w=0.35 l=1470
XRB_8 rb_7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1470

* reference copy and clamp, matched to the reference branch
* MPD holds CMP one lvt drop below VRECT while the limiter is off, so MP2 idles
* near 140 nA at 1.6 V and turns on without a dead zone. MPD and MPDB are
* twice MP2's width to keep that idle current with the wide MP2, and RB is
* lengthened to keep the knee at 1.685 V (typical).
XMPD CLAMP CLAMP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC CMP PREF CLAMP VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator hold capacitor, about 0.3 pF
* It holds CMP still near the loop crossing (0.75 to 1.05 MHz), so VRECT drives
* MP2 at its source there. A larger value slows the settling tail, and a much
* smaller one lets the slow comparator path ring with Cs.
XCX CMP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate driver, gm/ID 12 at 1.8 uA into 400 kohm
* During a field step CMP is held by CX, so VRECT itself must raise MP2's
* source-gate voltage until the shunt takes the step. The wide MP2 needs less
* of that rise than W = 1 um (peak 1.905 V against 1.960 V at ss, passives low).
XMP2 GATE CMP VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRG GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=440

* shunt, gm/ID 11 at 150 uA
XMSH VRECT GSHUNT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends limiter
