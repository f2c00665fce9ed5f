elltag_supply bandgap start-up
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT from 100 ohm, ramping from vstart to 1.6 V in 10 us
.param vstart = 1.6
VSUP VSUPS 0 dc 1.6 pwl(0 {vstart} 10u 1.6)
RSUP VSUPS VRECT 100

* EN tied to VRECT, as in a passive tag
XREG VRECT VREG VRECT PG 0 regulator

* Tag logic, which follows VREG
RLOAD VREG 0 120k
CPG PG 0 20f

.include $ROOT/bench/regulated.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Forced-on point: the regulated operating point at 1.6 V, held for 30 us
* Hold it because any start-up has an unstable balance between its kick and
* the core, which the operating point can land on; a held run leaves it.
save v(xreg.vref)
tran 20n 30u 0 20n
let held = v(xreg.vref)[length(v(xreg.vref)) - 1]
set holdplot = $curplot
setplot new
let vref_forced = {$holdplot}.held
wrdata bgr_forced.txt vref_forced

* Ramp from zero
alterparam vstart = 0
reset
save v(vrect) v(xreg.vref)
tran 10n 20.5u 0 10n
let vref = v(xreg.vref)
wrdata bgr_start.txt vrect vref
.endc
.end
