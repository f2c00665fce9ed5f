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
CW_VRECT VRECT 0 100f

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

.include $ROOT/bench/loop_control.inc
.end
