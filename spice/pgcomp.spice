* pgcomp
.subckt pgcomp VREG VRECT VSS VREF IBIAS EN PG_RAW

* VREG divider with hysteresis
* PG_RAW falls at VREG = 1.160 V, rises at 1.172 V and falls above 1.250 V with VREF = 0.600 V.
* 4.8 Mohm in all takes 0.25 uA from VREG. XRB1A is trimmed by 3 um for the comparators' own offset.
XRT VREG DIV VSS sky130_fd_pr__res_high_po w=0.35 l=2317
XRB1A DIV OVDIV VSS sky130_fd_pr__res_high_po w=0.35 l=176
XRB1B OVDIV HYS VSS sky130_fd_pr__res_high_po w=0.35 l=2255
XRB2 HYS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=52
XMHYS HYS OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, 50 nA from the bandgap
XMPB1 IBIAS IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 25 nA each
XMPB2 IBIAS IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN NB IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Undervoltage comparator, OUT1 high while DIV is above VREF
* NMOS lvt inputs give half the mismatch of PMOS lvt for the same gate area, and their tail keeps 0.17 V at ss, 0 C.
* 30 um2 a side gives 2.7 mV sigma at VREG from the pair. A larger pair is not used: the gate-to-source capacitance
* couples the tail, which follows DIV, into VREF, and that path closes a positive loop around the LDO.
XMNT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 50 nA
XMNT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 MIR DIV TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 OUT1 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 MIR MIR VRECT VRECT sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 96 um2, 1 mV sigma at VREG
XMP2 OUT1 MIR VRECT VRECT sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Second stage, a copy of the mirror load against a 25 nA sink
* It trips with OUT1 at the voltage of MIR, so both halves of the first stage see the same drain voltages.
XMP3 OUT2 OUT1 VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=2.67 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L of XMP1, small for speed
XMN3 OUT2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Undervoltage flag, high while VREG is above its low threshold
XMP4 UVOK OUT2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 UVOK OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Overvoltage comparator, OUT1O high while OVDIV is above VREF
* A smaller pair than the undervoltage one (6.5 mV sigma at VREG) keeps the coupling into VREF low.
XMNTO1 TAILO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTO2 TAILO NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1O MIRO OVDIV TAILO VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2O OUT1O VREF TAILO VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1O MIRO MIRO VRECT VRECT sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2O OUT1O MIRO VRECT VRECT sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3O OVOK OUT1O VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L of XMP1O
XMN3O OVOK NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output, both flags good
XMP5A PGB UVOK VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5B PGB OVOK VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5A PGB UVOK NAND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5B NAND OVOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 PG_RAW PGB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 PG_RAW PGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Disable, output low
* With the bandgap off the bias floats, so the tails are cut, OUT1 is held low and OUT2 high.
XMPEI ENB EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNEI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBOFF NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOFF OUT1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOFFO OUT1O ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOFF OUT2 EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBOFF IBIAS EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pgcomp
