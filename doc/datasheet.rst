elltag-supply datasheet
=======================

elltag-supply is a SKY130 hard macro that powers a passive UHF RFID sensor tag from the reader's field at 915 MHz. A four-stage Dynamic Vth Cancellation rectifier charges a 2 nF storage capacitor to VRECT, a shunt limiter clamps VRECT near 1.7 V, and a current-mirror bandgap and an LDO give VREG = 1.2 V to the tag's logic. A power-good comparator and a small asynchronous sequencer hold the tag in reset (PG low) until VREG is inside its window, and the EN pin selects power-down. No block is trimmed.

Every figure names its source. Schematic figures are ngspice runs of the hand-written blocks with junction areas and estimated wire loads. Extracted figures simulate rect_core from its drawn layout (capacitance only) with the other blocks as schematics. Model figures come from the Verilog-A envelope model, whose parameters are fitted at each corner from block runs on transistors.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - RFP, RFN
     - analog in
     - RF
     - Differential antenna input, behind the external series inductor Lm
   * - VRECT
     - supply out
     - 1.45 to 1.95 V
     - Rectified supply, for probing
   * - VREG
     - supply out
     - 1.2 V
     - Regulated rail for the tag logic
   * - EN
     - in
     - 1.0 V to VRECT high
     - Enable, low selects power-down
   * - PG
     - out
     - VREG
     - Power good, the tag logic's reset, high only while VREG is inside its window
   * - VSS
     - ground
     -
     - Substrate and return

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Carrier
     - 915 MHz, from a 73 ohm differential antenna
   * - L-match
     - Series Lm of 115 nH with Q 30 (external), shunt Cm of 9 x 9 um MIM (on chip)
   * - Available power
     - -10 dBm for regulation, up to 0 dBm clamped
   * - VRECT
     - 1.45 to 1.95 V in regulation
   * - Temperature
     - 0 to 70 C
   * - Load on VREG
     - 10 uA DC plus 20 uA steps with 1 ns edges
   * - EN high
     - 1.14 to 1.26 V from a 1.2 V host, or VRECT when EN is tied to it

The sign-off corners are tt (1.7 V, 27 C, EN at 1.2 V), slow (ss, 1.45 V, 0 C, resistors and capacitors high, EN at 1.14 V) and fast (ff, 1.95 V, 70 C, resistors and capacitors low, EN at 1.26 V). Rows with samples also run 10 fixed-seed mismatch samples at each corner. The crossings of these ranges (slow and cold, fast and hot at low supply, passives against transistors) are recorded in ``doc/crossings.rst``.

Modes
-----

Regulation. With EN high and the field present, the rectifier delivers 22.8 uA at -10 dBm into VRECT at 1.45 V (rect_current, extracted core, typical, in the run of the table below), and the limiter takes what the regulator and its load do not use, so VRECT settles near the limiter's knee (1.66 to 1.73 V, model, make sweep). VREG is 1.200 V at 20 uA, typical (schematic, a regulator run from a stiff 1.7 V supply, design log, LDO), and PG is high.

Stability. CL (300 pF) sets the LDO's dominant pole, and the loop crosses over at 200 to 530 kHz. The second pole is the pass gate, loaded by two replica stacks of the pass device, so it moves up with the load. The phase margin is at least 57 degrees at the sign-off corners from 10 to 30 uA, whether VRECT is fed behind the rectifier's output resistance or held at the limiter's clamp by the rectifier's 0 dBm current, and at least 52.6 degrees at ss with resistors and capacitors low, where the clamp makes VRECT stiffest (phase_margin, phase_margin_clamped and signoff/loop_crossings.toml, schematic, and ``doc/crossings.rst``). The OTA runs at 0.6 uA of tail current, and with EN high the macro draws 4.63 uA from VRECT at typical, less the load and the limiter (active_quiescent, schematic).

