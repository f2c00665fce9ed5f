Crossings
=========

The corners of the sign-off run are tt (1.7 V, 27 C), slow (ss, 1.45 V, 0 C) and fast (ff, 1.95 V, 70 C). The specification's ranges also allow the crossings below, where one block's worst case meets another's. Each block's shortest bench was run once at each of them, outside CI, on the schematic of every block except rect_core, which is extracted, with no mismatch samples. The corners are defined in ``bench/crossings.toml``, a scratch configuration that includes ``signoff/elltag_supply.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VRECT
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.45 V
     - 0 C
     - typical
   * - ff_hot_low
     - ff
     - 1.45 V
     - 70 C
     - low
   * - ss_passives_low_145, ss_passives_low_195
     - ss
     - 1.45 V, 1.95 V
     - 27 C
     - low
   * - ff_passives_high_145, ff_passives_high_195
     - ff
     - 1.45 V, 1.95 V
     - 27 C
     - high

Rectifier and limiter
---------------------

Command: ``make crossings``, which runs ``signoff sim bench/crossings.toml`` on the benches below, one crossing a call, with no mismatch samples, into build/crossings. The rect_core figures are from the same run as the bandgap figures below, and rect_core has not changed since. The limiter figures are from ``signoff sim bench/crossings.toml limiter_step limiter_leak limiter_loop --corner C --samples 0 -j 2`` at ss_cold, ff_hot_low, ss_passives_low_145 and ff_passives_high_145 on the limiter with the wide gate driver.

The rect bench presets VRECT to 1.40 V and 1.50 V and the limiter benches set VRECT themselves, so the two VRECT ends of each passives crossing give the same figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - rect_core output at -10 dBm (uA)
     - Limiter leakage at 1.45 V (uA)
     - Limiter peak after a 250 uA field step (V)
     - Limiter phase margin (deg)
   * - ss_cold
     - 20.19
     - 0.065
     - 1.840
     - 83.3
   * - ff_hot_low
     - 23.31
     - 0.228
     - 1.804
     - 82.8
   * - ss_passives_low
     - 16.12 (miss)
     - 0.087
     - 1.905
     - 85.5
   * - ff_passives_high
     - 22.30
     - 0.180
     - 1.709
     - 81.4

One figure misses the limits of the project's own rows there, and one was mended. rect_core gives 16.1 uA at -10 dBm with resistors and capacitors low, against the 20 uA design target that rect_current holds at typical alone, while ss with typical passives gives 20.2 uA. The cause is the L-match, which is high-Q, and whose Cm moves with the core's coupling capacitors in the MIM's corner. Grids of Cm and Lm in the rect bench found no match with 20 uA both there and at the slow corner (capacitors high), and the best common minimum is about 17 uA (design log, Rectifier). The whole tag still charges Cs at that crossing: harvest_m10 gives 1.52 uA with VREG at 1.216 V, and harvest_m8 gives 14.8 uA (``signoff sim bench/crossings.toml harvest_m10 harvest_m8 --corner ss_passives_low_145 --samples 0``). The -8 dBm row of the drawn core (rect_core_output, 21 uA at every corner) is run at the sign-off corners only. This miss is listed in ``signoff/pending``. The limiter's peak after the field step reached 1.960 V against the 1.95 V of limiter_step_peak with resistors and capacitors low. There the knee lies 88 mV above the 1.686 V of typical, of which RB's low sheet resistance gives 52 mV and ss 35 mV. The 185 mV of overshoot above the clamp came from CMP, which the comparator's 10 to 30 nA could not pull down in time, and not from the gate driver's slew. A shunt twice as wide (W = 40 um) gave 1.954 V, and a smaller comparator hold capacitor (9 x 9 um) gave 1.965 V with the fast corner's phase margin down from 75.7 to 53.5 degrees. A gate driver four times as wide (MP2 at W = 4 um, with MPD and MPDB at 8 um and RB trimmed to keep the typical knee) needs 140 mV less source-gate voltage at the peak and mended it, with 1.905 V. The knee at that crossing is still 1.779 V, because RB's share is unchanged. The limiter section of the design log gives the figures of all three attempts.

Bandgap, LDO, comparator and sequencer
--------------------------------------

