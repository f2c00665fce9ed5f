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

Regulation. With EN high and the field present, the rectifier delivers about 20 uA at -10 dBm into VRECT (extracted core, typical), and the limiter takes what the regulator and its load do not use, so VRECT settles near the limiter's knee (1.65 to 1.74 V in the model). VREG is 1.200 V at 20 uA, typical, and PG is high.

Wake-up. When EN rises, the bandgap starts from its kick, which ends once the headroom canary sees at least about 55 % of the core current. REF_OK rises once the bandgap's settling timer has run and both its headroom canary and its VREF floor report good. The sequencer's REF_SEEN latch then enables the LDO, whose soft start ramps VREG, and PG rises once pgcomp sees VREG inside its window. From a 1.7 V source behind the rectifier's output resistance, VREG is within 2 % and PG is high within about 10 to 16 us of EN. Some fast dies drop REF_OK while Cs sags during wake-up, which is listed in ``signoff/pending``.

Field gaps and brown-out. A dip of REF_OK during a field gap drops PG but leaves the LDO on, because REF_SEEN stays set while EN is high. As VRECT sinks, the canary drops REF_OK, and PG falls while VREG is still above 1.14 V.

Power-down. With EN low, the LDO first pulls its pass gate to VRECT, and only then does the discharge switch, a hand-placed NOR of EN_H and ldo_en, pull VREG to VSS. The bandgap, LDO and comparator then draw leakage only (about 60 nA at 1.95 V, 70 C, fast). A short EN low pulse clears REF_SEEN, and the macro restarts as on wake-up.

Characteristics
---------------

.. characteristics

.. end of characteristics

The rows are those of ``signoff/elltag_supply.limits.toml`` (binding) and ``signoff/elltag_supply.toml`` (the project's own). A row marked pending is listed with its reason in ``signoff/pending``. Stretch rows gate nothing.

Curves
------

The curves are drawn by ``make plots`` from the files of the same whole sign-off run and from ``make sweep``. Each names its run folder in its lower left corner.

.. figure:: curve_power.png

   VRECT and VREG over available power from the envelope model at each corner, with a 10 uA load, and VRECT at -10 dBm of the extracted core loaded by 65 kohm alone, as model_agreement compares it. Below -12 dBm the core cannot supply the load and the quiescent current, so VREG does not regulate (regulation_m13 is missed).

.. figure:: model_chargeup.png

   Charge-up from zero at -10 dBm with EN tied to VRECT (model, make sweep). VREG stays within 2 % after 220, 438 and 196 us at tt, slow and fast.

.. figure:: curve_pie.png

   VREG through a Gen2 PIE low pulse at -6 dBm, 90 % depth, 3.3 us low (model).

.. figure:: curve_load_step.png

   VREG for the 10 to 30 uA load step of 5 us (schematic, droop bench, nominal at each corner).

.. figure:: curve_loop.png

   LDO loop gain by Tian's method at 10 and 30 uA (schematic, loop bench).

.. figure:: curve_bandgap_start.png

   Bandgap start-up on a 0 to 1.6 V VRECT ramp in 10 us (schematic, bgr_start bench, mismatch sample 1).

Application notes
-----------------

EN. Drive EN from something that is powered while VREG is off, such as a host, a test pin or a battery-assisted 1.2 V domain, or tie it to VRECT so that the tag starts from the field alone. EN draws no static current while low. With EN tied to VRECT, VRECT ramps from zero and the bandgap starts on the ramp.

L-match. The series inductor Lm (115 nH, Q 30) is outside the macro, and Cm (9 x 9 um MIM) is inside it. Both were tuned on the extracted rect_core at -10 dBm, typical, so an antenna other than 73 ohm needs its own match. With resistors and capacitors at their low corner the core gives 16.1 uA at -10 dBm instead of 20 uA (``doc/crossings.rst``).

Rectifier core layout
---------------------

rect_core is drawn by ``layout/rect_core.py`` (3906 um2) and signed off by ``signoff run signoff/rect_core.toml``: DRC with Magic and KLayout, LVS with netgen, and its output current on the extracted netlist at every corner.

.. figure:: rect_core_layout.png

   rect_core, drawn from the GDS by ``layout/rect_core_png.py``.
