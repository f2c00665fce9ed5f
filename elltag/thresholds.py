"""Power-good trip points."""
import argparse
import math
import os
import sys

from .waveform import WaveformError, column, read_table

VRECT_TOLERANCE_V = 10e-3
RAMP_START_V = 1e-3
VREF_RANGE_V = (0.5, 0.7)


class ThresholdError(Exception):
    """The ramp did not show every trip point, so the run gives no figure."""


def _crossings(vreg, margin, start, stop):
    """VREG at each rising and each falling zero crossing of margin between indices start and stop."""
    rising, falling = [], []
    for index in range(start + 1, stop + 1):
        before, after = margin[index - 1], margin[index]
        if (before <= 0) == (after <= 0):
            continue
        fraction = before / (before - after)
        level = vreg[index - 1] + fraction * (vreg[index] - vreg[index - 1])
        (rising if after > 0 else falling).append(level)
    return rising, falling


def _window_middle(vreg, margin, start, stop):
    """VREG in the middle of the longest stretch with PG_RAW high between indices start and stop."""
    best, first = None, None
    for index in range(start, stop + 2):
        high = index <= stop and margin[index] > 0
        if high and first is None:
            first = index
        elif not high and first is not None:
            if best is None or index - first > best[1] - best[0]:
                best = (first, index - 1)
            first = None
    if best is None:
        return None
    return 0.5 * (vreg[best[0]] + vreg[best[1]])


def trip_points(table, vdd=None):
    """Trip points of PG_RAW over one ramp of VREG up past the overvoltage trip and back down.

    Each half is split at the middle of its longest stretch with PG_RAW high.
    Where noise gives several crossings of one trip, the pick is the one that
    keeps PG low longest: the highest rise and fall, the lowest overvoltage
    trip and release.
    """
    vrect, vreg = column(table, "vrect"), column(table, "vreg")
    vref, pg_raw, ref_ok = column(table, "vref"), column(table, "pg_raw"), column(table, "ref_ok")
    margin = [pg - 0.5 * supply for pg, supply in zip(pg_raw, vrect)]

    # Find the ramp's start and peak
    start = next((index for index, level in enumerate(vreg) if level > vreg[0] + RAMP_START_V), None)
    if start is None:
        raise ThresholdError("VREG never rises, so the record holds no ramp")
    start -= 1
    peak = max(range(len(vreg)), key=vreg.__getitem__)
    if peak == len(vreg) - 1 or vreg[-1] > vreg[start] + RAMP_START_V:
        raise ThresholdError("VREG does not return to its start level, so the falling half is missing")

    # Check the state that the bench sets
    if vdd is not None and math.isfinite(vdd) and abs(vrect[start] - vdd) > VRECT_TOLERANCE_V:
        raise ThresholdError(f"VRECT is {vrect[start]:.4f} V at the ramp's start, more than 10 mV from {vdd:.3f} V")
    low_ref_ok = min(ok - 0.5 * supply for ok, supply in zip(ref_ok[start:], vrect[start:]))
    if low_ref_ok <= 0:
        raise ThresholdError("REF_OK is low during the ramp, so the bandgap was not running")
    for name, index in (("start", start), ("peak", peak), ("end", len(vreg) - 1)):
        if margin[index] > 0:
            raise ThresholdError(f"PG_RAW is high at the ramp's {name} (VREG {vreg[index]:.4f} V)")

    # Pick the crossings of each half, split at the middle of PG's window
    figures = {}
    for half, first, last in (("rises", start, peak), ("falls", peak, len(vreg) - 1)):
        middle = _window_middle(vreg, margin, first, last)
        if middle is None:
            raise ThresholdError(f"PG_RAW is never high while VREG {half}")
        rising, falling = _crossings(vreg, margin, first, last)
        low_rising = [level for level in rising if level < middle]
        low_falling = [level for level in falling if level < middle]
        high_rising = [level for level in rising if level > middle]
        high_falling = [level for level in falling if level > middle]
        if half == "rises":
            if not low_rising or not high_falling:
                raise ThresholdError("PG_RAW does not rise and fall again while VREG rises")
            figures["rise_v"], figures["ov_trip_v"] = max(low_rising), min(high_falling)
        else:
            if not high_rising or not low_falling:
                raise ThresholdError("PG_RAW does not rise and fall again while VREG falls")
            figures["ov_release_v"], figures["fall_v"] = min(high_rising), max(low_falling)
    average_vref = sum(vref[start:]) / len(vref[start:])
    if not VREF_RANGE_V[0] <= average_vref <= VREF_RANGE_V[1]:
        raise ThresholdError(f"VREF averages {average_vref:.4f} V, so the bandgap is not at its operating point")
    figures["vref_v"] = average_vref
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power-good trip points from the threshold bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    print(f"thresholds: measuring {args.dir}", file=sys.stderr)
    try:
        figures = trip_points(read_table(os.path.join(args.dir, "pg_thresholds.txt")), args.vdd)
    except (ThresholdError, WaveformError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
