* LDO loop gain by Tian's method, from the state that the die wakes to
* The deck defines en_start and feed_scale, the instances XBGR, XLDO and XPGC,
* and the loop break VINJ and IINJ between FB and FBIN.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Wake the regulator from EN low with VRECT held stiff
* An operating point with EN high can hold the bandgap off or land on the
* start-up's balance. The woken state steers the AC runs' operating point,
* and the measurement holds that operating point to it.
alterparam en_start = 0
alterparam feed_scale = 1e-6
reset
save all
tran 10n 25u 0 10n
let last = length(time) - 1
let vref_woken = v(vref)[last]
let vreg_woken = v(vreg)[last]
let en_first = v(en)[0]
set bgr = "xbgr."
set ldo = "xldo."
set pgc = "xpgc."
set top = ""
.include $ROOT/bench/held_state.inc
let held = v(vrect)[last]
alterparam ns_vrect = $&held
set wokenplot = $curplot

* Operating point of the AC runs
alterparam en_start = 1
alterparam feed_scale = 1
reset
save v(vref) v(vreg)
op
let vref_op = v(vref)
let vreg_op = v(vreg)
let vref_woken = {$wokenplot}.vref_woken
let vreg_woken = {$wokenplot}.vreg_woken
let en_first = {$wokenplot}.en_first
wrdata loop_start.txt vref_op vreg_op vref_woken vreg_woken en_first

* Voltage injection
save all
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 100 100meg
let tv = -v(fb) / v(fbin)
set voltage_plot = $curplot

* Current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 100meg
let ti = -(1 + i(vinj)) / i(vinj)

* Combine the two runs
let tv = {$voltage_plot}.tv
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let tre = real(loopgain)
let tim = imag(loopgain)
wrdata loop.txt tre tim
.endc
