elltag_supply power-down current
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT at the corner's supply through 100 ohm
VSUP VSUPS 0 {vdd}
RSUP VSUPS VRECT 100

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us and falls at 22 us, from a 1.2 V logic driver
* The run starts from the EN-low operating point and wakes the regulator,
* because a forced-on operating point can hold the bandgap off, and the
* pass gate's pull-up must be seen acting on a running LDO.
VEN ENS 0 pwl(0 0 1u 0 1.001u {ven} 22u {ven} 22.001u 0)
REN ENS EN 1k

* Tag logic, which follows VREG down
RLOAD VREG 0 120k
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) i(vsup)
tran 10n 42.5u 0 10n
let ivrect = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt vrect vreg ivrect
.endc
.end
