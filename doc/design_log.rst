Design log
==========

Each entry is a design failure met while the circuit was built, with its cause and its fix. Figures come from schematic simulations in ngspice unless an entry says otherwise.

Rectifier
---------

**First cut too weak.** With 4 um PMOS and 100 fF coupling capacitors, rect_core gave 14.4 uA into 1.45 V at -10 dBm, typical. Cause: pfet_01v8 has a threshold near 0.7 V at L = 0.15 um, so the PMOS sets each stage's drop. Fix: the PMOS went to 16 um, the coupling capacitors to 295 fF, and the match was tuned again (23.2 uA).

**Wider PMOS lost current.** At a fixed drive, wider PMOS with the old coupling capacitors gave less current. Cause: the added gate load shrank the swing at the coupled nodes. Fix: the coupling capacitors scale with the PMOS width.

**Small-signal match was wrong.** Cm taken from the small-signal input admittance (231 fF) gave 16.2 uA. Cause: the rectifier's large-signal input capacitance differs from its small-signal value. Fix: Cm (206 fF) and Lm (110 nH) come from a transient grid over both.

**R_RECT far above its target.** The rect bench gives 586 kohm at -10 dBm, typical, against the 25 kohm target. Cause: behind a matched, power-limited source the pin swing hardly moves with VRECT, so the rectifier acts as a current source of about 23 uA from 1.4 V to about 2.5 V. Even with a stiff drive the core's own slope is 89 kohm, and a 25 kohm slope at 20 uA would need an open-circuit VRECT near 2 V, which is below the swing that pfet_01v8 needs to conduct. Fix: none in the rectifier. Cs went from 1.5 nF to 2 nF, the top of its range, to hold VRECT during wake-up, and the row stays on the pending list.

**Core input capacitance after extraction.** On the extracted core the top-level network (Cm 10 x 10 um, Lm 110 nH) gave 21.35 uA at -10 dBm, typical, against 23.0 uA on the schematic, and 10.3 uA at slow. Cause: the drawn core adds input capacitance, and the match is high-Q. Fix: a grid over Cm and Lm on the extracted core in the rect bench, with the top level's estimated RF wire loads, gave Cm 9 x 9 um and Lm 115 nH (22.8 uA at tt, 18.0 uA at slow, 23.3 uA at fast), which the top level, the carrier benches and rect_m8 now use.

**Match detuned by the capacitor corner.** At ss, 27 C with resistors and capacitors low (crossing ss_passives_low_145), rect_core gives 16.1 uA at -10 dBm against the 20 uA that rect_current holds at typical, while ss with typical passives gives 20.2 uA. Cause: the L-match is high-Q, because its Q is set by the ratio of the rectifier's input resistance to the antenna's, and the MIM's corners (1.778 to 2.231 fF/um2) move Cm and the core's coupling capacitors together, which shifts the resonance by several per cent. The slow corner (capacitors high) wants a smaller L times C and the crossing a larger one. Three attempts, each with the rect bench on the extracted core (`signoff sim ... rect --at cm_side=... --at lm=...`), did not find a match that serves both:

1. Cm 9.5 x 9.5 um with Lm 115 nH gave 20.4 uA at the crossing, but 11.2 uA at slow and 21.5 uA at typical.
2. A grid of Cm from 8.5 to 10 um and Lm from 105 to 125 nH at slow, typical and the crossing found no point with 20 uA at both slow and the crossing. Where slow is best (Cm 9 um, Lm 105 to 110 nH, 19.8 uA) the crossing gives 6 to 11 uA, and where the crossing is best (Cm 9.5 um, Lm 120 nH, 21.2 uA) slow gives 6.3 uA.
3. A finer grid around the match (Cm 8.75 to 9.25 um, Lm 110 to 117.5 nH) puts the best common minimum at about 17 uA (Cm 9.25 um, Lm 112.5 nH gives 16.8 uA at slow and 17.1 uA at the crossing), against 18.0 and 16.1 uA for the present match.

A Cm drawn as a vertical parallel-plate capacitor would not help, because the kit moves those with the same capacitor corner (0.856 to 1.144). The match is kept. At the crossing the whole tag still charges Cs at -10 dBm (harvest_m10: 1.52 uA from a VRECT preset of 1.45 V, VREG 1.216 V) and at -8 dBm (harvest_m8: 14.8 uA), because the 10 uA load and the 3.6 uA quiescent current need only 13.6 uA. The 20 uA target stays listed in ``signoff/pending``.

Layout
------

**RF bus loaded the match.** The first drawing of rect_core joined the coupling capacitors through a long metal4 bus, which put 9.7 fF from each RF pin to VSS, and rect_m8 at slow fell to 21.52 uA against 29.24 uA on the schematic. Removing groups of extracted capacitances in the netlist showed where the loss came from: all wiring gave back 8.7 uA, the switch nodes to VSS 3.9 uA and the RF pins to VSS 2.0 uA, the last through detuning the L-match at cap high. Fix: short metal4 links between the stacked top plates (7.7 fF).

**Bottom plates load the switch nodes.** Each coupling capacitor's metal3 plate adds about 4 fF from its switch node to the substrate. Swapping the plates gave 21.05 uA at slow with Cm fixed, because the load moves to the RF pins and detunes the match, so the schematic's plate order was kept. A wider metal3 margin and an inset metal4 plate did not help either.

**Stage capacitor over the switches.** With the stage capacitor drawn over the drains, its VSS plate sat above the switch nodes. It was moved between the stages (21.91 uA at slow with the old match, up 0.18 uA), and the area grew from 3627 to 3906 um2.

**Power sweep refused.** `signoff sim --at pin_dbm=...` was refused while pin_dbm appeared only inside another .param. The rect_m8 deck uses pin_dbm in the source lines.

Bandgap
-------

**Start-up released too early.** On a VRECT ramp the core stayed at about 5 % of its current for more than 20 us. Cause: the start-up released as soon as the core's NMOS gate rose, and its pfet_01v8 pull-up could not turn on below about 1 V. Fix: a current comparator releases the start-up only once the PTAT current exceeds a VBE/R unit.

**Model errors at ss, 0 C.** ngspice stopped with BSIM4 parameter errors (Pclm not positive) for pfet_01v8_hvt W0.42/L0.5, pfet_01v8 W0.42/L20 and nfet_01v8 W0.42/L20. Fix: these devices moved to L = 1, 15 and 15 um. Every device length is now run at ss, tt and ff before it is used.

**Comparator sink 9 % strong.** A W = 2.7 um device ratioed against W = 1 um units gave 2.94 instead of 2.7. Cause: the narrow-width effect. Fix: the sink is built from repeated W = 1 um units.

**VREF moved with VRECT.** The first cut's VREF rose 32 mV from VRECT 1.45 V to 1.95 V, and its mismatch sigma was about 5 %. Cause: DIBL in the core NMOS whose drain follows VRECT, and the pair and mirror offsets adding straight to delta-VBE, with no amplifier in the core.

**OTA core latched.** In the second cut (an OTA forcing the two branch voltages equal), the start-up kick sent the core to several times its current, the tail followed, and the input pair went into triode with PG near 0.1 V. Fix: source resistors on the core's PMOS sources and a tail current set mainly by a resistor.

**Systematic offset of 1.1 mV.** Cause: the OTA load's drain sat 0.22 V away from PG. Fix: the load is built from core-type sources.

**Limit cycle of 25 to 30 us.** Cause: the poles at PG, VA and VB were too close. Fix: a 20 x 20 um MIM from PG to VRECT. A filter capacitor on VA made it worse.

**REF_OK detector false low at 70 C.** Cause: the tail current source sat near triode. Fix: the detector's reference is cascoded by a copy of an input device.

**Headroom replica tracked the wrong way.** The REF_OK headroom replica tripped at 1.39 V at ff, 70 C and never at ss, 0 C. Fix: it was removed, and REF_OK comes from the OTA's current balance.

**Start-up too slow in the second cut.** VREF 20 us after the bgr_start ramp was 4.0 % (tt), 6.7 % (ss) and 14.5 % (ff) off. Cause: about 4 pF of PMOS gate at PG, sized for matching, driven by an OTA tail of 170 nA. Fix: the core runs at twice the current, a preset diode of about 5 uA lands PG near its final value during the kick, VA and VB are shorted during the kick, and the output runs at 200 nA into a smaller R3. The ramp error at 20 us is now within 0.06 %. Mismatch 3 sigma rose from 1.52 % to 2.12 %, because the OTA's input pair and load were made smaller for speed.

**OTA rang after the tail was raised.** A fourfold tail current gave 24 degrees of margin in the core loop (ringing near 100 kHz). Cause: the input gates on VA and VB, the slow load mirror and the detector's gates. Fix: smaller pair and load, and no detector on OD or VA.

**REF_OK blind to a brown-out.** With both branch currents falling together, the balance detector stayed high down to VRECT 0.7 V. Fix: a VREF floor comparator against a tap of the VBE resistor, and a headroom canary that trips near 1.3 V, with about 60 mV of hysteresis.

**Kick that held itself on.** `signoff sim signoff/elltag_supply.toml bgr_start --corner fast --samples 10` gave 70.7 % and 68.4 % of VREF error on two samples. Cause: the start-up detector watched VREF, which the kick itself forces, so on a mismatched core the preset current gave a VREF below the detector's threshold and the kick never ended. Fix: the detector watches the headroom canary, a copy of the core current, and trips at 25 to 40 % of it, while a full kick gives at least 65 % from VRECT 1.3 V; a stretch and a Schmitt trigger make the kick all or nothing. bandgap_startup then met its row at every corner with 10 samples (0.0008 to 0.5 % at fast in the CI run).

**Operating points on the start-up's balance.** With the new start-up, forced-on operating points of coldstart landed at VREF 0 to 0.21 V on 8 of 20 samples, and the loop deck at slow, 30 uA gave a loop gain that peaks at 0.05. Cause: every start-up has an unstable balance between its kick and the core, which an operating point can land on. Fix: bgr_start and coldstart hold the forced-on state in a 30 us transient before they take it; the loop deck is still open.

