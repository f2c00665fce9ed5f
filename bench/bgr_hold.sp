elltag_supply bandgap release from the kick state
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice

* VRECT held at vhold through 100 ohm
.param vhold = 1.45
VSUP VSUPS 0 {vhold}
RSUP VSUPS VRECT 100

* EN tied to VRECT, as in a passive tag
XREG VRECT VREG VRECT PG 0 regulator

* Tag logic, which follows VREG
RLOAD VREG 0 120k
CPG PG 0 20f

* Kick state, held through the operating point and open from 1 ns
* With SU pulled to VRECT the kick drives PG and OD to the preset diode and
* shorts VA to VB, the state that once held a mismatched core at VREF 0.32 V.
.param kick = 0
VKICK KICKS 0 {vhold}
SKICK KICKS xreg.xbgr.su KICKON 0 bench_switch
VKICKON KICKON 0 pwl(0 {kick} 1n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.include $ROOT/bench/regulated.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach supply 1.45 1.95
  alterparam vhold = $supply

  * Forced-on point of the same die, held for 30 us
  alterparam kick = 0
  reset
  save v(xreg.vref)
  tran 20n 30u 0 20n
  let held = v(xreg.vref)[length(v(xreg.vref)) - 1]
  set holdplot = $curplot

  * Release from the kick state
  alterparam kick = 1
  reset
  save v(vrect) v(xreg.vref) v(xreg.xbgr.kick)
  tran 20n 50.5u 0 20n
  let vref = v(xreg.vref)
  let kick = v(xreg.xbgr.kick)
  let vref_forced = vref * 0 + {$holdplot}.held
  wrdata bgr_hold_$supply vrect vref kick vref_forced
end
.endc
.end
