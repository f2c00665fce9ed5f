elltag_supply VREG at 20 uA for its mismatch spread
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT at 1.7 V through 100 ohm
VSUP VSUPS 0 1.7
RSUP VSUPS VRECT 100

* EN rises at 1 us from a logic driver at the corner's high level
VEN ENS 0 pulse(0 {ven} 1u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic at 20 uA
XREG VRECT VREG EN PG 0 regulator
ILOAD VREG 0 20u
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg)
tran 20n 24u 0 20n
set wr_singlescale
set wr_vecnames
wrdata vreg_sigma.txt vrect vreg
.endc
.end
