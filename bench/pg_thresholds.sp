elltag_supply power-good thresholds
* The bandgap and pgcomp alone, with VREG forced by a slow ramp. At 0.25 mV/us
* the comparator's 0.4 us answer moves a trip by about 0.1 mV, and the 2 us
* falling delay lowers the falling point by about 0.5 mV.

* VRECT at vdd through 100 ohm
VSUP VSUPS 0 {vdd}
RSUP VSUPS VRECT 100

* EN rises at 1 us, so the bandgap starts from its EN-low state
VEN ENS 0 pulse(0 {vdd} 1u 1n 1n 1 2)
REN ENS EN 1k

* Reference and comparator, with the regulator's wire loads
XBGR VRECT 0 EN VREF IB_LDO IB_CMP REF_OK bandgap
XPGC VREG VRECT 0 VREF IB_CMP EN PG_RAW pgcomp
CW_VREF VREF 0 30f
CW_IBCMP IB_CMP 0 20f
CW_PGRAW PG_RAW 0 15f

* LDO bias input, a copy of the LDO's bias diode
XMLDOB IB_LDO IB_LDO VRECT VRECT sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VREG held at 1.12 V while the bandgap settles, then up to 1.30 V and back
VREG VREG 0 pwl(0 1.12 30u 1.12 750u 1.30 760u 1.30 1480u 1.12)

.control
set num_threads=1
save v(vrect) v(vreg) v(vref) v(pg_raw) v(ref_ok)
tran 100n 1480u 0 100n
set wr_singlescale
set wr_vecnames
wrdata pg_thresholds.txt vrect vreg vref pg_raw ref_ok
.endc
.end
