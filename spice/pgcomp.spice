* pgcomp
.subckt pgcomp VREG VRECT VSS VREF IBIAS EN PG_RAW

* VREG divider with hysteresis
* PG_RAW rises at VREG = 1.166 V and falls at 1.160 V with VREF = 0.598 V,
* and falls above 1.255 V. 4.8 Mohm in all takes 0.23 uA from VREG.
* The hysteresis is kept to about 6.5 mV, so the lowest regulated VREG clears
* the rising point by 3 sigma of the LDO's and this comparator's offsets.
XRT VREG DIV VSS sky130_fd_pr__res_high_po w=0.35 l=2569.6
XRB1A DIV OVDIV VSS sky130_fd_pr__res_high_po w=0.35 l=200.3
XRB1B OVDIV HYS VSS sky130_fd_pr__res_high_po w=0.35 l=2501.3
XRB2 HYS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
XMHYS HYS UVBAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Divider speed-up
* The MIM carries VREG's edges to DIV past the 1.2 Mohm tap and the gate of
* XMP1, which otherwise lag VREG by about 0.5 us. It is sized a little above
* the compensated value at slow, so DIV lags by little at fast.
XCSP VREG DIV sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Bias mirror, 50 nA from the bandgap
XMPB IBIAS IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Undervoltage comparator, 100 nA tail
XMPT1 TAIL IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT2 TAIL IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair and mirror load
* 64 um2 of gate and 32 um2 of mirror for about 4 mV of offset sigma at VREG
* The VREF-side gates are kept at this size because they slow VREF, which the LDO's soft start already pulls during bgr_start at slow.
XMP1 MIR DIV TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 OUT1 VREF TAIL VRECT sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 OUT1 MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage, 50 nA load
XMP3 OUT2 IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 OUT2 OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Undervoltage flag, high while VREG is above its low threshold
XMP4 UVOK OUT2 VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 UVOK OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hysteresis switch drive
* XMHYS follows the flag, not OUT2, so the hysteresis is switched at the same
* OUT2 level as UVOK and the comparator cannot rest between the two.
XMP8 UVBAD UVOK VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN8 UVBAD UVOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Overvoltage comparator, 25 nA tail
* Its offset only has to keep the highest regulated VREG below the trip, so the pair is half the size and loads VREF less.
XMPTO TAILO IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1O MIRO OVDIV TAILO VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2O OUT1O VREF TAILO VRECT sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1O MIRO MIRO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2O OUT1O MIRO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3O OVOK IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3O OVOK OUT1O VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Both flags good
XMP5A PGB UVOK VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5B PGB OVOK VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5A PGB UVOK NAND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5B NAND OVOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 GOOD PGB VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 GOOD PGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Falling delay, about 2 us
* LATE is charged by a starved bias copy once either flag goes bad and is
* cleared at once when both are good, so PG_RAW rises at the comparator's speed
* and rides out VREG's short dips, which the MIM now passes to DIV.
XMPD1 DSRC IBIAS VRECT VRECT sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 LATE GOOD DSRC VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND LATE GOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD LATE VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP7 PG_RAW LATE VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 PG_RAW LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Disable, output low
* With the bandgap off the bias floats, so OUT1 is held low, OUT2 high and
* LATE high, which drops PG_RAW without the delay.
XMPEI ENB EN VRECT VRECT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNEI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOFF OUT1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOFFO OUT1O ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOFF OUT2 EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBOFF IBIAS EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLOFF LATE EN VRECT VRECT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pgcomp
