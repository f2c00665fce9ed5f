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

Command::

   signoff sim bench/crossings.toml rect limiter_leak limiter_step limiter_loop \
       --corner ss_cold,ff_hot_low,ss_passives_low_145,ss_passives_low_195,ff_passives_high_145,ff_passives_high_195 \
       --samples 0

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
     - 0.066
     - 1.886
     - 86.0
   * - ff_hot_low
     - 23.31
     - 0.232
     - 1.867
     - 75.7
   * - ss_passives_low
     - 16.12 (miss)
     - 0.087
     - 1.960 (miss)
     - 85.2
   * - ff_passives_high
     - 22.30
     - 0.183
     - 1.757
     - 81.5

Two figures miss the limits of the project's own rows there. rect_core gives 16.1 uA at -10 dBm with resistors and capacitors low, against the 20 uA design target that rect_current holds at typical alone, while ss with typical passives gives 20.2 uA. This points at the L-match, whose Cm and the core's coupling capacitors are MIM, and it has not been analysed further. The -8 dBm row of the drawn core (rect_core_output, 21 uA at every corner) is run at the sign-off corners only, and the harvest rows have no corner with capacitors low. The limiter's peak after the field step reaches 1.960 V against the 1.95 V of limiter_step_peak with resistors and capacitors low. A DC sweep of the limiter at that crossing puts its clamp at 1.774 V from 10 to 300 uA, about 90 mV above the knee of 1.686 V that the model bench fits at typical (the share of the low poly resistance in the reference branch and of the process was not separated), and VRECT then rises about 185 mV further at 140 mV/us before the shunt takes the 250 uA. Two attempts did not mend it: a shunt twice as wide (W = 40 um) gave 1.954 V, and a smaller comparator hold capacitor (9 x 9 um) gave 1.965 V with the fast corner's phase margin down from 75 to 54 degrees. Both are listed in ``signoff/pending``.
