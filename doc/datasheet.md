# elltag-supply datasheet

elltag-supply is a SKY130 hard macro that powers a passive UHF RFID sensor tag from the reader's field at 915 MHz. A four-stage Dynamic Vth Cancellation rectifier charges a 2 nF storage capacitor to VRECT, a shunt limiter clamps VRECT near 1.7 V, and a current-mirror bandgap and an LDO give VREG = 1.2 V to the tag's logic. A power-good comparator and a small asynchronous sequencer hold the tag in reset (PG low) until VREG is inside its 5 % window, and the EN pin selects power-down. No block is trimmed.

Every figure below names its source. "Schematic" figures are ngspice runs of the hand-written blocks with junction areas and estimated wire loads. "Extracted" figures simulate rect_core from its drawn layout (capacitance only) with the other blocks as schematics. "Model" figures come from the Verilog-A envelope model, whose parameters are fitted at each corner from block runs on transistors.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| RFP, RFN | analog in | RF | Differential antenna input, behind the external series inductor Lm |
| VRECT | supply out | 1.45 to 1.95 V | Rectified supply, for probing |
| VREG | supply out | 1.2 V | Regulated rail for the tag logic |
| EN | in | 1.0 V to VRECT high | Enable, low selects power-down |
| PG | out | VREG | Power good, the tag logic's reset, high only while VREG is inside its window |
| VSS | ground | | Substrate and return |

## Operating conditions

| Condition | Range |
|---|---|
| Carrier | 915 MHz, from a 73 ohm differential antenna |
| L-match | Series Lm of 115 nH with Q 30 (external), shunt Cm of 9 x 9 um MIM (on chip) |
| Available power | -10 dBm for regulation, up to 0 dBm clamped |
| VRECT | 1.45 to 1.95 V in regulation |
| Temperature | 0 to 70 C |
| Load on VREG | 10 uA DC plus 20 uA steps with 1 ns edges |
| EN high | 1.14 to 1.26 V from a 1.2 V host, or VRECT when EN is tied to it |

The sign-off corners are tt (1.7 V, 27 C, EN at 1.2 V), slow (ss, 1.45 V, 0 C, resistors and capacitors high, EN at 1.14 V) and fast (ff, 1.95 V, 70 C, resistors and capacitors low, EN at 1.26 V). The crossings of these ranges are recorded in `doc/crossings.rst`. Rows with samples run fixed-seed mismatch samples at each of their corners.

## Operation

With EN high, the bandgap starts from its kick, and REF_OK rises once its settling timer has run and both its headroom canary and its VREF floor report good. The sequencer's REF_SEEN latch then enables the LDO, whose soft start ramps VREG, and PG rises once pgcomp sees VREG inside its window. A dip of REF_OK during a field gap drops PG but leaves the LDO on. With EN low, the LDO first pulls its pass gate to VRECT, and only then does the discharge switch pull VREG to VSS, so the macro draws only leakage.

If you tie EN to VRECT, the tag starts from the field alone. If a host drives EN, it must be powered while VREG is off.

## Characteristics

<!-- characteristics -->
<!-- end of characteristics -->

The rows are those of `signoff/elltag_supply.limits.toml` (binding) and `signoff/elltag_supply.toml` (the project's own). A row marked pending is listed with its reason in `signoff/pending`. Stretch rows gate nothing.

## Envelope model

The model's fitted parameters and its figures at each corner are printed by `signoff sim signoff/elltag_supply.toml model --corner CORNER`. `make sweep` runs the model at every corner from -16 to 0 dBm and charges it up from zero at -10 dBm with EN tied to VRECT, and draws the two plots below from those runs.

In the model, VRECT builds up from -11 dBm at tt and fast and from -10 dBm at slow, and then sits at the limiter's knee while VREG holds 1.213 to 1.216 V up to 0 dBm. Below -12 dBm the core cannot supply the 10 uA load and the quiescent current, so VREG does not regulate (the stretch row regulation_m13 is missed). The charge-up from zero at -10 dBm, with EN tied to VRECT, takes 220, 438 and 196 us at tt, slow and fast until VREG stays within 2 %. These figures come from `make sweep`, model only.

![VRECT and VREG over available power, model](model_sweep.png)

![Charge-up from zero at -10 dBm, model](model_chargeup.png)

## Rectifier core layout

rect_core is drawn by `layout/rect_core.py` and signed off by `signoff run signoff/rect_core.toml` (DRC with Magic and KLayout, LVS with netgen, and its output current on the extracted netlist at every corner).

![rect_core layout](rect_core_layout.png)
