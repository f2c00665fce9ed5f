elltag_supply cold start with EN tied to VRECT
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT rises from vstart to 1.7 V at 0.22 V/us through 100 ohm
.param vstart = 1.7
VSUP VSUPS 0 dc 1.7 pwl(0 {vstart} 1u {vstart} 6u 1.7)
RSUP VSUPS VRECT 100

* EN tied to VRECT, as in a passive tag
XREG VRECT VREG VRECT PG 0 regulator
RLOAD VREG 0 120k
CPG PG 0 20f

* Forced-on state at 1.7 V
.include $ROOT/bench/regulated.inc

* REF_SEEN powered up set
* The latch's storage node and its inverse are preset, so ldo_en is high
* before the bandgap runs.
.ic v(xreg.xseq.ref_seen) = 0.6 v(xreg.xseq.xu_ref_seen.a_560_425#) = 0.6 v(xreg.xseq.xu_ref_seen.a_711_21#) = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Forced-on state of the same die at 1.7 V, held for 30 us
* The operating point alone can land on the start-up's unstable balance,
* which the held run leaves.
save v(xreg.vref) v(vreg)
tran 20n 30u 0 20n
let last = length(vreg) - 1
let vref_held = v(xreg.vref)[last]
let vreg_held = vreg[last]
set holdplot = $curplot
setplot new
let vref_forced = {$holdplot}.vref_held
let vreg_forced = {$holdplot}.vreg_held
wrdata coldstart_forced.txt vref_forced vreg_forced

* Cold start from 0.6 V
alterparam vstart = 0.6
reset
save v(vrect) v(vreg) v(pg) v(xreg.ldo_en)
tran 10n 40u 0 10n
let ldo_en = v(xreg.ldo_en)
wrdata coldstart.txt vrect vreg pg ldo_en
.endc
.end