Command: the same ``make crossings`` run, made before the headroom comparator was referred partly to VBE, the start-up detector's pull-up was weakened and pgcomp's hysteresis was narrowed. These figures were not run again after those changes, whose own runs are in the design log. bgr_start ramps VRECT to 1.6 V, line sets 1.45 V and 1.95 V, brownout falls from 1.45 V, quiescent holds 1.6 V and wakeup uses its 1.7 V source, so only sleep differs between the two VRECT ends of a passives crossing. The LDO's loop is in the next section.

.. list-table::
   :header-rows: 1

   * - Crossing
     - bgr_start VREF error (%)
     - line VREG (V)
     - brownout VREG at PG's fall (V)
     - Quiescent (uA)
     - Sleep (nA)
     - Wake-up VREG / PG (us), VRECT at 25 us (V)
   * - ss_cold
     - 0.002
     - 1.1886 to 1.2154
     - 1.205
     - 3.82
     - 0.7
     - 10.4 / 12.5, 1.386
   * - ff_hot_low
     - 0.065
     - 1.1852 to 1.2152
     - 1.203
     - 4.15
     - 26.7
     - 9.2 / 11.0, 1.338
   * - ss_passives_low_145
     - 0.001
     - 1.1952 to 1.2191
     - 1.210
     - 4.48
     - 1.0
     - 8.6 / 10.4, 1.353
   * - ss_passives_low_195
     - 0.001
     - 1.1952 to 1.2191
     - 1.210
     - 4.48
     - 1.4
     - 8.6 / 10.4, 1.353
   * - ff_passives_high_145
     - 0.307
     - 1.1738 to 1.2086
     - 1.194
     - 3.15
     - 4.0
     - 13.8 / 16.3, 1.417
   * - ff_passives_high_195
     - 0.307
     - 1.1738 to 1.2086
     - 1.194
     - 3.15
     - 10.1
     - 13.8 / 16.3, 1.417

Every block works at every crossing and meets every row that these benches carry: VREF within 1 %, VREG within 1.14 to 1.26 V, PG falling above 1.14 V, at most 8 uA active and 300 nA asleep, and wake-up within 20 us with VRECT above 1.30 V at 25 us. The sequencer is in every regulator bench as its synthesised netlist. These runs have no mismatch, so they do not show the spread that the sample rows in ``signoff/pending`` carry.

LDO loop
--------

Command: ``signoff sim bench/crossings.toml loop loop_clamped --corner C --samples 0 -j 8`` at each crossing, on the LDO with the doubled OTA tail and two replica stacks, and ``signoff sim signoff/elltag_supply.toml loop loop_clamped --corner C --at iload=10u --at temp=0,70`` at tt and slow. The loop bench feeds VRECT from the corner's VRECT behind R_RECT, and loop_clamped from the rectifier's 0 dBm current behind R_RECT into Cs and the limiter, which holds VRECT at its clamp, so loop_clamped gives the same figures at both VRECT ends of a passives crossing. The passives-low case is also a configuration of its own, ``signoff/loop_crossings.toml``, which CI runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Behind R_RECT, 10 / 20 / 30 uA (deg)
     - Clamped, 10 / 20 / 30 uA (deg)
   * - ss_cold
     - 66.3 / 69.5 / 71.1
     - 57.5 / 60.3 / 61.8
   * - ff_hot_low
     - 65.7 / 68.1 / 69.4
     - 57.2 / 59.5 / 60.7
   * - ss_passives_low_145
     - 62.1 / 65.4 / 67.3
     - 52.6 / 56.1 / 58.0
   * - ss_passives_low_195
     - 58.8 / 62.7 / 64.8
     - 52.6 / 56.1 / 58.0
   * - ff_passives_high_145
     - 71.4 / 73.2 / 73.9
     - 64.9 / 66.0 / 66.3
   * - ff_passives_high_195
     - 68.9 / 71.3 / 72.4
     - 64.9 / 66.0 / 66.3

At 10 uA, tt gives 66.6 and 65.6 degrees behind R_RECT and 59.6 and 58.8 degrees clamped at 0 and 70 C, and slow 68.5 and 68.1, and 61.2 and 60.5 degrees. The least margin lies with the limiter clamping VRECT at ss with resistors and capacitors low, where low passives raise the crossover to about 440 kHz and the limiter makes VRECT stiffer than Cs alone. The LDO before the fix kept 35.8 degrees there (design log, LDO).
