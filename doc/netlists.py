"""Rows of the sign-off configuration and the netlist behind each bench's figures, for the generated tables."""
import tomllib

CARRIER_BENCHES = {"harvest_m10", "harvest_m8", "clamp_0dbm"}
# Long text for the datasheet and a few words for a status column
SOURCES = {
    "model": ("model, fitted from extracted rect_core and schematic blocks; VRECT agreement against extracted rect_core",
              "on the model"),
    "seq_tb": ("RTL in Icarus, with the kit's latch model", "in Icarus"),
    "seq_flow": ("routed sequencer (OpenROAD), slow and fast Liberty", "on the routed sequencer"),
    "rect": ("extracted rect_core", "on extracted rect_core"),
}
CARRIER_SOURCE = ("extracted rect_core, other blocks schematic", "on extracted rect_core and schematic blocks")
SCHEMATIC_SOURCE = ("schematic", "on the schematic")
# Caveats printed beside a row's figure in the datasheet
ROW_NOTES = {
    "pie_ripple": "The model holds VREG by a static line regulation and leaves out VRECT's coupling through the LDO, "
                  "so this figure understates VREG's movement on transistors.",
}


def rows_of(paths):
    """The [[spec]] rows of each TOML file, in order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def _sources(bench):
    if bench in SOURCES:
        return SOURCES[bench]
    return CARRIER_SOURCE if bench in CARRIER_BENCHES else SCHEMATIC_SOURCE


def source(bench):
    """Long description of the netlist, for the datasheet."""
    return _sources(bench)[0]


def row_note(name):
    """Caveat for one row's figure, or an empty string."""
    return ROW_NOTES.get(name, "")


def short_source(bench):
    """A few words for a status column, such as 'on extracted rect_core'."""
    return _sources(bench)[1]
