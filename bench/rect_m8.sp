rect_core output current at -8 dBm
.param pin_dbm = -8
.param vpreset = 1.45
.param freq = 915e6

* Matching network
* Lm 115 nH and Cm 9 x 9 um are the top level's, from a grid over both on
* the extracted core in the rect bench at -10 dBm.
.param lm = 115n
.param cm_side = 9
.param rlm = {2 * 3.14159265 * freq * lm / 2 / 30}

* Antenna and L-match
VAP ANTP 0 dc 0 sin(0 {sqrt(2 * 73 * 1e-3 * pwr(10, pin_dbm / 10))} {freq})
VAN ANTN 0 dc 0 sin(0 {-sqrt(2 * 73 * 1e-3 * pwr(10, pin_dbm / 10))} {freq})
RAP ANTP LP1 36.5
RAN ANTN LN1 36.5
LMP LP1 LP2 {lm / 2}
LMN LN1 LN2 {lm / 2}
RLP LP2 RFP {rlm}
RLN LN2 RFN {rlm}

* Rectifier with the top level's matching and storage capacitors
XRECT RFP RFN VRECT 0 rect_core
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w={cm_side} l={cm_side}
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000

* Presets of VRECT and the stage nodes
* The measurement gives no figure unless VRECT starts within 10 mV of vpreset.
.ic v(VRECT) = {vpreset}
.include $ROOT/bench/rect_presets.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) @c.xcs.c1[i]
tran 20p 327.87n 0 20p
let icap = @c.xcs.c1[i]
wrdata rect_output.txt vrect icap
.endc
.end
