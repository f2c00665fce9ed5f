elltag_supply LDO loop gain by Tian's method
* R_RECT = 586 kohm, from the rect bench at typical on the schematic.
.param rrect = 586k
.param iload = 20u

* Rectifier Thevenin equivalent and storage capacitor
* The 1 GH feed sets VRECT to vdd at DC and is open from the lowest swept
* frequency up, where the loop sees R_RECT and Cs as the rectifier gives them.
VTH VTHS 0 {vdd}
.param feed_scale = 1
RRECT VTHS VRECT {rrect * feed_scale}
LFEED VTHS VRECT 1g
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000

* Bandgap, regulator and comparator, enabled
* EN rises at 1 us in the held run and is high from the start in the AC runs.
.param en_start = 1
VEN EN 0 dc {vdd} pwl(0 {en_start * vdd} 1u {vdd})
XBGR VRECT 0 EN VREF IB_LDO IB_CMP REF_OK bandgap
XLDO VRECT VREG 0 VREF IB_LDO EN 0 FB FBIN ldo
XPGC VREG VRECT 0 VREF IB_CMP EN PG_RAW pgcomp
CW_VREF VREF 0 30f
CW_IBLDO IB_LDO 0 20f
CW_IBCMP IB_CMP 0 20f
CW_VREG VREG 0 80f

* Tag logic at the load under test
ILOAD VREG 0 {iload}

* Loop break between the divider tap and the OTA input
VINJ FBIN FB dc 0 ac 0
IINJ 0 FB dc 0 ac 0

.include $ROOT/bench/held_nodeset_loop.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Wake the regulator from EN low with VRECT held at vdd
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
.end
