elltag_supply restart after short EN low pulses
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT at the corner's supply through 100 ohm
VSUP VSUPS 0 {vdd}
RSUP VSUPS VRECT 100

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us, then low for 50 ns at 22 us, 1 us at 45 us and 5 us at 68 us
* The run starts from the EN-low operating point and wakes the regulator
* first, because a forced-on operating point can hold the bandgap off.
VEN ENS 0 pwl(0 0 1u 0 1.001u {ven} 22u {ven} 22.001u 0 22.05u 0 22.051u {ven} 45u {ven} 45.001u 0 46u 0 46.001u {ven} 68u {ven} 68.001u 0 73u 0 73.001u {ven})
REN ENS EN 1k

* Tag logic, which follows VREG
RLOAD VREG 0 120k
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) v(pg)
tran 20n 93.5u 0 20n
set wr_singlescale
set wr_vecnames
wrdata en_pulse.txt vrect vreg pg
.endc
.end