Wake-up. When EN rises, enbuf's hold capacitor refills, and EN_H follows 0.35 to 0.59 us later. The bandgap then starts from its kick, which ends once the headroom canary sees at least about 55 % of the core current. REF_OK rises once the bandgap's settling timer has run and both its headroom canary and its VREF floor report good. The sequencer's REF_SEEN latch then enables the LDO, whose soft start ramps VREG, and PG rises once pgcomp sees VREG inside its window. From a 1.7 V source behind the rectifier's output resistance, VREG is within 2 % and PG is high within about 10 to 15 us of EN, and from a stiff VRECT anywhere from 1.45 to 1.95 V within 17.9 us (wakeup and wakeup_stiff rows, schematic, in the run of the table below). The soft start drives a falling current into the feedback node, so VREG rises in about 5.5 us at slow without moving VREF, and pgcomp raises PG within about 0.35 us of VREG passing its rising point. The canary trips near VRECT 1.27 to 1.31 V at ss and 1.20 to 1.24 V at ff (VRECT ramps of the bandgap alone, design log), so the sag of Cs while CL charges does not drop REF_OK.

Field gaps and brown-out. A dip of REF_OK during a field gap drops PG but leaves the LDO on, because REF_SEEN stays set while EN is high. As VRECT sinks, the canary drops REF_OK, and PG falls while VREG is still above 1.14 V.

Power-down. With EN low, the LDO first pulls its pass gate to VRECT, and only then does the discharge switch, a hand-placed NOR of EN_H and ldo_en, pull VREG to VSS. The bandgap, LDO and comparator then draw leakage only (sleep_current, schematic, in the run of the table below). EN low pulses. enbuf ignores an EN low pulse narrower than about 5 to 6 ns (half-level width with 5 ns edges: 5 ns at tt and 6.2 ns at slow are ignored, 5 ns at fast is not). A wider pulse empties its hold capacitor, and EN_H then stays low until EN has been high again for 0.33 to 0.54 us, which powers every block down for at least that long. REF_OK has then fallen, so REF_SEEN stays clear, the LDO discharges VREG, and the macro restarts as on wake-up with PG low until VREG is back inside its window. No minimum EN low time applies (en_glitch, one pulse of 5 ns to 5 us at each corner, and en_pulse with mismatch).

Power-good thresholds
---------------------

PG_RAW rises when VREG passes the rising point, falls about 2 us after VREG drops below the falling point, and falls above the overvoltage trip until VREG returns below its release. The trip points are divided down from VREG and compared with VREF, so they follow each die's VREF as VREG does. PG's two hard requirements, that it rises within 1 us of VREG entering regulation and never falls in regulation, therefore rest on the LDO's and pgcomp's offsets, while the absolute points below carry every VREF term too. A die whose VREF is low can fall below 1.14 V, and in a brown-out REF_OK drops PG first (brownout_power_good).

The table gives the trip points of ``make pg-thresholds`` on commit 9730d63 (schematic, the bandgap and pgcomp with VREG ramped at 0.25 mV/us, 30 mismatch samples at each corner). The band is the mean less and plus 3 sigma, over the three corners.

.. list-table::
   :header-rows: 1

   * - Trip point
     - Mean (V)
     - Sigma (mV)
     - Least to greatest of 90 dies (V)
     - 3-sigma band (V)
   * - Rising
     - 1.1638 to 1.1663
     - 8.2 to 8.8
     - 1.1444 to 1.1799
     - 1.139 to 1.193
   * - Falling
     - 1.1571 to 1.1597
     - 8.1 to 8.7
     - 1.1378 to 1.1731
     - 1.133 to 1.186
   * - Overvoltage trip
     - 1.2545 to 1.2576
     - 11.2 to 11.8
     - 1.2345 to 1.2857
     - 1.221 to 1.293
   * - Overvoltage release
     - 1.2505 to 1.2529
     - 11.2 to 11.8
     - 1.2309 to 1.2808
     - 1.217 to 1.288

VREF in the same runs is 0.5973 to 0.5985 V on average with 4.0 to 4.2 mV of sigma. Its mean moves by only 0.2 % between the corners, so if VREF's process and temperature term reaches the 1.0 % of the VREG budget, each band widens by 12 to 13 mV at either end. Scaled to each die's own VREF, pgcomp's own offset at VREG is 4.4 mV sigma for the rising and falling points and 6.6 to 6.8 mV for the overvoltage trip, and the hysteresis is 6.4 to 6.9 mV.

Characteristics
---------------

.. characteristics

