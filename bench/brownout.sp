elltag_supply brown-out
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT falls from 1.45 V at 25 us by 9 mV/us, through 100 ohm, until 62 us (1.117 V)
VSUP VSUPS 0 pwl(0 1.45 25u 1.45 75u 1.0)
RSUP VSUPS VRECT 100

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us from a 1.2 V logic driver
* The regulator wakes from EN low, because an operating point with EN high
* can hold the bandgap off.
VEN ENS 0 pulse(0 {ven} 1u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, 10 uA
ILOAD VREG 0 10u
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) v(pg)
tran 20n 62u 0 20n
set wr_singlescale
set wr_vecnames
wrdata brownout.txt vrect vreg pg
.endc
.end