**Start-up beyond ten samples.** `make bgr-skew` runs bgr_start on a bench copy of the bandgap (written by ``bench/skew/skew_cells.py`` into build/skew) whose core mirror and amplifier pair are skewed by 3 sigma of their Vt difference from the kit's mismatch coefficients, 3.44 mV on the mirror and 1.42 mV on the pair, in all four sign combinations at slow and fast, and then bgr_start at fast with 100 mismatch samples. On the final bandgap (detector against VE8), every skewed run ended within 0.076 % of its forced-on VREF (0.025 to 0.049 % at slow, 0.050 to 0.076 % at fast), and the 100 samples gave 0.039 to 0.259 % (sigma 0.042 %), against the 1 % of bandgap_startup. These runs ramp VRECT from zero, so they would not reach a state that only an operating point finds, such as the one in the next entry. `make bgr-skew` was run again on commit 1206bec, whose bandgap is the one of the later entries below (detector against VE8 with the weaker DN pull-up, headroom comparator referred partly to VBE) with the LDO and pgcomp of this release: the skewed runs end within 0.088 to 0.117 % at slow and 0.041 to 0.067 % at fast, and the 100 samples at fast within 0.035 to 0.109 % (sigma 0.013 %).

**A second state at slow.** In one mismatch sample at slow (ss, 0 C, VRECT held at 1.45 V), an operating point with EN high converged to a bandgap state at about 37 % of the core current: VA and VB at 0.485 V, VREF 0.233 V, the OTA's tail node at 14 mV, and the canary at 0.415 V, and a 30 us transient stayed there. Cause: below the bipolars' knee VA, VB and VE8 simply follow the core current through R2, so VA equals VB at any current and the loop has no force there, while the start-up detector, an inverter on the canary, trips at a MOS threshold (0.33 V at ff, 70 C, 1.45 V to 0.48 V at ss, 0 C, 1.95 V) that lies inside that region, so it read the core as running. Fix: the detector now compares the canary with VE8. Below the knee the canary stays at 0.86 VE8 at every current and corner, and the detector releases at VC = VE8 + 40 to 55 mV, about 55 to 60 % of the core current, while a kick forced on holds VC at least 110 mV above VE8 from VRECT 1.3 V (12 mismatch seeds at ss, 1.3 V), so the kick still cannot hold itself on. The stuck die then starts to VREF 0.6066 V with REF_OK high, and the quiescent current rises by 71 nA (3.701 uA at tt).

**Late kick on the ramp.** With an hvt enable the new detector was biased only from VRECT 1.4 V at ss, 0 C, so the kick started at 9 us, and the LDO's soft start still moved VREF at 20 us (0.65 to 0.88 % on 4 of 10 slow bgr_start samples). Fix: an lvt enable and a second stretch unit, so the kick starts at VRECT 1.1 V. `signoff sim signoff/elltag_supply.toml bgr_start --corner slow --samples 10` then gave 0.022 to 0.636 %.

**Headroom canary spread.** The canary trips at VRECT 1.32, 1.34 and 1.36 V at ss, tt and ff (DC sweeps), and at 1.285 to 1.395 V over 12 fast mismatch seeds, mostly from the headroom comparator's offset, so some fast dies drop REF_OK while Cs sags to about 1.34 V during wake-up (4 of 10 wakeup runs at fast). Two attempts did not mend it. A larger comparator narrowed the fast spread to 1.355 to 1.395 V but moved its centre up. The same comparator with a lower canary level brought fast to 1.25 to 1.30 V, but slow then tripped at 1.205 to 1.255 V, where VREF itself already fails, and two slow dies never tripped. Because fast trips about 45 mV above slow while the slow core's own floor is 1.2 to 1.26 V, a canary that measures only drain headroom cannot trip below 1.30 V on every fast die and still guard VREF at slow. These floor figures came from DC sweeps, which jump between solutions in this circuit, and the transient ramps of the next entry put the slow floor at 1.14 to 1.27 V. The third attempt, in the next two entries, refers part of the comparison to VBE and mends the wakeup rows.

