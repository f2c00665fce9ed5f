* enbuf
.subckt enbuf EN VRECT VSS EN_H

* Input inverter
* The hvt pull-up passes 3.4 nA with a 1.14 V high at VRECT 1.95 V (ff, 70 C),
* so a logic-domain EN draws no crowbar current.
XMP1 ENB EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold time
* EN low empties HOLD at once, and EN high refills it through 2 Mohm.
* Neither path conducts in a steady state.
XMNH HOLD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPH hfeed ENB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRH_1 hfeed rh_1 VSS sky130_fd_pr__res_high_po w=0.35 l=900
XRH_2 rh_1 HOLD VSS sky130_fd_pr__res_high_po w=0.35 l=900
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Schmitt trigger on HOLD, HOLDB low while HOLD is high
* Once HOLD falls below the lower threshold, EN_H stays low until HOLD has
* climbed back past the upper one, 0.33 to 0.54 us at the sign-off corners.
* So every EN low pulse either leaves EN_H alone or powers the macro down
* for that long, and no block sees a pulse too short to finish its power-down.
XMSP_1 hsp HOLD VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP_2 HOLDB HOLD hsp VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP_3 hsp HOLDB VSS VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN_1 hsn HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN_2 HOLDB HOLD hsn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN_3 hsn HOLDB VRECT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter
XMP2 EN_H HOLDB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 EN_H HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends enbuf
