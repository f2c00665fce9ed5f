elltag_supply limiter clamp at 0 dBm
.param pin_dbm = 0
.param vpreset = 1.95
.include $ROOT/spice/elltag_supply.spice
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice
.include $ROOT/bench/carrier.inc
.nodeset v(xdut.xreg.xbgr.su) = 0 v(xdut.xreg.vref) = 0.6 v(vreg) = 1.2

* Stiff hold of VRECT for the settling run, open in the carrier run
VHOLD VHOLDS 0 {vpreset}
RHOLD VHOLDS VRECT 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Settle the regulator with VRECT held at the preset and no carrier
* The limiter pulls VRECT from the preset toward its clamp level during the
* carrier run, so VREF and VREG are judged against this settled state.
alterparam pin_dbm = -300
reset
alter rhold = 1
save v(xdut.xreg.vref) v(vreg)
tran 2n 10u 0 2n
let last = length(vreg) - 1
let vref_set = v(xdut.xreg.vref)[last]
let vreg_set = vreg[last]
wrdata carrier_settle.txt vref_set vreg_set

* Carrier run
alterparam pin_dbm = 0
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
.end