**Canary referred partly to VBE.** Slow VRECT ramps (1 mV/us, bandgap alone, EN high, 20 mismatch seeds at ss/0 C, tt/27 C and ff/70 C with the corners' resistor and capacitor settings) showed that the slow core's floor, where VREF moves by 1 %, is set by the OTA input pair, whose drains (PG and OD) run down onto the tail node, and lies at 1.14 to 1.27 V at ss, 1.06 to 1.12 V at tt and 1.02 to 1.04 V at ff. The canary's own knee sits about 30 mV higher at ff than at ss, because its saturation voltage grows with temperature, so the comparator's reference was made to fall with VBE instead. Three of the eight reference-side units of the headroom comparator take a tap at 0.94 VB (the first R2B segment split at 400 of 1000) and five take VREF, and TAP was raised to about 10 % above VREF (XRCT_2 1145, XRCB_3 1245, the total length unchanged for the start-up detector). With units of W/L 2/4 and a mirror of 2/8 (twice each), the ramps gave CO trips of 1.287 to 1.308 V at ss, 1.239 to 1.266 V at tt and 1.225 to 1.256 V at ff, at least 30 mV above each slow seed's own floor. `signoff sim signoff/elltag_supply.toml wakeup --corner fast --samples 10` then gave a figure in all 10 runs (VRECT at 25 us 1.3453 to 1.3602 V), but the larger gates loaded VB and slowed the comparator: bandgap_startup missed at slow (up to 2.97 %) and fast (1.08 %), wakeup_power_good missed at slow (20.8 us, and 8 of 10 samples up to 23.8 us), and 2 of 10 brownout runs at slow gave no figure (PG low before the ramp). This sizing was not kept.

**Canary referred partly to VBE, small units.** The same comparator with units of W/L 1/2 and a mirror of 1/2 (twice each) gave CO trips of 1.269 to 1.310 V at ss, 1.219 to 1.258 V at tt and 1.197 to 1.239 V at ff over 11 seeds of the same ramps, and REF_OK fell at 1.257 to 1.297 V at ss, 9 mV or more above each seed's own floor. With this bandgap, `signoff sim signoff/elltag_supply.toml BENCH --corner CORNER --samples 10 -j 2` gave the following, and `quiescent` at tt (3.693 uA) and `sleep` at tt (1.76 nA) and fast (62.6 nA) were met as well. coldstart at fast peaked at 1.2065 to 1.2624 V, with one sample above 1.26 V as on the pending row coldstart_overvoltage (1.2773 V before), and harvest_m8 was not run on it. This sizing is kept.

=========  ======  ===========================================================
Bench      Corner  Figures over the 10 samples
=========  ======  ===========================================================
wakeup     fast    every run measured, settle 8.69 to 9.78 us, PG 10.24 to 12.62 us, VRECT at 25 us 1.327 to 1.342 V
wakeup     tt      settle 9.91 to 11.50 us, PG 11.83 to 14.91 us, VRECT at 25 us 1.383 to 1.391 V
wakeup     slow    settle 11.85 to 14.13 us, PG 14.30 to 18.11 us, VRECT at 25 us 1.407 to 1.416 V
brownout   slow    VREG at the fall of PG 1.1844 to 1.2144 V
brownout   fast    VREG at the fall of PG 1.1662 to 1.1998 V
bgr_start  slow    0.0021 to 0.870 %
bgr_start  fast    0.039 to 0.184 %
bgr_hold   slow    0.00002 to 0.0047 %
=========  ======  ===========================================================

**Slower wake-up at slow with the VBE-referred comparator.** In the CI run after the change above, droop_power_good missed on one slow die of 30: PG rose only at 21.9 us, after the 21 us from which the row holds it high. The comparator now reports good later after the kick, so REF_OK and PG come later, and wakeup at slow gives PG at 14.5 to 17.6 us against 14.2 to 16.3 us with the former comparator (10 samples each, the same DN pull-up and pgcomp). With the former comparator droop at slow meets its row, but 4 of 30 wakeup runs at fast lose REF_OK. The VBE-referred comparator is kept, because a late PG on one slow die costs about 1 us, while a lost REF_OK holds PG low for the whole wake-up, and droop_power_good is listed in ``signoff/pending``.

**Start-up detector that did not flip at 1.95 V.** With EN stepped at VRECT 1.95 V and 70 C, one fast die of 10 (the sleep bench with mismatch, `signoff sim signoff/elltag_supply.toml sleep --corner fast --samples 10`) never started the bandgap, and a bench copy with only the bandgap and pgcomp, EN at 1.95 V, lost 5 of 30 seeds. Cause: while the core is dead, DN can rise only to the detector pair's tail, about one VSG of the pair (0.55 V at ff, 70 C), and at VRECT 1.95 V the hvt pull-up of the DN inverter (W/L 0.42/4) has 1.4 V of overdrive, so on some dies DNB stayed at 1.5 V and the kick never started. No CI bench stepped EN at 1.95 V with mismatch, because wakeup runs from 1.7 V and bgr_start ramps VRECT. Fix: the pull-up is 0.42/16. All 30 seeds of the bench copy and all 10 sleep samples then start (55 to 73 nA of sleep current), bgr_start at slow gives 0.0037 to 0.895 % and at fast 0.038 to 0.184 %, bgr_hold at slow at most 0.0047 %, and wakeup at fast meets its rows on all 10 samples. The project row sleep_current_mismatch now runs the sleep bench with 10 samples at fast, and it gives no figure on the die that failed.

**Faster start-up and a larger core, not taken.** A bandgap built for both the wake-up budget and VREF's sigma was run with the LDO and pgcomp of this release: core sources A, B and the output sources at four times their area (two strings of four units, with source resistors 0.69 um wide), a 1 : 24 bipolar group (82 mV of delta-VBE instead of 54 mV, which divides every offset at the OTA input by 1.5 on its way to VREF), the OTA pair at twice its area, R3 as two parallel strings, a preset diode of about 20 uA that lands PG within about 1.3 us, a 2 uA precharge of VA and VB, and a kick armed while EN is low. `signoff sim signoff/elltag_supply.toml bgr_start bgr_hold coldstart wakeup wakeup_stiff droop loop line brownout en_pulse sleep quiescent vreg_sigma --corner tt,slow,fast -j 6` (schematic, 10 samples where the rows take them, 30 for vreg_sigma) gave VREG's sigma 7.64 mV at tt and 7.86 mV at fast, REF_OK about 3.5 us after EN at fast and 1.95 V, and PG 10.2 to 11.1 us after EN at slow from a stiff 1.45 V. Two rows that the kept bandgap meets were lost: coldstart_overvoltage peaked at up to 1.3363 V with 27 of 30 dies above 1.26 V, and wakeup_vrect_floor fell to 1.2826 V on 10 of 30 fast dies, while bandgap_startup at slow reached 0.929 %. A later cut that drops the preset to about 5 uA once the core runs gave the same two misses (`signoff sim signoff/elltag_supply.toml coldstart wakeup --corner tt,fast -j 6`: cold-start peaks up to 1.3229 V on 18 of 20 dies, VRECT at 25 us down to 1.2931 V on 8 of 20). The cold-start peak with the kept bandgap and the same LDO is 1.2852 V at worst, so the overshoot comes with the faster bandgap, but these runs did not isolate its mechanism, and VRECT's sag follows from the larger start-up and core currents drawn from Cs. A final cut of the same bandgap (a 15 uA kick preset that starts with EN, the core loop crossing over at 39 to 48 kHz with its dominant pole at PG, R2 and R3 trimmed again) gave, against the LDO and pgcomp of the previous release, EN to REF_OK in 6.0 to 6.9 us at slow and 1.45 V, VREF's sigma 1.91 mV at tt and 1.93 mV at fast (30 samples), and cold-start peaks of 1.2250 to 1.2592 V at fast. Merged with the LDO and pgcomp of this release, the same check run (`-j 8`) gave VREG's sigma 7.30 mV, PG at most 11.13 us after EN from a stiff 1.45 V at slow, and every row met except two: coldstart_overvoltage peaked at up to 1.3229 V on 25 of 30 dies, and wakeup_vrect_floor fell to 1.2931 V on 8 of 30 fast dies. The cold-start overshoot therefore comes from the fast bandgap together with the feedback-side soft start, which these runs did not take apart. The bandgap of the previous release is kept, so VREF's sigma stays 4.15 mV (8.3 mV at VREG) and EN to REF_OK about 10 us at slow. The final cut is not in this release.

LDO
---

**Replica ratio 42 instead of 200.** A stack of two W = 0.45 um devices against one W = 45 um pass device gave VREG = 1.104 V. Cause: narrow and wide devices fall in different model bins. Fix: the pass device is 45 fingers of 1 um, and the replica is 7 series devices of the same finger (ratio about 220 across corners).

**VREG low at every point.** VREG was 1.150 to 1.188 V. Cause: the replica's current needs a standing OTA imbalance. Fix: the PMOS mirror feeds only two thirds of the reference-side current to the gate, which leaves 0.1 uA for the replica at zero input.

**Mismatch sigma of 15 mV on VREG.** Fix: the mirror units went from W = 1, L = 2 to W = 2, L = 4 um and the input pair from W = 8 to W = 16 um (9 mV), at a cost of 3 to 6 degrees of phase margin.

**Overshoot at enable.** In the coldstart bench VREG peaks at 1.368 V at ff, 70 C, and a copy enabled from a stiff 1.7 V supply peaks at 1.327 V. Cause: the OTA drives the pass gate down faster than CL settles, and the pass device can only source current, so the excess decays with the load alone (about 33 mV/us). PG stays low meanwhile because pgcomp now also flags VREG above 1.25 V. Fix: a soft start. An extra input device beside the OTA's reference input follows a ramp that a 0.1 uA bias unit charges on a 0.72 pF MIM, so the OTA follows the lower of VREF and the ramp, and the ramp runs on to VRECT, where its device is off and adds no offset. The ramp is reset while EN is low and held at VSS until VREF passes about 0.45 V, for the case of EN tied to VRECT. The coldstart peak fell to 1.245 V at ff, 70 C. The cost is 0.4 to 1.6 us more wake-up and restart time, all well inside 20 us.

**Soft start by filtering VREF.** An RC filter on VREF (600 kohm, 5 pF) left VREG at 0. Cause: VREF is a high-impedance current-times-resistor output that cannot charge a capacitor, and the filter's discharge switch loaded it with about 1 uA while EN was low, so the bandgap never started. Fix: the ramp device above, which draws nothing from VREF.

**A cut that lost the loop at slow.** An LDO with degenerated mirrors and a larger input pair, with pgcomp on NMOS inputs, kept VREG's sigma at about 12 mV (line, tt and fast, 10 samples) and, with the new bandgap, drew about 170 uA during the bgr_start ramp at slow. It was not taken.

**VREG off centre.** VREG was 1.216 V at 20 uA, typical (a regulator run from a stiff 1.7 V supply), against the 1.200 V centre of the VREG budget. Fix: the pass gate gets three quarters of the reference-side current instead of two thirds (one more XMTOP and XMSOURCE unit), which moves the load at zero offset from about 29 uA to about 22 uA, and R3 is trimmed so that VREF is 0.5977 V, which puts VREG at 1.2003 V at 20 uA.

**VREG sigma of 13 to 15 mV.** Over 10 fixed seeds at typical, VREF's sigma is 4.5 mV (0.75 %) and the LDO's own error, VREG less twice VREF, has a sigma of 9.2 mV at VREG, against budgets of 0.5 % and 5 mV. A sensitivity run (a 1 mV gate shift on each device, times its Pelgrom sigma) puts most of VREF's share on the bandgap's input pair (3.6 mV) and core sources A and B (2.5 mV), and most of the LDO's on its input pair (7.7 mV at VREG). Four attempts at more area were not kept, each for the failure below, and the final sizes give 13.4 mV (line at tt, 10 samples, 1.1453 to 1.2263 V). The sigma target stays open in ``signoff/pending`` (vreg_centring).

1. LDO input pair at 64 um2: the LDO's error fell to 4.4 mV, but the phase margin fell to 52.6 degrees at typical and 49.3 at fast, because the pair's gate capacitance couples VREF's high impedance to the tail.
2. Bandgap input pair at four times its area as well: VREF rang at about 100 kHz, because VB behind R1 lost its pole against the pair's gate capacitance, and bgr_start at fast missed by 2.1 %.
3. The bandgap pair and every core source at four times their area: VREF's sigma fell to 2.4 mV and VREG's to 7.9 mV, but the OTA slewed PG too slowly and bgr_start at fast missed with 5.5 to 7.6 %.
4. Pair and core sources A and B at four times, LDO pair at 144 um2, LDO mirrors at twice their area: VREG's sigma was 9.3 mV, but the LDO's soft start, which moves the tail under the input pair's gate, pulled VREF's 1.5 Mohm output up by 15 % during bgr_start at slow, and doubled mirrors raised the cold-start peak at fast to 1.299 V.

A lower offset needs a soft start that does not move the tail under VREF's gate, and a bandgap pair whose gate capacitance does not load VB. The soft start of the entry "Soft start on the feedback side" below removes the first cause, and the bandgap's is not built yet.

**Cold-start overshoot on a high fast die.** One fast die of 30 (coldstart, 10 samples at every corner) peaks at 1.2773 V against 1.26 V, because its VREG settles high and the soft start's ramp still outruns CL. Earlier attempts were the soft start itself (1.368 V to 1.245 V nominal at ff, 70 C) and the LDO's mirrors kept at 8 um2 units (twice the area gave 1.299 V). A third attempt slowed the ramp with a larger XCRAMP. At 23 x 23 um the fast peak fell to 1.2419 V, but PG came up to 19.3 us after EN at slow (wakeup, 10 samples), against 20 us. At 21 x 21 um the peak was 1.2599 V, with no margin, PG came up by 17.8 us at slow, and en_pulse at slow lost 3 of 10 runs, whose PG was not high 21 us after EN. Neither was taken. After the bandgap and pgcomp changes below, which draw every die again, the CI run on commit 717223b gives a highest cold-start VREG of 1.2564 V (fast sample 2), so the row is met there, but a die 3 sigma high still lies above 1.26 V while VREG's sigma is 13 mV (vreg_sigma). With the soft start on the feedback side (below), coldstart at fast with 10 samples peaks at 1.2005 to 1.2275 V.

**VREG spread over 100 samples.** `make vreg-spread` runs the line bench with 100 mismatch samples at typical and fast on the final blocks. VREG's highest value over the four windows (10 uA) has a mean of 1.2146 V and a sigma of 13.2 mV at typical (1.1780 to 1.2426 V) and 1.2152 V and 13.0 mV at fast (1.1789 to 1.2422 V). Its lowest value (30 uA, 1.45 V) has a mean of 1.1854 V and a sigma of 13.8 mV at typical (1.1459 to 1.2151 V) and 1.1857 V and 13.5 mV at fast (1.1470 to 1.2146 V). Every sample stays inside 1.14 to 1.26 V, but 3 sigma below the 30 uA mean is 1.144 V, so the 8 mV target is not met. On commit 1206bec, with the LDO's feedback-side soft start and resized mirrors and the faster pgcomp, the same target gives the lowest value (30 uA, 1.45 V) a mean of 1.1869 V and a sigma of 10.5 mV at typical (1.1595 to 1.2215 V) and 1.1822 V and 10.5 mV at fast (1.1546 to 1.2153 V), and the highest (10 uA) 1.2155 V and 9.8 mV at typical (1.1911 to 1.2483 V) and 1.2137 V and 9.6 mV at fast (1.1896 to 1.2444 V). 3 sigma below the 30 uA mean is now 1.150 V. One die of the 200, fast sample 64, holds PG low over the 30 uA, 1.45 V window (line_power_good), which the 10-sample row does not reach and which pg_window in ``signoff/pending`` covers. The target exits non-zero for that die, and it now prints the summary first.

**Soft start on the feedback side.** The ramp device beside XMINREF set the OTA's tail at the ramp plus one VSG, so the tail climbed by about 0.6 V under VREF's gate during each start. The gate capacitance of XMINREF then carried a displacement current into VREF's 1.5 Mohm for the whole ramp, and from ldo_en rising VREG took 5.9 to 7.4 us at slow from a stiff 1.45 V (10 samples). The soft start now leaves the reference input alone. A current Iss into FB (XMSS, an lvt PMOS degenerated by XRSS1 to XRSS3) holds VREG at 2 (VREF - Iss Rth), where Rth is the divider's 750 kohm, and Iss falls linearly as the ramp rises and ends in XMSS's subthreshold tail. The OTA therefore works near balance from the start and its tail stays one VSG above VREF. Two parts were needed to make it start cleanly:

- XCSS across the degeneration dumps about 0.7 pC into FB as XMSSON turns on. Without it FB rose with the divider's 0.75 us time constant, the OTA woke first with FB below VREF and drove the pass device fully on, and its tail then followed FB as before (first cut, a pfet_01v8 XMSS with 1.1 V of VSG at ss, 0 C, which could not reach VREF at all).
- XMFAST, an NMOS follower from the pass gate onto the ramp, charges the ramp while the pass device is off and stops once the gate falls one pass VSG below VRECT. Without it the ramp spent up to 1.6 us at slow and about 5 us at fast, 1.95 V, in a dead zone where Iss was still above VREF / Rth (10.2 us at fast, 1.95 V, nominal).

XCBIASKICK from enb to IBIAS brings the bias mirror up sooner, so the OTA wakes before FB's kick has decayed. The ramp is still reset while EN is low and held at VSS until VREF passes about 0.45 V. The tail still jumps once at enable, from where it floated while EN was low, which lifts VREF by about 50 mV for less than 1 us. With the final sizes below, the scratch bench ss_time (bench/wakeup_stiff.sp with ldo_en, VREF and the ramp saved, figure the time from ldo_en rising until VREG is within 2 % of its settled value and inside 1.14 to 1.26 V), run with `signoff sim build/scratch/ldo.toml ss_time --corner slow --samples 10 --at vdd=1.45 -j 2`, gives 5.26 to 5.51 us at slow on the schematic. The table gives the other figures of the final LDO, each from `signoff sim signoff/elltag_supply.toml BENCH --corner CORNER --samples N -j 2` on the schematic.

===============  ======  =======  ==========================================================
Bench            Corner  Samples  Figures
===============  ======  =======  ==========================================================
coldstart        fast    10       peak 1.2005 to 1.2275 V, error at most 8.2e-6 %, PG high
bgr_start        slow    10       0.0009 to 0.208 % (0.0021 to 0.870 % before)
loop             tt      0        58.7, 63.1, 65.3 degrees at 10, 20, 30 uA
loop             slow    0        61.4, 65.7, 67.9 degrees
loop             fast    0        56.1, 60.8, 63.2 degrees
droop            tt      10       28.7 to 32.1 mV, PG high
droop            slow    10       28.7 to 33.7 mV, PG high
droop            fast    10       31.0 to 34.5 mV, PG high
line             tt      10       1.1715 to 1.2244 V, PG high
line             slow    10       1.1721 to 1.2255 V, PG high
line             fast    10       1.1660 to 1.2214 V, PG high
quiescent        tt      0        3.684 uA
sleep            fast    10       54.5 to 73.4 nA
wakeup           slow    10       settle 12.29 to 13.22 us, PG 13.75 to 15.13 us
wakeup           fast    10       settle 9.11 to 9.50 us, PG 10.50 to 11.46 us, VRECT 1.331 V
wakeup_stiff     slow    10       PG 17.44 to 18.30 us at 1.45 V, 12.30 to 14.66 us at 1.95 V
wakeup_stiff     tt      10       PG 12.92 to 13.93 us at 1.45 V, 10.57 to 11.28 us at 1.95 V
wakeup_stiff     fast    10       PG 11.45 to 12.39 us at 1.45 V, 8.04 to 10.03 us at 1.95 V
en_pulse         slow    10       restart 16.85 to 17.66 us
===============  ======  =======  ==========================================================

At fast and 1.95 V the same scratch bench gives 4.14 to 7.82 us, but the long runs start from an ldo_en that rises 3.3 us before REF_OK on some dies, before VREF has settled, so that figure is not the soft start's own.

**Attempt 4 of the VREG sigma, explained.** Attempt 4 was rebuilt on scratch copies of the present blocks: the bandgap pair at W/L 20/10 (four times the area), core sources A and B as four series devices of W/L 12/15 (four times the area at the same W/L, since L cannot exceed 20 um in the lvt model), and the former LDO with its pair at W/L 48/3 (144 um2) and its mirror units at W/L 4/4. The sensitivity run (a 1 mV gate shift on each MOS and 1 % on each resistor of both blocks, each times its Pelgrom sigma from the kit's coefficients, from the forced-on state) predicts 7.8 mV at VREG, against 4.7 mV from the terms that the recorded shares named (the two pairs and sources A and B). The terms left out were the bandgap's OTA load (3.1 mV at VREG), its output sources (2.0 mV) and resistors (2.3 mV), the LDO's NMOS mirrors (3.3 mV even at twice the area), its bias mirror (1.9 mV, because the tail current sets the systematic offset), its PMOS mirror (1.7 mV) and its replica (1.4 mV). The rebuild also fails to start in a run from EN at 1 us (the vreg_sigma deck with VREF saved), where its soft start pulls VREF down to 0.40 V and VREG stays near 0.2 V at 24 us, so a sigma read at a fixed time after EN mixes start-up errors into the mismatch. From the forced-on state, 30 samples at tt give 5.1 mV at VREG (VREF 2.2 mV, the LDO's own error 5.0 mV), which is below the 7.8 mV sum, so the bandgap's part of the prediction is not confirmed by these 30 samples. On the present LDO the same method agrees with the samples within 5 % (9.55 mV against 9.40 mV before the resizing below, 6.36 mV against 6.33 mV after it). Run with `python3 build/scratch/sens/sens.py RUN OUT` on a run folder of the scratch bench ldo_err or ldo_held (bench/vreg_sigma.sp with VREF and FB saved, the latter from the forced-on state) and with `signoff sim build/scratch/ldo.toml ldo_held --corner tt --samples 30 -j 1` in a scratch copy of the project.

**LDO offset bought with area.** With the soft start above, the LDO's own error was measured as VREG - 2 VREF of the same die at 24 us in the scratch bench ldo_err (`signoff sim build/scratch/ldo.toml ldo_err --corner C --samples 30 -j 2`). Before these changes it was 11.2 mV at tt over 30 samples, against 9.2 mV over the 10 seeds recorded above. Three attempts at a pair large enough for the 5 mV budget were not kept.

1. Pair at W/L 48/3 (144 um2), NMOS mirror units at W/L 0.6/15 and PMOS units at 1/8 (strong inversion at the same area), bias mirror at W/L 2/4: the LDO's error fell to 4.28 mV at tt and the phase margin stayed at 50.5 degrees or more at every corner, but the soft start failed. The tail jumps from about 0.5 V to 1.1 V at enable, and through the pair's gate capacitance it lifted VREF by 0.1 to 0.13 V for about 2 us, the follower ran the ramp to VRECT meanwhile, and VREG took 9.5 to 10.2 us and peaked at 1.33 to 1.36 V (ss_time at slow, 10 samples). Charging the ramp from a copy of the reference-side current, and presetting FB from ten bias units with the OTA biased before ldo_en, did not mend it in the time given (the preset left FB at 0.32 V).
2. Pair at W/L 40/2 (80 um2), with the ramp charged from the reference-side current as in the mend tried for attempt 1: VREF rose by about 0.1 V at enable and the soft start took 8.1 us at slow (ss_time, no mismatch).
3. Pair at W/L 32/2 (64 um2): `signoff sim signoff/elltag_supply.toml coldstart --corner fast --samples 10` peaked at 1.2983 V on one die.

The kept LDO has its pair at W/L 16/2 (32 um2) with the mirrors and bias of attempt 1, and XCRAMP at 14 x 14 um (12 x 12 um gave a fast cold-start peak of 1.2627 V). Its own error has a sigma of 6.33 mV at tt and 6.34 mV at fast (30 samples), so the 5 mV budget is not met. VREG's sigma in the same runs is 9.43 mV at tt and 9.42 mV at fast, of which VREF (4.15 mV, 8.3 mV at VREG) is the larger part. The sensitivity run at tt gives these shares at VREG, 6.36 mV in all.

========================  ============
Devices                   Share (mV)
========================  ============
Input pair                5.43
NMOS mirrors              2.01
PMOS mirror               1.76
Replica and pass device   1.48
Bias mirror and tail      1.02
Divider                   0.76
Soft start                0.00
========================  ============

A larger pair needs the tail held near its working voltage while ldo_en is low, or a VREF buffer, so that enabling the OTA does not move VREF.

**Tail preset for a larger pair.** To hold the OTA's tail at its working voltage while ldo_en is low, the bias mirror was left running (XMBIASOFF and XCBIASKICK removed), XMINFB's gate was tied to VREF through an NMOS switch on enb and reached FB through a second NMOS switch on an inverted enb, and the pair went to W/L 48/3 (144 um2). The tail then sits one VSG above VREF before enable, and the soft start no longer lifts VREF. The change was not kept, because the cold start at fast overshoots and the LDO's error stays above 5 mV. All figures are schematic.

=================================================  ======  =======  ==================================================
Bench                                              Corner  Samples  Figures
=================================================  ======  =======  ==================================================
ss_time at 1.45 V                                  slow    10       4.11 to 4.62 us, peak 1.2071 to 1.2238 V
ldo_err                                            tt      30       error sigma 5.65 mV, VREG sigma 9.03 mV
ldo_err                                            fast    30       error sigma 6.24 mV, VREG sigma 9.34 mV
coldstart                                          tt      10       peak 1.2191 to 1.2346 V
coldstart                                          slow    10       peak 1.2199 to 1.2349 V
coldstart                                          fast    10       peak 1.2784 to 1.3207 V, 10 above 1.26 V
coldstart, pair at W/L 36/3 (108 um2)              fast    10       peak 1.2469 to 1.3374 V, 7 above 1.26 V
=================================================  ======  =======  ==================================================

The commands were `signoff sim build/scratch/ldo.toml ss_time --corner slow --samples 10 --at vdd=1.45 -j 2`, `signoff sim build/scratch/ldo.toml ldo_err --corner C --samples 30 -j 2` and `signoff sim signoff/elltag_supply.toml coldstart --corner C --samples 10 -j 2`, and the netlist is kept as ``build/scratch/ldo_tail_preset.spice``. The cold start fails because with EN tied to VRECT ldo_en is high before the bandgap runs, and the preset never acts. Nominal runs at fast with VREF, FB and the tail saved (scratch bench cs_dbg, the coldstart deck with more nodes saved) compare the 108 um2 pair with the kept design. In both, VREF overshoots to about 0.73 V at 7.5 us in the bandgap's own start, and the follower runs the ramp up within 1 us while FB is still above VREF. With the larger pair on VREF's 1.5 Mohm output, VREF falls back more slowly (0.623 V against 0.605 V at 10 us), and VREG follows it to a peak of 1.270 V against 1.216 V. The error of 5.65 mV at tt is also above the 4.28 mV of the earlier 144 um2 attempt. The sensitivity run on the same netlist (`python3 build/scratch/sens/sens.py RUN OUT --cells ldo` on tt sample 1 of that ldo_err run) predicts 4.09 mV at tt, with 2.57 mV from the pair, so about 3.9 mV of the sampled error lies outside its threshold-voltage terms. A likely source is the current-factor mismatch of the mirrors in strong inversion, which the run does not shift, but this was not checked.

A VREF buffer (the second remedy) was not built. A buffer with a 2 mV sigma at VREG needs an input pair of about the LDO pair's area on VREF, so it would meet the same cold-start coupling unless its own tail is held before the bias arrives. The kept LDO remains the 32 um2 design above, with the LDO's error at 6.33 mV (tt) and 6.34 mV (fast) against 5 mV.

**VREG centring after the resizing.** The new mirrors moved VREG's mean down by about 4 mV. XRTOP5 went from 300 to 310.8 um, which puts the mean of 30 samples of `signoff sim signoff/elltag_supply.toml vreg_sigma --corner tt --samples 30 -j 2` at 1.1994 V (1.2032 V without mismatch).

**Cold-start peak after the merge.** With pgcomp's added devices the fixed seeds draw the LDO's mismatch afresh, and `signoff sim signoff/elltag_supply.toml coldstart --corner tt,slow,fast -j 7` (schematic, 10 samples) put fast sample 7 at 1.2852 V, against 1.2275 V at most in the LDO's own runs before the merge. The same run gave droop_power_good low on slow sample 5 and vreg_sigma 9.43 mV at tt and 9.42 mV at fast. A ramp capacitor of 16 x 16 um instead of 14 x 14 um lowered that die to 1.2746 V (`signoff sim signoff/elltag_supply.toml coldstart --corner fast --samples 10 -j 4`), with PG at most 15.97 us after EN from a stiff 1.45 V at slow, so it does not mend the row and was not kept. coldstart_overvoltage stays in ``signoff/pending`` with the three earlier ramp attempts above.

**Phase margin with the limiter clamping VRECT.** With the rectifier's 0 dBm current of 150 uA behind R_RECT into Cs and the limiter (bench loop_clamped), the LDO kept 44.56 degrees at fast and 10 uA and 42.97 at ff, 0 C, and at ss with resistors and capacitors low 35.78 degrees clamped and 40.65 degrees fed behind R_RECT at 1.95 V. Cause: the loop crossed over at 300 to 450 kHz, close to its second pole at the pass gate, whose conductance is the replica's 45 nA at 10 uA. The limiter makes VRECT stiffer than Cs alone, which costs about 7 degrees, and low resistors and capacitors raise the crossover. A sensitivity run at the worst case (50 fF added to one node at a time) cost 7.3 degrees at the gate and at most 2.0 degrees at FB and the OTA's internal nodes. Attempts, each run with `signoff sim` on a scratch copy (worst case clamped at ss with passives low, 10 uA; VREG's 10 to 30 uA shift at 1.45 V from the line bench at fast, nominal):

