elltag_supply active quiescent current
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT at 1.6 V through 100 ohm
VSUP VSUPS 0 1.6
RSUP VSUPS VRECT 100

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us from a 1.2 V logic driver
* The run starts from the EN-low operating point and wakes the regulator,
* because a forced-on operating point can hold the bandgap off.
VEN ENS 0 pulse(0 {ven} 1u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, 10 uA
ILOAD VREG 0 10u
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) i(vsup)
tran 10n 25u 0 10n
let ivrect = -i(vsup)
let iload = 0 * ivrect + 10u
set wr_singlescale
set wr_vecnames
wrdata quiescent.txt vrect vreg ivrect iload
.endc
.end
