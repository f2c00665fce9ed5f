* Carrier run of the harvest decks
.include $ROOT/bench/held_nodeset_carrier.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Wake the regulator from EN low with VRECT held at the preset and the carrier off
* An operating point with EN high can land on a state of the bandgap that is
* not the regulated one. The woken state then steers the carrier run's
* operating point, and the measurement holds the carrier run's start to it.
alterparam carrier = 0
alterparam preset_open = 1
alterparam en_start = 0
reset
save all
tran 10n 30u 0 10n
let last = length(time) - 1
let vref_held = v(xdut.xreg.vref)[last]
let vreg_held = v(vreg)[last]
set holdplot = $curplot
setplot new
let vref_set = {$holdplot}.vref_held
let vreg_set = {$holdplot}.vreg_held
wrdata carrier_settle.txt vref_set vreg_set
setplot $holdplot
set bgr = "xdut.xreg.xbgr."
set ldo = "xdut.xreg.xldo."
set pgc = "xdut.xreg.xpgc."
set top = "xdut.xreg."
.include $ROOT/bench/held_state.inc

* Carrier run, 300 cycles
alterparam carrier = 1
alterparam preset_open = 1e-12
alterparam en_start = 1
reset
save v(vrect) v(vreg) v(xdut.xreg.vref) v(xdut.xreg.ldo_en) v(xdut.xreg.ref_ok) @c.xdut.xcs.c1[i] @m.xdut.xreg.xldo.xmpass.msky130_fd_pr__pfet_01v8[id]
tran 20p 327.87n 0 20p
let vrect = v(vrect)
let vref = v(xdut.xreg.vref)
let ldo_en = v(xdut.xreg.ldo_en)
let ref_ok = v(xdut.xreg.ref_ok)
let icap = @c.xdut.xcs.c1[i]
let ipass = @m.xdut.xreg.xldo.xmpass.msky130_fd_pr__pfet_01v8[id]
wrdata carrier.txt vrect vref vreg ldo_en ref_ok icap ipass
.endc