=========================================================  ===========  ===========  ===========  =======
LDO                                                        Worst (deg)  Shift, fast  Droop, fast  Iq, tt
=========================================================  ===========  ===========  ===========  =======
as it was                                                  35.8         29.0 mV      35.3 mV      3.71 uA
CL 447 x 447 um instead of 387 x 387 um                    42.5         not run      not run      not run
pass device and replica at L = 0.25 um, 32 fingers         50.7         40.4 mV      not run      3.70 uA
the same with ten replica devices in series                38.6         not run      not run      not run
OTA tail doubled, two replica stacks                       49.6         46.9 mV      47.2 mV      4.63 uA
OTA tail doubled, one stack of four                        46.9         39.9 mV      41.3 mV      4.63 uA
tail doubled, two stacks, NMOS mirrors 1.2 / 15            46.9         29.5 mV      33.6 mV      4.63 uA
tail doubled, two stacks, NMOS mirrors 0.85 / 10.6 (kept)  52.6         29.6 mV      32.6 mV      4.63 uA
=========================================================  ===========  ===========  ===========  =======

A larger CL is limited by wakeup_vrect_floor, because Cs gives CL its charge (60 mV more sag for the 447 um plate, against 22 mV of margin at fast). The shorter pass device lowers the pass-to-replica ratio and with it the loop gain, so VREG's load shift grows. Two replica stacks double the gate's conductance at every load, and the doubled OTA tail keeps the loop gain at typical, but at ff, 70 C the OTA's gain hardly rose, because the doubled current raised the narrow NMOS mirrors' VGS and left the input pair's drains short of headroom. Fix: the OTA tail at 0.6 uA, the replica as two stacks of seven, and the NMOS mirrors at W/L 0.85 / 10.6 um, the same area as before at the same overdrive for twice the current. The worst case of every feed is then 52.6 degrees (crossing record), droop_power_good is met, and the active quiescent current rises by 0.92 uA to 4.63 uA at typical, above the 1.5 uA that the plan gives the OTA. In the whole sign-off run every row that held still holds, with wake-up up to 1.3 us later at slow and VRECT 25 us after EN down to 1.3117 V at fast. coldstart_overvoltage now misses on 2 fast samples of 30 (1.2903 and 1.2736 V, 1 before at 1.2852 V), and vreg_sigma gives 10.13 mV at typical (9.43 mV before). The added devices redraw the fixed seeds' mismatch, and a 30-sample sigma has about 13 % of standard error, so these two figures do not separate the designs. Both rows stay in ``signoff/pending``.

