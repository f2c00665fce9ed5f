elltag_supply load-step droop
* R_RECT = 586 kohm, from the rect bench at typical on the schematic.
.param rrect = 586k
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* Rectifier Thevenin equivalent and storage capacitor
VTH VTHS 0 {vdd}
RRECT VTHS VRECT {rrect}
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
VRVAL RVAL 0 {rrect}

* Stiff hold of VRECT at vdd until 20 us
* The regulator wakes from EN low behind the hold, because an operating point
* with EN high can hold the bandgap off, and the Thevenin source takes over
* when the hold opens.
VPRE VPRES 0 {vdd}
SPRE VPRES VRECT HOLD 0 bench_switch
VHOLD HOLD 0 pwl(0 1 20u 1 20.001u 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us from a 1.2 V logic driver
VEN ENS 0 pulse(0 {ven} 1u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, 10 uA and a 20 uA step of 5 us at 22 us
ILOAD VREG 0 10u
ISTEP VREG 0 pulse(0 20u 22u 1n 1n 5u 100u)
CPG PG 0 20f

.control
set num_threads=1

* Find the regulator's current at VRECT = vdd behind the hold
save vpre#branch v(vpres) v(rval)
tran 10n 19.9u 0 10n
let last = length(vpre#branch) - 1
let vnew = v(vpres)[last] - vpre#branch[last] * v(rval)[last]
alter vth dc = $&vnew

save v(vrect) v(vreg) v(pg)
tran 10n 28u 0 10n
set wr_singlescale
set wr_vecnames
wrdata droop.txt vrect vreg pg
.endc
.end
