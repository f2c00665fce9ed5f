Design review
=============

The plan was reviewed twice by reading and hand calculation, with no simulation. The table below gives each failing case that held for the plan, the fix taken, and the bench or run that covers it. Rows 1 to 10 are the first review, rows 11 to 15 the second, rows 16 to 23 the review of the first working circuit, which also ran the benches at corners and mismatch samples that their rows did not yet use, and rows 24 to 32 the review of the corners. Rows 30 and 33 to 36 of that review belong to the envelope detector and the drawn bandgap and LDO, which are not built yet. Rows from 37 on are faults found later by runs of the built circuit. A bench named here is a bench of ``signoff/elltag_supply.toml``, run by ``signoff run`` at every corner that its row names unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The wake-up source drops across R_RECT, so VRECT sinks while CL charges and the load runs.
     - blocker
     - R_RECT is measured (586 kohm, far above the 25 kohm target, because the matched rectifier acts as a current source), and Cs is 2 nF, the top of its range. The wake-up figure is taken against a copy settled from a stiff supply in the same run, to 25 us after EN.
     - wakeup; rect prints R_RECT
   * - 2
     - Carrier benches could start with the regulator off, so the storage-capacitor current passes falsely.
     - blocker
     - Carrier decks preset VRECT, every rectifier stage node and the REF_SEEN latch, and the bandgap is steered on by .nodeset. The measurement gives no figure unless VREF and VREG start within 1 mV of their settled values, ldo_en is high and the pass device carries the load.
     - harvest_m10, harvest_m8, clamp_0dbm; pytest cases with a wrong start
   * - 3
     - The limiter window is narrower than the spread of an uncompensated sense stack.
     - blocker
     - The sense stack of nfet_01v8 diodes is compared with a reference of two pfet_01v8_lvt diodes and a res_high_po resistor whose drift cancels the stack's, and a gain stage drives the shunt. The trip point sits near 1.69 V at all three corners.
     - limiter_leak, clamp_0dbm; the crossing runs are still to be run outside CI
   * - 4
     - The LDO's loop gain is too low for the VREG error budget, and a PMOS-input OTA with its load at VSS cannot follow VRECT.
     - blocker
     - A current-mirror OTA drives the pass gate, which is loaded by a diode-connected replica of the pass device referenced to VRECT.
     - harvest_m8 with mismatch, droop, loop, line
   * - 5
     - The feedback divider's pole eats the phase margin.
     - major
     - The divider is bridged by MIM capacitors in the inverse ratio of its resistors.
     - loop at 10, 20 and 30 uA
   * - 6
     - No cold start when EN comes from the VREG domain.
     - blocker
     - EN must come from a domain that is powered while VREG is off, or be tied to VRECT in a passive tag.
     - bgr_start and coldstart, both with EN tied to VRECT; the model's charge-up is not built yet
   * - 7
     - The pass gate floats at power-down, so the pass device feeds the discharge switch.
     - blocker
     - An hvt PMOS that needs no bias pulls the pass gate to VRECT while ldo_en is low.
     - sleep at fast, with EN falling during the run
   * - 8
     - PG stays high when the bandgap runs short of headroom.
     - major
     - PG needs REF_OK as well as PG_RAW, and REF_OK falls when VRECT is too low for the core. pgcomp also drops PG_RAW above 1.25 V, so PG is high only inside the 5 % window.
     - brownout; the logic bench is not built yet
   * - 9
     - Regulator benches cannot reach the VRECT that their rows fix.
     - major
     - The limiter is left out of the regulator benches, and bgr_start, sleep and quiescent use a 100 ohm source. Each measurement gives no figure if VRECT is more than 10 mV off.
     - the VRECT checks in ``elltag/post.py`` and their pytest cases
   * - 10
     - The CPU budget left out the fault reruns.
     - minor
     - The planted circuit fault aims at limiter_leak, the shortest bench.
     - CI's wall time, given in the README
   * - 11
     - The LDO cannot hold VREG within 5 % from VRECT 1.45 V to 1.95 V, and every VREG row presets 1.45 V.
     - blocker
     - The replica load makes the pass gate follow VRECT (fix of row 4).
     - line, at VRECT 1.45 V and 1.95 V with 10 uA and 30 uA at every corner
   * - 12
     - A short EN low pulse leaves the LDO off for good, because REF_OK gives no new edge.
     - blocker
     - REF_SEEN is a latch set by the level of REF_OK and cleared while EN_H is low.
     - en_pulse on transistors (50 ns, 1 us, 5 us); the logic bench is not built yet
   * - 13
     - REF_SEEN may power up set with EN tied to VRECT, so the LDO runs before the bandgap.
     - blocker
     - No power-on reset has been added. The replica load turns the pass device off while the OTA has no bias, and the LDO's soft start holds its reference until VREF is up, so an early ldo_en does no harm. coldstart presets REF_SEEN set on a VRECT ramp and requires VREG to stay below 1.26 V.
     - coldstart
   * - 14
     - The limiter is a feedback loop whose stability is not shown.
     - blocker
     - A hold capacitor at the comparator node sets the loop's dominant pole.
     - limiter_loop (phase margin at 150 uA), limiter_step (0 to 250 uA field step)
   * - 15
     - The -8 dBm rows are judged on the schematic rectifier, where layout capacitance at RFP and RFN can detune the match.
     - major
     - None yet: rect_core is not drawn. Both harvest rows stay on the pending list until the extracted netlist replaces the schematic.
     - signoff/pending
   * - 16
     - The bandgap's start-up holds a mismatched core at VREF 0.32 V: the detector watched VREF, which the kick itself forces, so on some fast samples the kick never ended.
     - blocker
     - The detector watches the headroom canary, a copy of the core current, and trips at 25 to 40 % of it, while a full kick gives at least 65 % from VRECT 1.3 V, so the kick cannot hold itself on. A stretch and a Schmitt trigger make the kick all or nothing. Benches that judged a forced-on or EN-high operating point (coldstart, en_pulse, sleep, quiescent, bgr_start) now start from EN low or hold the forced state in a transient, and give no figure unless the regulator runs.
     - bandgap_startup (10 samples at every corner); bandgap_release (bgr_hold: released from the kick state at VRECT 1.45 V and 1.95 V, 10 samples at every corner); harvest_m8 with a figure in all 30 runs, whose carrier start now follows a run woken from EN low; wakeup, coldstart and en_pulse rows with 10 samples at every corner. An operating point at slow found a second state at 37 % of the core current, which the old detector read as running; the detector now compares the canary with VE8 and the state is gone (design log, "A second state at slow"). `make bgr-skew` and harvest_m8 at slow were run on this detector. With EN stepped at VRECT 1.95 V, 70 C, one fast die of 10 did not flip the detector's inverter and never started, so its pull-up was weakened (design log, "Start-up detector that did not flip at 1.95 V"), and sleep_current_mismatch (the sleep bench, 10 samples at fast) now covers that case.
   * - 17
     - VREG is off centre (1.227 V at typical, 10 uA) and its mismatch sigma is 11.6 mV, so a fast die at 3 sigma reaches about 1.27 V.
     - major
     - Centred: the pass gate gets three quarters of the reference-side current and R3 is trimmed, so VREG is 1.2003 V at 20 uA, typical. The sigma is not mended: 13.4 mV (line at tt, 10 samples). Four attempts at more device area each broke a start-up, phase-margin or overshoot row (design log, LDO), so the sigma stays in signoff/pending.
     - line rows with 10 samples at every corner, harvest_m8 rows, `make vreg-spread` (100 samples at tt and fast, design log)
   * - 18
     - The 25 kohm R_RECT target cannot be met and is not needed, because a matched, power-limited core is a current source.
     - minor
     - The target and its row are withdrawn. The rect bench still prints R_RECT for the regulator benches.
     - rect (prints r_rect_kohm)
   * - 19
     - PG's window has no budget, so PG can fall on the tag's own load step.
     - blocker
     - pgcomp's pairs are 16 times larger, and it falls at 1.159 V and flags overvoltage at 1.258 V, and with about 8 mV of hysteresis it rises near 1.168 V, with offset sigmas at VREG of 3.5 to 3.7 mV for the falling point and 5.3 to 5.6 mV for the overvoltage trip, against the 4 mV asked. With VREF's spread the falling point reaches 1.1395 V on a low die, and one slow en_pulse die of 30 still does not hold PG high before its pulse. Four cuts with a larger pair and less hysteresis each lost another row (design log), so the window stays in signoff/pending.
     - brownout_power_good and droop_power_good (PG high through the droop step), each with 10 samples at every corner
   * - 20
     - model_agreement at the limiter's knee cannot see the rectifier.
     - major
     - The model bench compares VRECT at -10 dBm on rect_core (extracted) with Cm, Cs and a fixed 65 kohm load and no limiter or regulator, in the model and on transistors, where the transistor VRECT is the zero of the Cs current found by a secant on three 300-cycle runs. The rectifier is fitted at -16, -12, -8, -4 and 0 dBm, so -10 dBm is not a fitted point.
     - model_agreement (model bench at every corner)
   * - 21
     - Ten fixed samples cannot show a start-up failure of a few per cent of dies.
     - major
     - The start-up is made to have no second state by construction (row 16). `make bgr-skew` runs bgr_start with the core's mirror and amplifier pair skewed by 3 sigma in all four sign combinations at slow and fast, and with 100 samples at fast. On the bandgap with the detector against VE8 every run met bandgap_startup (at most 0.259 %). These runs were not repeated after the headroom comparator was referred partly to VBE and the detector's pull-up was weakened. These runs ramp VRECT from zero, so they do not reach a state that only an operating point finds, as the one of row 16 did.
     - make bgr-skew, recorded in the design log (Bandgap)
   * - 22
     - Wake-up at fast leaves VRECT near the 1.30 V floor.
     - major
     - The wakeup bench starts from the EN-low state, with VRECT the sleep current's drop below 1.7 V, and prints VRECT 25 us after EN. The sleep current at fast stays near 60 nA. The headroom canary tripped at 1.285 to 1.395 V over 12 fast dies, so some fast dies dropped REF_OK as VRECT sagged to about 1.34 V. Its comparator is now referred partly to VBE, and its trips lie at 1.20 to 1.24 V at ff and 1.27 to 1.31 V at ss (design log, Bandgap), so the wakeup rows hold on every sample, at the cost of up to 1.3 us of wake-up at slow.
     - wakeup rows with 10 samples at every corner, including wakeup_vrect_floor (at least 1.30 V); sleep at fast
   * - 23
     - REF_OK's threshold inside the resistor corner spread.
     - did not hold
     - None needed: REF_OK comes from a settling timer, a headroom canary and a VREF floor comparator, which are ratios of the core's own devices.
     - wakeup at slow
   * - 24
     - Wake-up at VRECT 1.45 V misses 20 us on slow dies.
     - major
     - The LDO's soft start now drives a falling current into FB and takes 5.3 to 5.5 us at slow (was 7.3 us), and pgcomp raises PG_RAW 0.12 to 0.35 us after VREG passes its rising point (was 3.2 us). From a stiff 1.45 V at slow, PG now comes 14.0 to 14.8 us after EN (schematic, 10 samples, `signoff sim signoff/elltag_supply.toml wakeup_stiff --corner slow`, and the CI run in the README). EN to REF_OK is still about 10 us against its 8 us budget, because the faster bandgap that met it overshot the cold start (design log, Bandgap), so the budget stays in ``signoff/pending`` (wakeup_budget).
     - wakeup_stiff_settle and wakeup_stiff_power_good, 10 samples at every corner at 1.45 V and 1.95 V
   * - 25
     - VREG's sigma is 13 mV, and its causes are structural.
     - major
     - The soft start no longer moves the OTA's tail under VREF's gate, and the LDO's mirrors, bias and pair were resized, which cut the LDO's own error from 11.2 to 6.33 mV. VREG's sigma is 9.43 mV at tt and 9.42 mV at fast against 8 mV. Larger LDO pairs (three sizes and a tail preset) lost the fast cold start, and the bandgap with four times the core sources' area (7.64 mV) lost the cold start and the wake-up VRECT floor, so the row stays in ``signoff/pending``.
     - vreg_sigma (30 samples at tt and fast); make vreg-spread (100 samples at tt and fast, design log, LDO)
   * - 26
     - pgcomp answers 3.2 us after VREG crosses its rising point.
     - major
     - A 16 x 16 um MIM from VREG to DIV, a 100 nA undervoltage tail, and a falling delay of about 2 us, so PG_RAW follows VREG within 0.35 us at slow and rides out the load step's dip.
     - wakeup_stiff_power_good; droop_power_good (1 of 30 dies still misses, on the pending list)
   * - 27
     - The PCE figure is not the field's PCE.
     - minor
     - pce_pct is the model rectifier's DC output power into 1.45 V over the available power at -10 dBm (32.97 % at tt), with the extracted core's figure beside it (pce_transistor_pct, 33.11 %) and the end-to-end efficiency as pce_end_to_end_pct (23.06 %).
     - pce_m10 (model bench); tests/test_model.py known-answer cases
   * - 28
     - The README's results table calls extracted and model figures schematic.
     - minor
     - doc/results.py names each row's netlist from its bench, as the datasheet does.
     - the regenerated README table
   * - 29
     - Records that predate the design they describe.
     - minor
     - make sweep, make bgr-skew, make vreg-spread and make pg-thresholds ran again on the final design, and each record names its commit.
     - README (model sweep), design log (Bandgap, LDO, Power-good comparator)
   * - 31
     - PG's absolute trip points leave out VREF's corner term.
     - major
     - The falling and overvoltage points are set at 1.160 V and 1.255 V nominal, and make pg-thresholds (real bandgap and pgcomp, 30 samples at every corner) states their bands with every VREF term in the datasheet. PG rises on every sample at the lowest regulated VREG, but the 3-sigma margin of the rising point misses by up to 0.4 mV with a 5 mV LDO offset, so pg_window stays pending.
     - line_power_good and brownout_power_good, 10 samples at every corner; make pg-thresholds
   * - 32
     - The plan for VREG's sigma misread the recorded attempts.
     - major
     - A sensitivity run on a rebuilt attempt 4 predicts 7.8 mV at VREG, where the recorded shares gave only 4.7 mV, because they left out the bandgap's OTA load, output sources and resistors and the LDO's mirrors, bias and replica (design log, LDO). No VREF capacitor and no buffer were added, and every change of area was run with bgr_start and coldstart at fast.
     - vreg_sigma; bandgap_startup and coldstart with samples
   * - 37
     - With the limiter clamping VRECT, or passives low, LDO phase margin fell to 35.8 degrees.
     - major
     - Doubled OTA tail, two replica stacks, wider NMOS mirrors: at least 52.6 degrees.
     - phase_margin_clamped, phase_margin_clamped_cold, signoff/loop_crossings.toml
   * - 38
     - An EN low pulse of 10 to 50 ns left PG high with VREG outside its window for up to 2.5 us.
     - blocker
     - enbuf holds EN_H low for at least 0.33 us after any pulse it passes.
     - en_pulse_power_good (en_glitch), seq_tb