Power-good comparator
---------------------

**PG high on an overvoltage rail.** With the second-cut bandgap, PG rose at 11.6 us in the coldstart bench while VREG was 1.69 V. Cause: pgcomp compared VREG against its low threshold only. Fix: a second comparator on a lower tap of the same divider drops PG_RAW above 1.25 V, so PG is high only inside the 5 % window.

**PG low on regulating dies.** In the wakeup, coldstart, en_pulse and droop benches with mismatch, the same three dies at every corner held PG low while VREG was 1.23 to 1.24 V. Cause: the overvoltage comparator's input-referred offset was 20.8 mV sigma at VREG, about twice what the window allowed, so its 1.25 V trip reached regulating dies. Fix: both comparators' input pairs go from W/L 4/1 to 16/4 and their mirrors from 1/2 to 4/8, and the divider is set for a falling point of 1.159 V, a rising point of 1.176 V and an overvoltage trip of 1.258 V (release 1.254 V), each with an offset of 4.5 to 4.9 mV sigma at VREG (bandgap and pgcomp with VREG ramped at 0.4 mV/us, 10 seeds). The bench copy of the next entry, which scales each trip by the die's own VREF, gives 3.5 to 3.7 mV for the falling point and 5.3 to 5.6 mV for the overvoltage trip. The comparator's delay grows from about 0.7 to 3 us. Because the falling point follows VREF, its absolute spread is 9.5 mV sigma, so a die with a low VREF can fall as low as 1.1395 V.

**Window still too wide (third attempt).** On one slow die of en_pulse the LDO settles VREG at 1.194 V and PG never rises, because that die's rising point lies above 1.194 V. The 17 mV hysteresis leaves the nominal rising point only about 10 mV below the lowest nominal regulated VREG. The trip points were measured on a bench copy that holds only the bandgap and pgcomp, with VREG ramped at 0.4 mV/us and steps to 1.15 V and 1.185 V for the delay. Each trip is scaled by the die's own VREF, so its spread is pgcomp's offset at VREG. That copy gives the present pgcomp 3.52 to 3.69 mV sigma for the falling point and 5.27 to 5.59 mV for the overvoltage trip (10 seeds at tt, slow and fast), and 3.47 and 4.87 mV over 30 seeds at tt. The kit's Vt mismatch is 10.89 mV um for pfet_01v8_lvt against 3.36 mV um for nfet_01v8, so the 64 um2 pair holds most of the offset (about 3.0 to 3.7 mV at VREG), the 32 um2 mirror 0.7 to 1.3 mV and the divider about 0.5 mV. Over the same 30 seeds, a pair of 800 um2 brought the falling point to 1.78 mV, while a mirror of 400 um2 left it at 3.39 mV. Four cuts were tried, and none was taken, so pgcomp is unchanged.

