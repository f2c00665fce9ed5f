elltag_supply cold start with EN tied to VRECT
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT rises from 0.6 V to 1.7 V at 0.22 V/us through 100 ohm
* The DC value serves the forced-on operating point, the ramp the transient.
VSUP VSUPS 0 dc 1.7 pwl(0 0.6 1u 0.6 6u 1.7)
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

* Forced-on operating point of the same die at 1.7 V
op
let vref_forced = v(xreg.vref)
let vreg_forced = v(vreg)
wrdata coldstart_forced.txt vref_forced vreg_forced

* Cold start
save v(vrect) v(vreg) v(pg) v(xreg.ldo_en)
tran 10n 40u 0 10n
let ldo_en = v(xreg.ldo_en)
wrdata coldstart.txt vrect vreg pg ldo_en
.endc
.end
