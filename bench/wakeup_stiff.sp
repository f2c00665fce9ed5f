elltag_supply wake-up from a stiff VRECT
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT at vdd through 100 ohm, the low and high ends of the range
VSUP VSUPS 0 {vdd}
RSUP VSUPS VRECT 100

* EN rises at 2 us from a logic driver at the corner's high level
VEN ENS 0 pulse(0 {ven} 2u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, which follows VREG as it ramps
XREG VRECT VREG EN PG 0 regulator
RLOAD VREG 0 120k
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) v(pg)
tran 20n 40u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vrect vreg pg
.endc
.end