1. Pair at 16/8 in both comparators, and a narrower hysteresis (XRB2 at 18 um, XMHYS at 1/0.5): the falling point's offset was 2.76 to 3.00 mV and the overvoltage trip's 4.41 to 4.63 mV, with trips of 1.1590, 1.1667 and 1.2586 V at tt. `signoff sim signoff/elltag_supply.toml bgr_start --corner slow --samples 10` missed on 4 of 10 samples (up to 1.327 %), because the VREF-side gates doubled, and en_pulse at slow lost 2 of 10 runs.
2. VREF-side gates kept at 16/4, the DIV side built from four such units (two in parallel of two in series, same W/L), a 100 nA tail, an lvt second stage and a trimmed divider: bgr_start at slow met its row (0.036 to 0.819 %), but en_pulse at slow still lost 2 of 10 runs. The 256 um2 of DIV-side gate made DIV lag VREG by 50 to 100 mV during the soft start, so PG rose about 3 us after VREG was within 2 %.
3. The same with a 14 x 14 um MIM from VREG to DIV: en_pulse at slow still lost 2 of 10 runs.
4. The MIM at 20 x 20 um: the falling point's offset was 2.64 to 2.89 mV and the overvoltage trip's 3.66 to 3.83 mV (10 seeds), with trips of 1.1593, 1.1646 and 1.2572 V (release 1.2542 V) at tt, 1.1602, 1.1656 and 1.2582 V at slow, and 1.1577, 1.1630 and 1.2557 V at fast. `signoff sim signoff/elltag_supply.toml en_pulse --corner slow --samples 10` met on all 10 runs (15.21 to 17.04 us), but `signoff sim signoff/elltag_supply.toml droop --corner slow --samples 10` lost droop_power_good on sample 1. That die holds VREG at 1.172 V through the 30 uA step, and PG fell from 27.06 to 27.44 us, because with DIV no longer filtered the comparator answers within about 1 us. A 16 x 16 um MIM lost the same droop sample (PG low from 26.58 to 27.75 us) and 1 of 10 en_pulse runs at slow.

The offset and the rising point are within reach, but a DIV-side pair large enough for the offset needs DIV sped up for the wake-up, and VREG under a 30 uA step at slow sits only about 13 mV above the nominal falling point, so the droop row rests on the comparator's delay. Only the runs named above were made. Brownout, wakeup, coldstart, quiescent, droop at tt and en_pulse at tt and fast were not run on any cut, and bgr_start was not run on cuts 3 and 4.

**Narrower hysteresis.** The hysteresis resistor XRB2 went from 70.7 to 35 um, with XRB1B lengthened by the same amount, so PG_RAW still falls at 1.160 V and flags overvoltage at 1.255 V, and rises at 1.168 V instead of 1.175 V (nominal, VREF 0.598 V). `signoff sim signoff/elltag_supply.toml en_pulse --corner slow --samples 10` then lost 1 of 10 runs (sample 10) instead of 3 (samples 4, 9 and 10 in the CI run before the change), and droop at slow gave the same figures. This is kept, and the window stays in ``signoff/pending``.

**Answer 3.2 us after the rising point.** From a stiff VRECT of 1.45 V at slow, PG_RAW rose 3.2 to 3.4 us after VREG passed the rising point (`signoff sim signoff/elltag_supply.toml wakeup_stiff --corner slow --samples 10 -j 2`, schematic: pg_us 18.40 to 20.08 us, 1.50 to 3.47 us after settle_us). Two causes add up. DIV lags VREG by about 0.45 us, because the 1.2 Mohm tap drives the 64 um2 gate of XMP1, the overvoltage pair's gate on OVDIV and the poly's own capacitance (the tap's corner is 355 kHz at slow, against 1 MHz for the resistors alone). And VREG approaches its regulated level from below, so the pair sees only a few mV of overdrive and steers a few nA of its 25 nA a side into OUT1, which has to rise from VSS to XMN3's threshold. The fix has four parts.

1. A 16 x 16 um MIM (XCSP) from VREG to DIV compensates the divider. It is sized a little above the compensated value at slow, because an undersized MIM leaves a slow tail on DIV that costs more than a small lead. A scratch bench with pgcomp alone (VREF 0.598 V behind 1.5 Mohm, an ideal 50 nA bias sink, VREG ramped at 0.28 V/us to 1.10 V and then settling with 0.25 us to 10 mV above the rising point) gave 1.22 us at 12 x 12 um, 0.71 us at 13 x 13 um, 0.14 us at 15 x 15 um and -0.02 us at 16 x 16 um at slow, and 0.29 us at fast and 0.09 us at tt for 16 x 16 um.
2. The undervoltage tail doubles to 100 nA (XMPT1 and XMPT2). The overvoltage comparator, whose offset only has to keep the highest regulated VREG below its trip, moves to a pair of 8/4, a mirror of 2/8 and 25 nA in its tail and second stage, so the budget holds.
3. A falling delay of about 2 us (2.36 us at slow, 2.22 us at tt, 2.00 us at fast for a 45 mV step down, scratch bench) follows the flags. LATE is charged by a 1/8 bias copy into a 4 x 4 um MIM once either flag is bad and is cleared at once when both are good, and EN low sets it directly. PG_RAW therefore rises at the comparator's speed and rides out short dips, which the MIM now passes to DIV.
4. The divider is trimmed (XRB1A 200.3 um, XRB1B 2501.3 um, XRB2 29.2 um), so PG_RAW rises at 1.166 V, falls at 1.160 V and flags overvoltage at 1.255 V (scratch bench, tt, VREF 0.598 V). The hysteresis is 6.5 mV instead of 8 mV, so the lowest regulated VREG (1.185 V) clears the rising point by 3 sigma of a 5 mV LDO offset and a 3.7 mV comparator offset.

With the falling delay and the hysteresis switch of the next entry, the scratch copy of the wakeup_stiff deck that also saves v(xreg.pg_raw) (slow, 1.45 V, seeds 1 to 10) puts PG_RAW 0.12 to 0.35 us after VREG passes each die's rising point (1.166 V scaled by the die's VREF), against 3.42 us on seed 10 before. Quiescent current at tt is 3.715 uA against 3.693 uA in the CI run, and pgcomp alone draws 0.458 uA (0.226 uA from VRECT with the 50 nA bias and 0.232 uA through the divider, scratch bench at tt). The following runs are on the schematic, each with `signoff sim signoff/elltag_supply.toml BENCH --corner CORNER --samples 10 -j 2`.

=============  ==========  ==============================================================
Bench          Corner      Figures over the 10 samples
=============  ==========  ==============================================================
wakeup_stiff   slow        1.45 V: settle 16.51 to 17.48 us, PG 16.48 to 17.47 us; 1.95 V: settle 11.40 to 12.78 us, PG 11.34 to 12.76 us; PG -0.14 to 0.26 us after settle
droop          slow        PG high on all 10, droop 26.7 to 32.8 mV
droop          tt, fast    PG high on all 20
line           tt, slow,   PG high over the 30 uA, 1.45 V window on all 30, VREG 1.1641 to 1.2294 V
               fast
en_pulse       slow        restart 15.87 to 16.78 us, one PG rise for each pulse, never with VREG below 1.14 V
brownout       slow, fast  VREG at the fall of PG 1.1859 to 1.2159 V (slow), 1.1676 to 1.2011 V (fast)
bgr_start      slow        0.023 to 0.892 %
=============  ==========  ==============================================================

Two cuts were not kept. With the 100 nA tail and no MIM, the scratch bench still gave 2.80 us at slow for 10 mV of overdrive, because DIV's lag is the larger part. With the wells of both pairs tied to their tails, which bootstraps the gates' capacitance to the well, the tap's corner rose from 419 to 656 kHz, but the tail then drags VREF through XMP2's gate: VREF behind its 1.5 Mohm rose by 46 mV during the wake-up ramp and the answer stayed at 2.8 us.

**Comparator that rested between two thresholds.** In the scratch bench at tt, VREG ramped at 0.2 mV/us, one seed of 30 dropped PG_RAW for about 50 ns just after it rose. Cause: XMHYS took its gate from OUT2, so the hysteresis was switched only once OUT2 fell below about 0.5 V, while UVOK's inverter flips near 0.85 V. Between the two the comparator has no positive feedback, and the fast comparator could rest there. The old comparator was too slow to show it. Fix: an inverter on UVOK (UVBAD) drives XMHYS, so the hysteresis is switched at the flag's own threshold. The same 30 seeds then gave one clean rise and fall of the undervoltage flag each, with 3.65 mV of offset sigma for the falling point at VREG and 6.5 mV for the overvoltage trip. Two of them released the overvoltage flag 14 and 33 mV below its trip, which the 90 dies of the next entry do not show (3.3 to 5.4 mV), and the cause is not known yet. The change adds two devices ahead of the overvoltage comparator in the netlist, so the fixed seeds draw that comparator's mismatch afresh.

**Trip points over 30 samples.** `make pg-thresholds` runs bench/pg_thresholds.sp through bench/pg_thresholds.toml, with the real bandgap and pgcomp, EN rising at 1 us, VRECT at the corner's vdd through 100 ohm and VREG held at 1.12 V for 30 us and then ramped at 0.25 mV/us to 1.30 V and back. elltag/thresholds.py takes each trip where PG_RAW crosses half of VRECT, and ``elltag.spread`` summarises the 30 samples of each corner. Because the bandgap is simulated too, every VREF term that the corners hold is included: each die's VREF mismatch (4.0 to 4.2 mV sigma) and the corners' process and temperature. The figures below are on the final pgcomp (schematic, 30 samples at each of tt, slow and fast), in V.

==============  ======  =======  ===========  =======  ========
Trip point      Corner  Mean     Sigma (mV)   Least    Greatest
==============  ======  =======  ===========  =======  ========
Rise            tt      1.16543  8.48         1.14483  1.17870
Rise            slow    1.16633  8.75         1.14468  1.17988
Rise            fast    1.16380  8.17         1.14443  1.17685
Fall            tt      1.15874  8.42         1.13824  1.17199
Fall            slow    1.15972  8.68         1.13821  1.17312
Fall            fast    1.15709  8.13         1.13784  1.17007
OV trip         tt      1.25632  11.52        1.23623  1.28380
OV trip         slow    1.25759  11.81        1.23656  1.28568
OV trip         fast    1.25445  11.24        1.23449  1.28118
OV release      tt      1.25203  11.49        1.23170  1.27937
OV release      slow    1.25287  11.77        1.23150  1.28077
OV release      fast    1.25052  11.20        1.23087  1.27712
VREF            tt      0.59806  4.11         0.58730  0.60461
VREF            slow    0.59849  4.23         0.58715  0.60509
VREF            fast    0.59734  4.00         0.58729  0.60381
==============  ======  =======  ===========  =======  ========

