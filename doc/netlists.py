"""Netlist behind each bench's figures, for the generated tables."""

CARRIER_BENCHES = {"harvest_m10", "harvest_m8", "clamp_0dbm"}
SOURCES = {
    "model": "model, fitted from extracted rect_core and schematic blocks; VRECT agreement against extracted rect_core",
    "seq_tb": "RTL in Icarus, with the kit's latch model",
    "seq_flow": "routed sequencer (OpenROAD), slow and fast Liberty",
    "rect": "extracted rect_core",
}
SHORT = {"model": "on the model", "seq_tb": "in Icarus", "seq_flow": "on the routed sequencer",
         "rect": "on extracted rect_core"}


def source(bench):
    """Long description of the netlist, for the datasheet."""
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in CARRIER_BENCHES:
        return "extracted rect_core, other blocks schematic"
    return "schematic"


def short_source(bench):
    """A few words for a status column, such as 'on extracted rect_core'."""
    if bench in SHORT:
        return SHORT[bench]
    if bench in CARRIER_BENCHES:
        return "on extracted rect_core and schematic blocks"
    return "on the schematic"
