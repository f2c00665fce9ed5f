* Carrier bench body, shared by the harvest and clamp decks

* Antenna and L-match
* Balanced 73 ohm source behind the series inductor, Q = 30.
* Lm is tuned with Cm on the extracted core (see spice/elltag_supply.spice).
.param freq = 915e6
.param carrier = 1
.param va = {carrier * sqrt(8 * 73 * 1e-3 * pwr(10, pin_dbm / 10))}
.param lm = 115n
.param rlm = {2 * 3.14159265 * freq * lm / 2 / 30}
VAP ANTP 0 dc 0 sin(0 {va / 2} {freq})
VAN ANTN 0 dc 0 sin(0 {-va / 2} {freq})
RAP ANTP LP1 36.5
RAN ANTN LN1 36.5
LMP LP1 LP2 {lm / 2}
LMN LN1 LN2 {lm / 2}
RLP LP2 RFP {rlm}
RLN LN2 RFN {rlm}

XDUT RFP RFN VRECT VREG EN PG 0 elltag_supply

* EN from a 1.2 V logic driver, rising at 1 us in a held run
.param en_start = 1
VEN ENS 0 dc {ven} pwl(0 {en_start * ven} 1u {ven})
REN ENS EN 1k

* Tag logic, 10 uA
ILOAD VREG 0 10u
CPG PG 0 20f

* Preset source for VRECT, open from preset_open on
* A source rather than .ic holds VRECT, because ngspice's transient fallback
* for a failed operating point drops .ic values.
.param preset_open = 1p
VPRE VPRES 0 {vpreset}
SPRE VPRES VRECT PRESET 0 preset_switch
VPRESET PRESET 0 pwl(0 1 {preset_open} 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Regulated start state
* Newton gets 5000 iterations, because the default 100, and on one typical
* die even 1000, end in ngspice's transient fallback, which drops the .ic
* presets and leaves the regulator off its settled state.
.option itl1=5000
.include $ROOT/bench/presets.inc