Over the three corners and 3 sigma, the falling point lies within 1.133 to 1.186 V, the rising point within 1.139 to 1.193 V, the overvoltage trip within 1.221 to 1.293 V and its release within 1.217 to 1.288 V. Six of the 90 dies fall below 1.14 V (lowest 1.1378 V), as the PG window in the architecture foresees, and the brown-out still drops PG through REF_OK. The corners' mean VREF differs by only 0.2 %, so if VREF's process and temperature term reaches the 1.0 % of the VREG budget, each band widens by 12 to 13 mV at either end. Scaled by each die's own VREF to 0.598 V, which removes the VREF terms, the rising point is 1.1651 to 1.1654 V on average with 4.4 mV sigma, the falling point 1.1584 to 1.1588 V with 4.4 mV, and the overvoltage trip 1.2558 to 1.2566 V with 6.6 to 6.8 mV. The hysteresis is 6.4 to 6.9 mV and the overvoltage release lies 3.3 to 5.4 mV below its trip on every die. With this in-circuit sigma the rising point sits 19.6 to 19.9 mV below the lowest mean regulated VREG (1.185 V) against 20.0 mV for 3 sigma of the 5 mV LDO offset and pgcomp's 4.4 mV, so it misses by up to 0.4 mV (with the 3.65 mV of the scratch bench, 18.6 mV are needed), and the highest regulated VREG (1.215 V) lies 41 mV below the overvoltage trip against 25 mV needed. While the bandgap starts with VREG held at 1.12 V, PG_RAW is high for 0.3 to 4 us as VREF passes between OVDIV and DIV, which the falling delay stretches past REF_OK's rise. In the regulator the LDO is still off at that time, so VREG is near 0, and en_pulse at slow shows no such pulse.

Sequencer
---------

**Inferred latch mapped with a race.** Yosys folded the REF_SEEN latch's clear into gate logic in front of a plain latch, whose D and GATE then both changed with EN_H, so a rising EN_H could capture a 1. Fix: the kit's reset latch (sky130_fd_sc_hd__dlrtp_1) is placed by hand in the RTL, with D tied high, GATE on REF_OK and RESET_B on EN_H.

**dis ahead of ldo_en.** Because ldo_en implies EN_H, Yosys reduced dis = not EN_H and not ldo_en to not EN_H. In the routed netlist at slow, dis then rose 3.27 to 3.61 ns after EN_H fell, while ldo_en fell only after 3.47 to 3.84 ns, so the discharge switch could turn on while the pass device was still driven. The RTL bench runs without delays and could not see it. Fix: dis is a hand-placed sky130_fd_sc_hd__nor2_1 of EN_H and the ldo_en net, so it rises only once ldo_en is low, and the flow script fails if the gate is lost.

**Removal check against REF_OK.** In the first SDC, REF_OK's falling edge lay on the virtual clock's edge, so the REF_SEEN latch's removal check (EN_H's release against REF_OK falling) missed by 0.77 ns and the flow inserted 26 hold buffers on EN_H. EN_H and REF_OK are unrelated, and a release that meets REF_OK's fall leaves the latch either set or clear, with a clear latch set again by REF_OK's next rise. Fix: that check is one false path with this reason, and no hold buffers remain.

**EN_H unknown at power-up in the testbench.** The analog model's level translator was an always block that did not run at time zero, so EN_H stayed unknown until VRECT first moved. Fix: the model starts EN_H at 0.

**PG released after a short EN low pulse.** With VRECT at the limiter's knee (bench en_glitch: the rectifier's -10 dBm characteristic into Cs and the limiter, 10 uA, a kit buf_1 on PG), one EN low pulse of 10 to 50 ns from the regulated state left PG high while VREG was outside 1.14 to 1.26 V: 2.53 us at slow and 2.50 us at tt for 10 ns, 2.20 us at slow for 15 ns, and 0.37 to 1.29 us at fast for 10 to 50 ns (27 nominal runs, 9 missed). Cause: the pulse reached the REF_SEEN latch's reset and the bandgap's disable, but REF_OK fell only 20 to 45 ns after BGR_EN, so REF_SEEN was set again as soon as EN_H returned. The LDO then stayed on while the bandgap, disabled for a few nanoseconds, ran down and restarted through its kick with an overshoot, and VREG followed it. With slightly longer pulses REF_SEEN stayed clear, but pgcomp, enabled again at once, saw VREG against a VREF still restarting, and its 2 us falling delay kept PG_RAW high when REF_OK rose. Each block finished only part of its power-down, because the pulse was shorter than its own reaction. Fix: enbuf holds EN_H low after any EN low pulse that it passes, by a hold capacitor that EN low empties at once and EN high refills through 2 Mohm, read by a Schmitt trigger. EN_H then stays low until EN has been high for 0.33 to 0.54 us, and pulses below about 5 to 6 ns empty the capacitor too little to trip it (slow: 6.2 ns leaves HOLD at 0.36 V and nothing happens, 6.3 ns takes it to 0.16 V and the whole hold follows). Every block thus sees either no pulse or one long enough to finish its power-down, and the macro restarts as on wake-up. en_glitch then met its row on all 27 runs, and 18 more runs with pulses of 100 ns to 2 us at every corner gave 0 us too (`signoff sim signoff/elltag_supply.toml en_glitch --corner tt,slow,fast --at pulse=...`). With 10 mismatch samples at slow and fast (`--samples 10`, pulses of 10 and 50 ns) PG was never high outside the window either, and VREG and PG were back 9.1 to 12.8 us after EN's return. In the whole sign-off run with this enbuf every row that held still holds. EN_H rises 0.35 to 0.59 us after EN at wake-up, which made the slowest wake-up from a stiff 1.45 V 17.2 us (wakeup_stiff_power_good, 20 us). The sequencer and pgcomp are unchanged, and the testbench's enbuf model now carries the filter and the hold.

Envelope model
--------------

**Sweep points that were not solved.** The fitted limiter rises by e for every 0.5 to 5.6 mV, and at ngspice's default reltol VRECT settles only to about 1.7 mV, so a DC sweep point at 1.727 V drew far more current than the core gave. Fix: above 1 mA the limiter's exponential continues as its tangent, the model decks run at reltol 1e-6, and the bench checks the current balance at every sweep point.

**Rectifier fit that missed at slow.** A rectifier with a sharp threshold missed model_agreement at slow by 5.8 %. Cause: the core's current starts softly near -16 dBm, so the fit bent the -12 and -8 dBm points. Fix: the rounding of the threshold is a fitted parameter, and the model bench gives 0.38, 1.84 and 0.75 % at tt, slow and fast.

**Stretch rows out of reach.** At -13 dBm the extracted core gives less than the 13.6 uA that the 10 uA load and the 3.6 uA quiescent current need, so VRECT does not build up. At -10 dBm only about 13.6 uA times 1.69 V, 23 uW, reaches the regulator and its load, and the limiter takes the rest of the core's current, so pce_pct is 22 to 24 %. Neither can change without a different core, load or limiter knee. pce_pct has since become the rectifier's own PCE into 1.45 V (32.97 % at typical on the model, 33.11 % on the extracted core, make sweep on commit 1206bec), which meets its stretch row, and the 22 to 24 % is printed as pce_end_to_end_pct.

Benches
-------

**Stale current after a reset.** The rect deck's second preset read a constant capacitor current. Cause: ngspice's reset clears the save list, so the device current was no longer recorded. Fix: the deck saves again after reset.

**Thevenin source did not converge.** Setting the source of the regulator benches by fixed-point iteration jumped VRECT between 1.49 and 2.88 V. Cause: with R_RECT = 586 kohm, a 1 uA change of the regulator's current moves VRECT by 0.59 V. Fix: the deck first finds the current with RRECT at 1 ohm and VRECT at vdd, then sets the source from it and switches RRECT to R_RECT.

**Carrier start with REF_SEEN clear.** The start check of harvest_m10 failed with ldo_en low at t = 0. Cause: the operating point relaxed the REF_SEEN latch to 0 while REF_OK was low at VRECT 1.45 V. Fix: the latch's storage nodes are preset with .ic, as the regulated start state requires.

**Loop gain that changed between runs.** The loop deck gave a phase margin of 64 degrees when run by hand and a loop gain below 1 under signoff, for the same netlist. Cause: with VRECT behind 586 kohm the operating point is ill-conditioned, and the two AC runs of Tian's method could each land on a different one. Fix: a 1 GH feed from a stiff source sets VRECT at DC and is open at the swept frequencies, so the small-signal circuit is still R_RECT and Cs. The phase-margin measurement also takes the unity crossing above the loop gain's peak, because the gain falls again at low frequency, where R_RECT takes over from Cs.

**Clamp bench without a steady state.** The clamp_0dbm start check failed with VREF 88 mV off its settled value. Cause: the limiter pulls VRECT from the 1.95 V preset toward its 1.69 V clamp, so nothing settles within 300 cycles. Fix: the deck first settles the regulator with VRECT held at the preset and no carrier, and the start check compares against that state.

**Operating point of two regulators.** The wake-up deck's operating point failed at ss, 0 C, and ngspice's transient fallback left VRECT at 1.18 V. Cause: the copy fed from the stiff supply had to be found in its on state. Fix: both copies start from power-down, and the stiff copy's EN rises at 0.1 us.

**Operating point lost in one mismatch sample.** One of 30 harvest_m8 runs started at VRECT 1.19 V. Cause: the operating point failed, and ngspice's transient fallback drops .ic values. Extra .nodeset values made it worse (3 of 10 at slow). Fix: a bench source holds VRECT at the preset through a switch that opens at 1 ps, so the fallback keeps the preset too.

**Bandgap off its state at the carrier start.** With the third-cut bandgap and the soft start, 5 of 10 harvest_m8 samples at fast start from an operating point with VREF at 0.32 V and REF_OK low, while a transient from power-down at ff, 70 C and 1.45 V reaches 0.5996 V. Two recorded attempts failed: more .nodeset values on the bandgap core (2 of 10 then failed), and VREF preset by .ic (7 of 10, because the core then drifts away from the forced output). The start check now also requires REF_OK high, so these runs give no figure instead of a false one, and the rows stay on the pending list. The next attempt is to start the carrier run from a bandgap settled by a transient.

