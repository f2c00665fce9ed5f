elltag_supply LDO loop gain with the limiter clamping VRECT
* The rectifier's 0 dBm current, 150 uA (limiter_loop), behind R_RECT into
* Cs, the VRECT wire and the limiter, which sets VRECT at its clamp.
.param rrect = 586k
.param iload = 20u
.param feed_scale = 1
IRECT 0 VRECT 150u
RRECT VRECT 0 {rrect}
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
CW_VRECT VRECT 0 100f
XLIM VRECT 0 LIM_GATE LIM_GATE limiter

* Bandgap, regulator and comparator, enabled
* EN stands for the sequencer's VRECT-domain outputs. At 1.6 V it stays
* below the clamp at every corner, so no EN switch conducts.
.param en_start = 1
.param en_high = 1.6
VEN EN 0 dc {en_high} pwl(0 {en_start * en_high} 1u {en_high})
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

.include $ROOT/bench/loop_control.inc
.end
