elltag_supply PG through one short EN low pulse, VRECT at the limiter's knee
.include $ROOT/spice/regulator.spice
.include $ROOT/build/seq/elltag_seq.spice
.param pulse = 10n

* Rectifier at -10 dBm as its output characteristic
* 22.8 uA at 1.45 V with a 586 kohm slope (rect bench, extracted core,
* typical), into Cs, the VRECT wire and the limiter, which takes the current
* that the regulator leaves, so VRECT sits at the limiter's knee.
IRECT 0 VRECT 25.27u
RRECT VRECT 0 586k
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
CW_VRECT VRECT 0 100f
XLIM VRECT 0 LIM_GATE LIM_GATE limiter

XREG VRECT VREG EN PG 0 regulator
CW_VREG VREG 0 80f

* EN from a 1.2 V logic driver with 5 ns edges
* It rises at 1 us, and at 60 us, once Cs has recharged to the knee after
* the wake-up, falls for a width of pulse at half level.
.param width = {pulse}
.param low_end = {60u + max(width, 5.001n)}
VEN ENS 0 pwl(0 0 1u 0 1.005u {ven} 60u {ven} 60.005u 0 {low_end} 0 {low_end + 5n} {ven})
REN ENS EN 1k

* Tag logic: 10 uA, and a kit buffer on PG in the VREG domain
RLOAD VREG 0 120k
XPGLOAD PG 0 0 VREG VREG PG_BUF sky130_fd_sc_hd__buf_1
CPG PG 0 20f

.control
set num_threads=1
save v(vrect) v(vreg) v(pg) v(en)
tran 10n 91u 0 10n
set wr_singlescale
set wr_vecnames
wrdata en_glitch.txt vrect vreg pg en
.endc
.end