Generated by doc/datasheet.py from the whole `signoff run signoff/elltag_supply.toml` of `.ci/run` on a clean clone of commit b4a7cee (verdict SIGNOFF OPEN: every row that fails is on `signoff/pending`). Least and greatest are taken over every corner and sample that the row runs, and each figure comes from the named bench of that run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Limit
     - Least
     - Greatest
     - Unit
     - Corners
     - Netlist
     - Bench
     - Status
   * - storage-capacitor current averaged over the last 100 of 300 carrier cycles, -10 dBm, VRECT preset 1.45 V
     - harvest_m10_charge
     - at least 0
     - 7.774
     - 7.774
     - uA
     - tt
     - extracted rect_core, other blocks schematic
     - harvest_m10
     - met
   * - lowest VREG over the 300 carrier cycles, -10 dBm
     - harvest_m10_vreg_min
     - at least 1.14
     - 1.215
     - 1.215
     - V
     - tt
     - extracted rect_core, other blocks schematic
     - harvest_m10
     - met
   * - highest VREG over the 300 carrier cycles, -10 dBm
     - harvest_m10_vreg_max
     - at most 1.26
     - 1.216
     - 1.216
     - V
     - tt
     - extracted rect_core, other blocks schematic
     - harvest_m10
     - met
   * - storage-capacitor current averaged over the last 100 of 300 carrier cycles, -8 dBm, VRECT preset 1.45 V
     - harvest_m8_charge
     - at least 0
     - 14.66
     - 21.31
     - uA
     - tt, slow, fast, 10 samples each
     - extracted rect_core, other blocks schematic
     - harvest_m8
     - met
   * - lowest VREG over the 300 carrier cycles, -8 dBm
     - harvest_m8_vreg_min
     - at least 1.14
     - 1.209
     - 1.234
     - V
     - tt, slow, fast, 10 samples each
     - extracted rect_core, other blocks schematic
     - harvest_m8
     - met
   * - highest VREG over the 300 carrier cycles, -8 dBm
     - harvest_m8_vreg_max
     - at most 1.26
     - 1.21
     - 1.234
     - V
     - tt, slow, fast, 10 samples each
     - extracted rect_core, other blocks schematic
     - harvest_m8
     - met
   * - storage-capacitor current averaged over the last 100 of 300 carrier cycles, 0 dBm, VRECT preset 1.95 V; not positive
     - clamp_0dbm
     - at most 0
     - -2699
     - -2284
     - uA
     - tt, slow, fast
     - extracted rect_core, other blocks schematic
     - clamp_0dbm
     - met
   * - limiter current at VRECT 1.45 V
     - limiter_leakage
     - at most 3
     - 0.06289
     - 0.2281
     - uA
     - tt, slow, fast
     - schematic
     - limiter_leak
     - met
   * - VREG droop for a 10 to 30 uA load step with 1 ns edges, VRECT fed through the rectifier output resistance and storage capacitor
     - load_step_droop
     - at most 60
     - 31.24
     - 32.57
     - mV
     - tt, slow, fast
     - schematic
     - droop
     - met
   * - LDO loop phase margin at 10, 20 and 30 uA load
     - phase_margin
     - at least 45
     - 62.9
     - 72.73
     - deg
     - tt, slow, fast
     - schematic
     - loop
     - met
   * - VREF error 20 us after the ramp starts, against the forced-on operating point at VRECT 1.6 V
     - bandgap_startup
     - at most 1
     - 0.00749
     - 0.6669
     - %
     - tt, slow, fast, 10 samples each
     - schematic
     - bgr_start
     - met
   * - time from EN rising until VREG enters and stays, to 25 us after EN, within 2 % of its value settled from a stiff 1.7 V supply in the same run
     - wakeup_settle
     - at most 20
     - 9.954
     - 14.33
     - us
     - tt, slow, fast
     - schematic
     - wakeup
     - met
   * - time from EN rising until PG is high
     - wakeup_power_good
     - at most 20
     - 9.607
     - 12.46
     - us
     - tt, slow, fast
     - schematic
     - wakeup
     - met
   * - bandgap, LDO and comparator current from VRECT, 20 us after EN falls
     - sleep_current
     - at most 300
     - 82.62
     - 82.62
     - nA
     - fast
     - schematic
     - sleep
     - met
   * - current from VRECT with EN high, less the load and the limiter
     - active_quiescent
     - at most 8
     - 4.626
     - 4.626
     - uA
     - tt
     - schematic
     - quiescent
     - met
   * - VREG movement through a Gen2 PIE low pulse at 90 % depth, 6.25 us Tari, 3.3 us low, -6 dBm, on the model
     - pie_ripple
     - at most 25
     - 0.4208
     - 0.6159
     - mV
     - tt, slow, fast
     - model, fitted from extracted rect_core and schematic blocks; VRECT agreement against extracted rect_core. The model holds VREG by a static line regulation and leaves out VRECT's coupling through the LDO, so this figure understates VREG's movement on transistors.
     - model
     - met
   * - model VRECT against transistor VRECT at -10 dBm
     - model_agreement
     - at most 5
     - 0.3809
     - 1.836
     - %
     - tt, slow, fast
     - model, fitted from extracted rect_core and schematic blocks; VRECT agreement against extracted rect_core
     - model
     - met
   * - power conversion efficiency at -10 dBm, on the model
     - pce_m10
     - at least 30
     - 32.97
     - 32.97
     - %
     - tt
     - model, fitted from extracted rect_core and schematic blocks; VRECT agreement against extracted rect_core
     - model
     - met (stretch, gates nothing)
   * - VREG error from 1.2 V at -13 dBm, on the model
     - regulation_m13
     - at most 5
     - 92.63
     - 92.63
     - %
     - tt
     - model, fitted from extracted rect_core and schematic blocks; VRECT agreement against extracted rect_core
     - model
     - missed (stretch, gates nothing)
   * - failed checks of the self-checking bench around the analog model
     - sequencer_bench
     - at most 0
     - 0
     - 0
     -
     - tt
     - RTL in Icarus, with the kit's latch model
     - seq_tb
     - met
   * - outputs still unknown after reset in Icarus
     - sequencer_reset
     - at most 0
     - 0
     - 0
     -
     - tt
     - RTL in Icarus, with the kit's latch model
     - seq_tb
     - met
   * - routing, DRC and antenna violations after the OpenROAD flow
     - sequencer_violations
     - at most 0
     - 0
     - 0
     -
     - tt
     - routed sequencer (OpenROAD), slow and fast Liberty
     - seq_flow
     - met
   * - worst setup slack at the slow corner with a 5 % derate
     - sequencer_setup_slow
     - at least 0
     - 25.09
     - 25.09
     - ns
     - tt
     - routed sequencer (OpenROAD), slow and fast Liberty
     - seq_flow
     - met
   * - worst hold slack at the slow corner with a 5 % derate
     - sequencer_hold_slow
     - at least 0
     - 3.401
     - 3.401
     - ns
     - tt
     - routed sequencer (OpenROAD), slow and fast Liberty
     - seq_flow
     - met
   * - worst setup slack at the fast corner with a 5 % derate
     - sequencer_setup_fast
     - at least 0
     - 28.97
     - 28.97
     - ns
     - tt
     - routed sequencer (OpenROAD), slow and fast Liberty
     - seq_flow
     - met
   * - worst hold slack at the fast corner with a 5 % derate
     - sequencer_hold_fast
     - at least 0
     - 1.143
     - 1.143
     - ns
     - tt
     - routed sequencer (OpenROAD), slow and fast Liberty
     - seq_flow
     - met
   * - rect_core output current at VRECT 1.45 V, -10 dBm, mean of the two presets
     - rect_current
     - at least 20
     - 22.83
     - 22.83
     - uA
     - tt
     - extracted rect_core
     - rect
     - met
   * - lowest VREG at VRECT 1.45 V and 1.95 V with 10 uA and 30 uA loads
     - line_vreg_min
     - at least 1.14
     - 1.167
     - 1.204
     - V
     - tt, slow, fast, 10 samples each
     - schematic
     - line
     - met
   * - highest VREG at VRECT 1.45 V and 1.95 V with 10 uA and 30 uA loads
     - line_vreg_max
     - at most 1.26
     - 1.201
     - 1.236
     - V
     - tt, slow, fast, 10 samples each
     - schematic
     - line
     - met
   * - VREG when PG falls as VRECT sinks below the bandgap's headroom
     - brownout_power_good
     - at least 1.14
     - 1.153
     - 1.231
     - V
     - tt, slow, fast, 10 samples each
     - schematic
     - brownout
     - met
   * - bandgap, LDO and comparator current from VRECT, 20 us after EN falls, with mismatch
     - sleep_current_mismatch
     - at most 300
     - 71.13
     - 100.7
     - nA
     - fast, 10 samples each
     - schematic
     - sleep
     - met
   * - VREG error at the end of the cold start against the same die held on at 1.7 V, REF_SEEN preset set
     - coldstart_settle
     - at most 2
     - 6.298e-10
     - 0.005968
     - %
     - tt, slow, fast, 10 samples each
     - schematic
     - coldstart
     - met
   * - highest VREG during the cold start with REF_SEEN preset set
     - coldstart_overvoltage
     - at most 1.26
     - 1.203
     - 1.261
     - V
     - tt, slow, fast, 10 samples each
     - schematic
     - coldstart
     - missed, pending
   * - PG high over the last 2 us of the cold start (1 yes, 0 no)
     - coldstart_power_good
     - at least 1
     - 1
     - 1
     -
     - tt, slow, fast, 10 samples each
     - schematic
     - coldstart
     - met
   * - worst time from EN's return until VREG is back within 2 % and PG is high, after EN low pulses of 50 ns, 1 us and 5 us
     - en_pulse_restart
     - at most 20
     - 8.597
     - 17.36
     - us
     - tt, slow, fast, 10 samples each
     - schematic
     - en_pulse
     - met
   * - limiter loop phase margin at its 0 dBm current with Cs on VRECT
     - limiter_stability
     - at least 45
     - 82.18
     - 83.28
     - deg
     - tt, slow, fast
     - schematic
     - limiter_loop
     - met
   * - highest VRECT after a field step from 0 to 250 uA of rectifier current
     - limiter_step_peak
     - at most 1.95
     - 1.803
     - 1.809
     - V
     - tt, slow, fast
     - schematic
     - limiter_step
     - met
   * - PG high from 1 us before the 20 uA load step to 1 us after it ends (1 yes, 0 no)
     - droop_power_good
     - at least 1
     - 1
     - 1
     -
     - tt, slow, fast, 10 samples each
     - schematic
     - droop
     - met
   * - worst VREF error 50 us after the bandgap is released from its kick state, against the same die's forced-on point
     - bandgap_release
     - at most 1
     - 1.092e-05
     - 0.004722
     - %
     - tt, slow, fast, 10 samples each
     - schematic
     - bgr_hold
     - met
   * - wake-up settling of VREG within 2 %, over mismatch samples
     - wakeup_settle_mismatch
     - at most 20
     - 9.879
     - 14.74
     - us
     - tt, slow, fast, 10 samples each
     - schematic
     - wakeup
     - met
   * - time from EN rising until PG is high, over mismatch samples
     - wakeup_power_good_mismatch
     - at most 20
     - 9.484
     - 12.95
     - us
     - tt, slow, fast, 10 samples each
     - schematic
     - wakeup
     - met
   * - VRECT 25 us after EN rises, after Cs has charged CL and carried the quiescent current and the load
     - wakeup_vrect_floor
     - at least 1.3
     - 1.315
     - 1.414
     - V
     - tt, slow, fast, 10 samples each
     - schematic
     - wakeup
     - met
   * - wake-up settling of VREG within 2 % from a stiff VRECT at 1.45 V and 1.95 V, over mismatch samples
     - wakeup_stiff_settle
     - at most 20
     - 8.685
     - 17.95
     - us
     - tt, slow, fast, 10 samples each
     - schematic
     - wakeup_stiff
     - met
   * - time from EN rising until PG is high, from a stiff VRECT at 1.45 V and 1.95 V, over mismatch samples
     - wakeup_stiff_power_good
     - at most 20
     - 8.2
     - 17.22
     - us
     - tt, slow, fast, 10 samples each
     - schematic
     - wakeup_stiff
     - met
   * - VREG's mismatch sigma at 20 uA and VRECT 1.7 V
     - vreg_sigma
     - at most 8
     - 10.88
     - 11.2
     - mV
     - tt, fast, 30 samples each
     - schematic
     - vreg_sigma
     - missed, pending
   * - PG high over the window at 30 uA and VRECT 1.45 V (1 yes, 0 no)
     - line_power_good
     - at least 1
     - 1
     - 1
     -
     - tt, slow, fast, 10 samples each
     - schematic
     - line
     - met
   * - LDO loop phase margin at 10, 20 and 30 uA with the limiter clamping VRECT at its 0 dBm current
     - phase_margin_clamped
     - at least 45
     - 57.23
     - 64.43
     - deg
     - tt, slow, fast
     - schematic
     - loop_clamped
     - met
   * - LDO loop phase margin at 10, 20 and 30 uA with the limiter clamping VRECT, ff at 0 C
     - phase_margin_clamped_cold
     - at least 45
     - 57.27
     - 61.1
     - deg
     - fast
     - schematic
     - loop_clamped
     - met
   * - time for which PG is high while VREG is outside 1.14 to 1.26 V, after one EN low pulse of 5 ns to 5 us from the regulated state
     - en_pulse_power_good
     - at most 0
     - 0
     - 0
     - us
     - tt, slow, fast
     - schematic
     - en_glitch
     - met
   * - limiter current at VRECT 1.45 V, over mismatch samples
     - limiter_leakage_mismatch
     - at most 3
     - 0.06141
     - 0.2447
     - uA
     - tt, slow, fast, 10 samples each
     - schematic
     - limiter_leak
     - met