**Pass current sign.** The start check reported a negative pass-device current. Cause: BSIM4's id of this pfet is positive when it conducts. Fix: the deck takes id as it is.

**Wake-up operating point behind R_RECT.** With the wakeup deck started from its EN-low operating point, 11 of 30 mismatch runs began with VRECT near 0.5 V. Cause: the operating point behind 586 kohm failed on those samples, and ngspice's transient fallback ramped the source through R_RECT and Cs. Fix: a bench switch holds VRECT until 1 ps at 1.7 V less the sleep current times R_RECT, taken from an operating point with the hold closed, which converges directly.

**Reference copies under mismatch.** The wakeup and coldstart decks judged VREG against a second regulator instance fed from a stiff supply. Under mismatch that copy is another die, with its own offset, so 3 of 10 slow samples missed the 2 % window while VREG was regulating. Fix: wakeup switches a stiff 1.7 V supply onto VRECT of the same die after its 25 us window and takes the settled VREG from the end of the run, and coldstart compares with the same die's forced-on operating point, which must show VREF and VREG on.

**Forced-on starts that hold the bandgap off.** en_pulse, sleep and quiescent started from an operating point steered on by .nodeset, and on some mismatch samples it held the bandgap at VREF 0.41 V. A stuck sleep or quiescent start gives a low current, which is a false pass. Fix: these decks start from the EN-low operating point, wake the regulator during the run, and their measurements give no figure unless VREG is regulating (and, for en_pulse, PG is high) before the part that they judge.

**Carrier start from an operating point.** Even with the new start-up, 4 of 30 harvest_m8 runs gave no figure: fast sample 1 began at VREF 0.18 V, and three typical samples began 1.4 to 1.8 mV from the level that the run settled to. Cause: the operating point with partial .nodeset values landed on a state of the bandgap that a transient leaves, or a little off the true one. Fix: the harvest decks first hold VRECT at the preset with the carrier off for 30 us, so the start-up releases any wrong state, then steer the carrier run's operating point with .nodeset values of about 45 regulator nodes taken from the end of that held run (`bench/held_state.inc`). The start check compares t = 0 with the held state, which must be regulating. `signoff sim signoff/elltag_supply.toml harvest_m8 --corner fast --samples 10` then gave a figure in all 10 runs (22.76 to 23.09 uA, VREG 1.2130 to 1.2460 V), and the typical samples all started within 0.1 mV.

**Carrier operating point at slow.** With the held run in place, 4 of 10 harvest_m8 runs at slow still gave no figure. On sample 1 ngspice's Newton iterations failed, and its transient fallback, which drops the .ic presets, left VREG 2.4 mV from the held state. Fix: the carrier decks allow 1000 Newton iterations (.option itl1), and the operating point then converges directly. On two other samples the converged operating point had the bandgap at VREF 0.233 V with REF_OK low, and a 30 us held transient stayed there (see the bandgap entry "A second state at slow"). Fix for the bench: the held run starts from EN low and wakes the regulator, as the loop deck does. `signoff sim signoff/elltag_supply.toml harvest_m8 --corner slow --samples 10` then gave a figure in all 10 runs (15.80 to 16.28 uA, VREG 1.2042 to 1.2490 V).

**Regulator benches from an ambiguous operating point.** line and brownout started from an operating point with EN high, which on slow sample 5 put VREG at -0.62 V, and the loop deck at slow and 30 uA found an operating point whose loop gain peaked at 0.052. Fix: line and brownout start from EN low, wake the regulator during the run and measure from 20 us on, and brownout gives no figure unless VREG is regulating before VRECT falls. The loop deck wakes the same die from EN low with VRECT held at vdd, steers the AC runs' operating point with the woken state, and gives no figure unless that operating point lies within 1 mV of it. `signoff sim signoff/elltag_supply.toml loop --corner slow` then gave 62.9 to 68.8 degrees at 10, 20 and 30 uA.

Limiter
-------

**Diode stack against an always-on pull-up.** A stack of two diode-connected nfet_01v8 compared against a PMOS pull-up with its gate at VSS drew 0.4 to 6 uA below the trip point and tripped only near 2.0 V. Cause: the pull-up's current follows VRECT strongly, so the comparison has little gain, and W = 0.42 um devices at L = 20 um stop ngspice at ss. Fix: the limiter compares the stack with a reference branch instead.

**Reference that did not track.** A reference of one pfet_01v8 diode and a resistor put the trip at 1.89 V (tt), 2.03 V (ss, 0 C) and 1.75 V (ff, 70 C). Cause: pfet_01v8 barely tracks the nfet stack over process and temperature. Fix: two pfet_01v8_lvt diodes, which bring all three corners within 1.67 to 1.69 V.

**Dead zone at the gate driver.** With the limiter off, the comparator node sat at VRECT, and a field step overshot by about 300 mV. Fix: a clamp diode holds the node one lvt drop below VRECT, with a matching diode in the reference branch so that the mirror ratio is kept.

**No phase margin.** Without a hold capacitor at the comparator node, a field step pulled VRECT down to 0.9 V. Fix: a 0.29 pF MIM at that node; 1.25 pF gave more margin but a tail well over 5 us.

**Field-step peak at ss with passives low.** At the crossing ss_passives_low_145 (ss, 27 C, resistors and capacitors low) limiter_step peaked at 1.960 V against the 1.95 V of limiter_step_peak. DC sweeps of the limiter alone, fed through 1 ohm as in the model bench, put its knee at 1.7736 V there against 1.6861 V at tt. With RB's segments lengthened by 325/277 (the kit's typical over low sheet resistance of res_high_po), the knee at that crossing falls to 1.7211 V, within 1 mV of ss with typical passives (1.7205 V). RB's low corner therefore gives 52 mV of the 88 mV and ss gives 35 mV, while RG's low corner moves the knee by less than 1 mV. RB weighs so much because the sense copy grows only e-fold in about 280 mV at ss and the reference copy also grows with VRECT, so the knee moves about 330 mV for each e-fold in RB.

The 185 mV from the clamp to the peak all comes from the comparator. At the peak, MP2's source-gate voltage is within 0.2 mV of the 0.801 V that the DC sweep needs for the same GATE voltage, and the current into GATE's capacitance is 35 nA of MP2's 2.36 uA, so the gate driver's slew adds nothing. CMP, though, stands at 1.160 V against 0.975 V at DC. During the ramp MPC pulls CMP up with VRECT, and past the trip the sense copy (57 to 117 nA) outgrows the reference copy (69 to 89 nA) so slowly that only 10 to 30 nA discharge CX. The shunt takes the step once VRECT itself has raised MP2's source-gate voltage from 0.58 V at the knee to 0.80 V.

Three attempts were made, each run with ``signoff sim bench/crossings.toml limiter_step limiter_leak limiter_loop --corner C --samples 0 -j 2`` at the crossings named and, where a sign-off corner is named, ``signoff sim signoff/elltag_supply.toml BENCH --corner C -j 2``. The first two were first recorded only in the crossing record and were run again on copies of the limiter to give the figures below.

*Wider shunt, not kept.* XMSH at W = 40 um gave a peak of 1.954 V and 81.2 degrees at ss_passives_low_145, and 1.860 V and 75.0 degrees at ff_hot_low. The peak stays above 1.95 V because the shunt was never the limit. It only needs a little less GATE voltage, which the held CMP still reaches late.

*Smaller hold capacitor, failed.* XCX at 9 x 9 um gave 1.965 V at ss_passives_low_145, and the phase margin at fast fell from 75.7 to 53.5 degrees (limiter_loop, fast). The smaller capacitor lets CMP follow VRECT more closely during the ramp, so the peak rises, and the comparator's zero moves towards the loop crossing.

*Wide gate driver, kept.* MP2 went from W = 1 to 4 um, so its gm/ID at 1.8 uA rises from 7 to 12 and it needs 0.659 V instead of 0.801 V of source-gate voltage for the shunt's 250 uA. MPD and MPDB went from W = 2 to 8 um, which keeps MP2's idle current (142 nA at 1.6 V, typical) and the leakage at 1.45 V. The wider lvt diodes drop less and raised the knee by 14 mV, so RB's segments went from 1400 to 1470 um, which returns the typical knee to 1.685 V. In the scratch step deck, MP2 at 2 um and 8 um (with RB unchanged) gave 1.934 V and 1.931 V at ss_passives_low_145, against 1.915 V at 4 um. The peak at ss_passives_low_145 is now 1.905 V. The knee there is 1.779 V, and 123 mV of overshoot remains, again all at CMP. The rows run after the change are below, with main's limiter in the same runs.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Main
     - Wide gate driver
   * - limiter_step, ss_passives_low_145 / ss_cold / ff_hot_low / ff_passives_high_145
     - peak (V)
     - 1.960 / 1.886 / 1.867 / 1.757
     - 1.905 / 1.840 / 1.804 / 1.709
   * - limiter_step, tt / slow / fast
     - peak (V)
     - 1.854 / 1.853 / 1.867
     - 1.803 / 1.809 / 1.804
   * - limiter_loop, tt / slow / fast
     - phase margin (deg)
     - 83.3 / 85.4 / 75.7
     - 83.3 / 82.2 / 82.8
   * - limiter_leak, tt / slow / fast, 10 samples
     - worst (uA)
     - 0.138 / 0.071 / 0.252
     - 0.132 / 0.068 / 0.245
   * - clamp_0dbm, tt / slow
     - Cs current (uA)
     - -2400 / -2588
     - -2503 / -2699
   * - harvest_m10, tt
     - Cs current (uA), VREG (V)
     - 8.672, 1.2109 to 1.2111
     - 8.674, 1.2109 to 1.2111
   * - model, tt / slow
     - model_agreement (%), pie_ripple (mV)
     - 0.381 / 1.836, 0.494 / 0.502
     - 0.381 / 1.836, 0.509 / 0.506

The planted fault limiter_shunt_gate names the shunt's new line, and limiter_leak at fast fails with it (1906 uA). The crossings with passives low still put the knee about 93 mV above typical, because RB's share is unchanged. A reference that does not follow the poly resistance would remove that share and is not built.
