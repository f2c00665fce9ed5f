elltag_supply line and load regulation
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT at 1.45 V, then 1.95 V from 40 us, through 100 ohm
VSUP VSUPS 0 pwl(0 1.45 36u 1.45 40u 1.95)
RSUP VSUPS VRECT 100

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us from a 1.2 V logic driver
* The regulator wakes from EN low, because an operating point with EN high
* can hold the bandgap off. The windows start 20 us later.
VEN ENS 0 pulse(0 {ven} 1u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, 10 uA with 30 uA from 28 to 36 us and from 48 to 56 us
ILOAD VREG 0 10u
ISTEP VREG 0 pulse(0 20u 28u 1n 1n 8u 20u)
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) v(pg)
tran 20n 56u 0 20n
set wr_singlescale
set wr_vecnames
wrdata line.txt vrect vreg pg
.endc
.end