.. end of characteristics

The rows are those of ``signoff/elltag_supply.limits.toml`` (binding) and ``signoff/elltag_supply.toml`` (the project's own). A row marked pending is listed with its reason in ``signoff/pending``. Stretch rows gate nothing.

Curves
------

The curves are drawn by ``make plots`` from the files of the same whole sign-off run and from ``make sweep``. The ``make sweep`` figures and plots are from commit b4a7cee, whose circuits are those of this release. Each names its run folder in its lower left corner.

.. figure:: curve_power.png

   VRECT and VREG over available power from the envelope model at each corner, with a 10 uA load, and VRECT at -10 dBm of the extracted core loaded by 65 kohm alone, as model_agreement compares it. Below -12 dBm the core cannot supply the load and the quiescent current, so VREG does not regulate (regulation_m13 is missed).

.. figure:: model_chargeup.png

   Charge-up from zero at -10 dBm with EN tied to VRECT (model, make sweep). VREG stays within 2 % after 230, 512 and 208 us at tt, slow and fast.

.. figure:: curve_pie.png

   VREG through a Gen2 PIE low pulse at -6 dBm, 90 % depth, 3.3 us low (model). The model holds VREG by a static line regulation and leaves out VRECT's coupling through the LDO, so this curve understates VREG's movement on transistors.

.. figure:: curve_load_step.png

   VREG for the 10 to 30 uA load step of 5 us (schematic, droop bench, nominal at each corner).

.. figure:: curve_loop.png

   LDO loop gain by Tian's method at 10 and 30 uA (schematic, loop bench).

.. figure:: curve_bandgap_start.png

   Bandgap start-up on a 0 to 1.6 V VRECT ramp in 10 us (schematic, bgr_start bench, mismatch sample 1).

Application notes
-----------------

EN. Drive EN from something that is powered while VREG is off, such as a host, a test pin or a battery-assisted 1.2 V domain, or tie it to VRECT so that the tag starts from the field alone. EN draws no static current while low. With EN tied to VRECT, VRECT ramps from zero and the bandgap starts on the ramp.

L-match. The series inductor Lm (115 nH, Q 30) is outside the macro, and Cm (9 x 9 um MIM) is inside it. Both were tuned on the extracted rect_core at -10 dBm, typical, so an antenna other than 73 ohm needs its own match. The match is high-Q, so the MIM's corner, which moves Cm and the core's coupling capacitors together, detunes it. At ss with resistors and capacitors low the core gives 16.1 uA at -10 dBm instead of 20 uA, and no single Cm and Lm gives 20 uA there and at the slow corner (rect bench grids on the extracted core, design log). The tag still charges Cs there at -10 dBm, because the 10 uA load and the quiescent current need about 13.6 uA (``doc/crossings.rst``).

Rectifier core layout
---------------------

rect_core is drawn by ``layout/rect_core.py`` (3906 um2) and signed off by ``signoff run signoff/rect_core.toml``: DRC with Magic and KLayout, LVS with netgen, and its output current on the extracted netlist at every corner.

.. figure:: rect_core_layout.png

   rect_core, drawn from the GDS by ``layout/rect_core_png.py``.
