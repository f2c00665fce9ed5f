elltag_supply wake-up
* R_RECT = 586 kohm, from the rect bench at typical on the schematic.
.param rrect = 586k
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* 1.7 V source behind the rectifier's output resistance
VTH VTHS 0 1.7
RRECT VTHS VRECT {rrect}
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000

* EN-low start state
* VRECT is held through a switch that opens at 1 ps, at the sleep current's
* drop below 1.7 V. The operating point behind R_RECT alone fails on some
* mismatch samples, and ngspice's fallback then leaves VRECT near 0.5 V.
VPRE VPRES 0 1.7
SPRE VPRES VRECT PRESET 0 bench_switch
VPRESET PRESET 0 pwl(0 1 1p 0)

* Stiff 1.7 V supply from 28 us, for the settled VREG of the same die
VSTIFF VSTIFFS 0 1.7
RSTIFF VSTIFFS VSTIFFR 100
SSTIFF VSTIFFR VRECT STIFF 0 bench_switch
VSTIFFON STIFF 0 pwl(0 0 28u 0 28.001u 1)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* EN rises at 2 us from a logic driver at the corner's high level
VEN ENS 0 pulse(0 {ven} 2u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, which follows VREG as it ramps
XREG VRECT VREG EN PG 0 regulator
RLOAD VREG 0 120k
CPG PG 0 20f

.control
set num_threads=1

* Set the hold to the EN-low state's VRECT
op
let isleep = -vpre#branch
let vstart = 1.7 - isleep * 586e3
alter vpre dc = $&vstart

save v(vrect) v(vreg) v(pg)
tran 20n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vrect vreg pg
.endc
.end
