"""Figures of the elltag-supply benches, from the waveforms that each deck writes.

Run as a bench's post script: python3 -m elltag.post BENCH [options]. It reads
the deck's files in $SIGNOFF_DIR (or --dir) and prints 'name = value' lines.
A failed check prints the reason on standard error, prints no figure and exits 1.
"""
import argparse
import math
import os
import sys

from . import measure
from .measure import MeasureError
from .waveform import WaveformError, column, read_table

CARRIER_HZ = 915e6
CYCLES = 300
AVERAGED_CYCLES = 100
START_TOLERANCE_V = 1e-3
VRECT_TOLERANCE_V = 10e-3
STEADY_TOLERANCE_V = 1e-3
# 300 nA of sleep current across R_RECT, with margin
SLEEP_DROP_V = 0.2
STIFF_SETTLE_S = 10e-6
FORCED_VREF_MIN_V = 0.3
FORCED_VREG_MIN_V = 1.0
REGULATED_V = (1.14, 1.26)


class BenchError(Exception):
    """The bench did not reach the state that it sets, so it gives no figure."""


def _table(folder, name):
    return read_table(os.path.join(folder, name))


def _check_vrect(vrect, expected, where):
    if expected is None or not math.isfinite(expected):
        raise BenchError("the bench gave no VRECT to check against")
    if abs(vrect - expected) > VRECT_TOLERANCE_V:
        raise BenchError(f"VRECT is {vrect:.4f} V {where}, more than 10 mV from the {expected:.3f} V that the bench sets")


def _regulated_level(level, where):
    if not REGULATED_V[0] <= level <= REGULATED_V[1]:
        raise BenchError(f"VREG is {level:.4f} V {where}, so the regulator was not regulating")
    return level


def _regulated_vreg(time, vreg, at, where):
    """VREG averaged over the microsecond before 'at', which must lie inside the 5 % window."""
    return _regulated_level(measure.average(time, vreg, at - 1e-6, at), where)


def _check_forced(vref):
    if vref < FORCED_VREF_MIN_V:
        raise BenchError(f"the forced-on operating point has VREF = {vref:.4f} V, so the bandgap was not forced on")


def carrier(folder, load, vrect_preset, figures, start_reference="run"):
    """Storage-capacitor current and VREG extremes of a carrier run.

    The start values of VREF and VREG are held to their mean over the last
    cycles of the run, or with start_reference "settle" to the state that the
    deck settled with VRECT held at the preset, for a run in which VRECT moves.
    """
    table = _table(folder, "carrier.txt")
    time = column(table, "time")
    period = 1.0 / CARRIER_HZ
    stop = CYCLES * period
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1]:.4g} s, before {CYCLES} cycles")
    start = stop - AVERAGED_CYCLES * period
    vref, vreg = column(table, "vref"), column(table, "vreg")

    # Start state: regulating, with the presets at their settled values
    _check_vrect(column(table, "vrect")[0], vrect_preset, "at t = 0")
    if start_reference == "settle":
        settle_table = _table(folder, "carrier_settle.txt")
        references = [column(settle_table, "vref_set")[0], column(settle_table, "vreg_set")[0]]
        _regulated_level(references[1], "at the end of the held run")
    else:
        references = [measure.average(time, values, start, stop) for values in (vref, vreg)]
    for (name, values), settled in zip((("VREF", vref), ("VREG", vreg)), references):
        if abs(values[0] - settled) > START_TOLERANCE_V:
            raise BenchError(f"{name} starts at {values[0]:.5f} V, {abs(values[0] - settled) * 1e3:.2f} mV "
                             f"from its settled {settled:.5f} V")
    for name in ("ref_ok", "ldo_en"):
        if column(table, name)[0] < 0.5 * column(table, "vrect")[0]:
            raise BenchError(f"{name} is low at t = 0, so the regulator does not start regulating")
    if column(table, "ipass")[0] < load:
        raise BenchError(f"the pass device carries {column(table, 'ipass')[0] * 1e6:.2f} uA at t = 0, "
                         f"less than the {load * 1e6:.1f} uA load")

    icap = measure.average(time, column(table, "icap"), start, stop)
    low, high = measure.extremes(time, vreg, 0.0, stop)
    values = {"icap_ua": icap * 1e6, "vreg_min_v": low, "vreg_max_v": high}
    return {name: values[name] for name in figures}


def droop(folder, step_at, width, vrect_expected):
    """VREG droop for a load step at step_at lasting width."""
    table = _table(folder, "droop.txt")
    time, vreg = column(table, "time"), column(table, "vreg")
    _check_vrect(measure.value_at(time, column(table, "vrect"), step_at), vrect_expected, "before the step")
    _regulated_vreg(time, vreg, step_at, "before the step")
    pg = column(table, "pg")
    low = min(p - 0.5 * v for t, p, v in zip(time, pg, vreg) if step_at - 1e-6 <= t <= step_at + width + 1e-6)
    return {"droop_mv": measure.droop(time, vreg, step_at, step_at + width, settle=100e-9) * 1e3,
            "pg_high": 1 if low > 0 else 0}


def loop(folder, woken=False):
    """Phase margin from the loop gain that the deck computed by Tian's method.

    With woken, the AC runs' operating point must match, within 1 mV, the
    state that the same die reached when it woke from EN low.
    """
    if woken:
        start = _table(folder, "loop_start.txt")
        if column(start, "en_first")[0] > 0.1:
            raise BenchError("the woken run does not start with EN low")
        _regulated_level(column(start, "vreg_woken")[0], "at the end of the woken run")
        for name in ("vref", "vreg"):
            operating, woken_value = column(start, f"{name}_op")[0], column(start, f"{name}_woken")[0]
            if abs(operating - woken_value) > START_TOLERANCE_V:
                raise BenchError(f"the AC operating point has {name.upper()} = {operating:.5f} V, "
                                 f"{abs(operating - woken_value) * 1e3:.2f} mV from the woken {woken_value:.5f} V")
    table = _table(folder, "loop.txt")
    gain = [complex(re, im) for re, im in zip(column(table, "tre"), column(table, "tim"))]
    margin, unity = measure.phase_margin(column(table, "frequency"), gain)
    return {"pm_deg": margin, "ugf_khz": unity / 1e3}


def wakeup(folder, en_at, vrect_source):
    """Settling of VREG and the rise of PG after EN rises, against the same die fed stiffly.

    The run starts in the EN-low state, so VRECT must sit still below the
    source by the sleep current's drop across R_RECT when EN rises. After the
    25 us window a stiff supply takes over, and the last 2 us of the record
    give the settled VREG.
    """
    table = _table(folder, "wakeup.txt")
    time, vrect, vreg = column(table, "time"), column(table, "vrect"), column(table, "vreg")
    start_vrect = measure.value_at(time, vrect, en_at)
    if abs(start_vrect - vrect[0]) > STEADY_TOLERANCE_V:
        raise BenchError(f"VRECT moves from {vrect[0]:.4f} V to {start_vrect:.4f} V before EN rises, "
                         "so the run does not start from a settled EN-low state")
    if not 0 <= vrect_source - start_vrect <= SLEEP_DROP_V:
        raise BenchError(f"VRECT is {start_vrect:.4f} V when EN rises, not within {SLEEP_DROP_V * 1e3:.0f} mV "
                         f"below the {vrect_source:.3f} V source")
    stop = en_at + 25e-6
    if time[-1] < stop + STIFF_SETTLE_S:
        raise BenchError(f"the run ends at {time[-1] * 1e6:.1f} us, too soon after {stop * 1e6:.1f} us "
                         "for VREG to settle from the stiff supply")
    _check_vrect(vrect[-1], vrect_source, "at the end of the stiff phase")
    target = measure.average(time, vreg, time[-1] - 2e-6, time[-1])
    settle = measure.settle_time(time, vreg, target, 0.02 * target, en_at, stop)
    power_good = measure.high_time(time, column(table, "pg"), 0.5 * target, en_at, stop)
    return {"settle_us": settle * 1e6, "pg_us": power_good * 1e6,
            "vrect_25us_v": measure.value_at(time, vrect, stop)}


def supply_current(folder, name, at, span, vrect_expected, less_load=False, regulated_at=None):
    """Average current drawn from VRECT over span ending at 'at'.

    With regulated_at, VREG must have been regulating over the microsecond
    before that time, so a regulator that never started gives no figure.
    """
    table = _table(folder, f"{name}.txt")
    time = column(table, "time")
    if regulated_at is not None:
        _regulated_vreg(time, column(table, "vreg"), regulated_at, f"at {regulated_at * 1e6:.1f} us")
    _check_vrect(measure.average(time, column(table, "vrect"), at - span, at), vrect_expected, f"at {at * 1e6:.1f} us")
    current = measure.average(time, column(table, "ivrect"), at - span, at)
    if less_load:
        current -= measure.average(time, column(table, "iload"), at - span, at)
    return current


def bgr_start(folder, at, vrect_expected):
    """VREF error after a VRECT ramp against the forced-on operating point."""
    table = _table(folder, "bgr_start.txt")
    time = column(table, "time")
    _check_vrect(measure.value_at(time, column(table, "vrect"), at), vrect_expected, f"at {at * 1e6:.1f} us")
    forced = column(_table(folder, "bgr_forced.txt"), "vref_forced")[0]
    _check_forced(forced)
    vref = measure.value_at(time, column(table, "vref"), at)
    return {"vref_err_pct": abs(vref - forced) / forced * 100}


HOLD_SUPPLIES = (1.45, 1.95)


def bgr_hold(folder, at):
    """Worst VREF error at 'at' after release from the kick state, against the forced-on point."""
    errors = []
    for supply in HOLD_SUPPLIES:
        table = _table(folder, f"bgr_hold_{supply:.2f}")
        time, vrect = column(table, "time"), column(table, "vrect")
        _check_vrect(measure.value_at(time, vrect, at), supply, f"at {at * 1e6:.1f} us")
        if column(table, "kick")[0] < 0.5 * vrect[0]:
            raise BenchError(f"the release at {supply:.2f} V does not start with the kick on")
        forced = column(table, "vref_forced")[0]
        _check_forced(forced)
        vref = measure.value_at(time, column(table, "vref"), at)
        errors.append(abs(vref - forced) / forced * 100)
    return {"vref_err_pct": max(errors)}


LINE_WINDOWS = ((6e-6, 1.45), (14e-6, 1.45), (26e-6, 1.95), (34e-6, 1.95))
# The window at 30 uA and VRECT 1.45 V, which holds the lowest regulated VREG
LINE_LOW_WINDOW = 1


def line(folder, offset):
    """VREG over the four load and VRECT windows of the line deck, which start at offset.

    pg_high is 1 when PG stays high over the window at 30 uA and 1.45 V.
    """
    table = _table(folder, "line.txt")
    time, vreg, vrect = column(table, "time"), column(table, "vreg"), column(table, "vrect")
    lows, highs = [], []
    for start, supply in ((offset + at, supply) for at, supply in LINE_WINDOWS):
        _check_vrect(measure.average(time, vrect, start, start + 2e-6), supply, f"from {start * 1e6:.0f} us")
        low, high = measure.extremes(time, vreg, start, start + 2e-6)
        lows.append(low)
        highs.append(high)
    start = offset + LINE_WINDOWS[LINE_LOW_WINDOW][0]
    pg = column(table, "pg")
    margin = min(p - 0.5 * v for t, p, v in zip(time, pg, vreg) if start <= t <= start + 2e-6)
    return {"vreg_min_v": min(lows), "vreg_max_v": max(highs), "pg_high": 1 if margin > 0 else 0}


def vreg_level(folder, at, vrect_expected):
    """VREG in mV, averaged over the microsecond before 'at', which must be regulating."""
    table = _table(folder, "vreg_sigma.txt")
    time = column(table, "time")
    _check_vrect(measure.average(time, column(table, "vrect"), at - 1e-6, at), vrect_expected,
                 f"at {at * 1e6:.1f} us")
    return {"vreg_mv": _regulated_vreg(time, column(table, "vreg"), at, f"at {at * 1e6:.1f} us") * 1e3}


def brownout(folder, vrect_expected, fall_at):
    """VREG at the moment PG falls while VRECT sinks from fall_at on."""
    table = _table(folder, "brownout.txt")
    time, vreg, pg = column(table, "time"), column(table, "vreg"), column(table, "pg")
    check_at = fall_at - 1e-6
    where = f"at {check_at * 1e6:.0f} us"
    _check_vrect(measure.value_at(time, column(table, "vrect"), check_at), vrect_expected, where)
    _regulated_vreg(time, vreg, check_at, where)
    if measure.value_at(time, pg, check_at) < 0.5 * measure.value_at(time, vreg, check_at):
        raise BenchError(f"PG is low {where}, before VRECT starts to fall")
    margin = [p - 0.5 * v for p, v in zip(pg, vreg)]
    fall = measure.crossing(time, margin, 0.0, check_at, rising=False)
    return {"vreg_at_pg_fall_v": measure.value_at(time, vreg, fall)}


def rect(folder, low_preset, high_preset):
    """Output current at two VRECT presets and the output resistance between them."""
    currents = []
    for name, preset in (("rect_lo.txt", low_preset), ("rect_hi.txt", high_preset)):
        table = _table(folder, name)
        time = column(table, "time")
        stop = CYCLES / CARRIER_HZ
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name} ends at {time[-1]:.4g} s, before {CYCLES} cycles")
        _check_vrect(column(table, "vrect")[0], preset, f"at t = 0 in {name}")
        currents.append(measure.average(time, column(table, "icap"), stop - AVERAGED_CYCLES / CARRIER_HZ, stop))
    if currents[0] <= currents[1]:
        raise BenchError(f"the current does not fall from {low_preset} V to {high_preset} V")
    slope = (high_preset - low_preset) / (currents[0] - currents[1])
    return {"irect_lo_ua": currents[0] * 1e6, "irect_hi_ua": currents[1] * 1e6,
            "irect_ua": (currents[0] + currents[1]) / 2 * 1e6, "r_rect_kohm": slope / 1e3}


def coldstart(folder, stop):
    """VREG and PG at the end of a ramp from a low VRECT with REF_SEEN preset.

    VREG is held against the same die's forced-on operating point at the
    final VRECT, so a start that ends in a wrong state shows as an error.
    """
    table = _table(folder, "coldstart.txt")
    time, vreg = column(table, "time"), column(table, "vreg")
    if column(table, "ldo_en")[0] < 0.5 * column(table, "vrect")[0]:
        raise BenchError("ldo_en is low at t = 0, so the run does not start with REF_SEEN set")
    forced = _table(folder, "coldstart_forced.txt")
    _check_forced(column(forced, "vref_forced")[0])
    target = column(forced, "vreg_forced")[0]
    if target < FORCED_VREG_MIN_V:
        raise BenchError(f"the forced-on operating point has VREG = {target:.4f} V, so the LDO was not forced on")
    settled = measure.average(time, vreg, stop - 2e-6, stop)
    pg_low, _ = measure.extremes(time, column(table, "pg"), stop - 2e-6, stop)
    _, peak = measure.extremes(time, vreg, 0.0, stop)
    return {"vreg_err_pct": abs(settled - target) / target * 100, "vreg_peak_v": peak,
            "pg_high": 1.0 if pg_low > 0.5 * settled else 0.0}


def limiter_step(folder, step_at, vrect_expected):
    """Highest VRECT after the input current steps up at step_at."""
    table = _table(folder, "limiter_step.txt")
    time, vrect = column(table, "time"), column(table, "vrect")
    _check_vrect(measure.value_at(time, vrect, step_at), vrect_expected, "before the step")
    _, peak = measure.extremes(time, vrect, step_at, time[-1])
    return {"vrect_peak_v": peak}


EN_PULSES = ((22e-6, 22.051e-6), (45e-6, 46.001e-6), (68e-6, 73.001e-6))


def _regulated_before_pulse(time, vreg, pg, start, where):
    """VREG before an EN low pulse at start, which must be regulated with PG high."""
    before = _regulated_vreg(time, vreg, start, f"before the pulse{where}")
    pg_low, _ = measure.extremes(time, pg, start - 1e-6, start - 0.1e-6)
    if pg_low < 0.5 * before:
        raise BenchError(f"PG falls to {pg_low:.3f} V before the pulse{where}, "
                         "so the run did not reach regulation with PG high")
    return before


def _restart_time(time, vreg, pg, before, back, stop):
    """Time from EN's return until VREG is back within 2 % of before and PG is high to stop."""
    settle = measure.settle_time(time, vreg, before, 0.02 * before, back, stop)
    power_good = measure.high_time(time, pg, 0.5 * before, back, stop)
    return max(settle, power_good)


def en_pulse(folder, vrect_expected):
    """Worst restart time of VREG and PG after each EN low pulse of the en_pulse deck."""
    table = _table(folder, "en_pulse.txt")
    time, vreg, pg = column(table, "time"), column(table, "vreg"), column(table, "pg")
    worst = 0.0
    for start, back in EN_PULSES:
        _check_vrect(measure.value_at(time, column(table, "vrect"), start), vrect_expected, f"at {start * 1e6:.0f} us")
        before = _regulated_before_pulse(time, vreg, pg, start, f" at {start * 1e6:.0f} us")
        worst = max(worst, _restart_time(time, vreg, pg, before, back, back + 20e-6))
    return {"restart_us": worst * 1e6}


def en_glitch(folder, pulse_at):
    """PG against VREG's window after the one EN low pulse that starts at pulse_at.

    PG counts as high above half of the VREG that the regulator held before
    the pulse. The figures are the time for which PG is high while VREG lies
    outside 1.14 to 1.26 V, from the pulse to the end of the run, and the time
    from EN's return until VREG is back within 2 % and PG is high.
    """
    table = _table(folder, "en_glitch.txt")
    time, vreg, pg, en = column(table, "time"), column(table, "vreg"), column(table, "pg"), column(table, "en")
    before = _regulated_before_pulse(time, vreg, pg, pulse_at, "")
    high = measure.value_at(time, en, pulse_at - 0.5e-6)
    fall = measure.crossing(time, en, 0.5 * high, pulse_at - 0.5e-6, rising=False)
    back = measure.crossing(time, en, 0.5 * high, fall, rising=True)
    stop = time[-1]
    outside = [1.0 if p > 0.5 * before and not REGULATED_V[0] <= v <= REGULATED_V[1] else 0.0
               for v, p in zip(vreg, pg)]
    return {"pg_outside_us": measure.average(time, outside, pulse_at, stop) * (stop - pulse_at) * 1e6,
            "en_low_ns": (back - fall) * 1e9,
            "restart_us": _restart_time(time, vreg, pg, before, back, stop) * 1e6}


def rect_output(folder, preset):
    """Output current of rect_core alone at one VRECT preset."""
    table = _table(folder, "rect_output.txt")
    time = column(table, "time")
    stop = CYCLES / CARRIER_HZ
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1]:.4g} s, before {CYCLES} cycles")
    _check_vrect(column(table, "vrect")[0], preset, "at t = 0")
    current = measure.average(time, column(table, "icap"), stop - AVERAGED_CYCLES / CARRIER_HZ, stop)
    return {"irect_ua": current * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--load", type=float, default=10e-6)
    parser.add_argument("--preset", type=float)
    parser.add_argument("--at", type=float)
    parser.add_argument("--width", type=float, default=5e-6)
    parser.add_argument("--regulated-at", type=float)
    parser.add_argument("--figures", default="icap_ua,vreg_min_v,vreg_max_v")
    parser.add_argument("--start", choices=["run", "settle"], default="run")
    parser.add_argument("--woken", action="store_true")
    args = parser.parse_args(argv)

    print(f"post: measuring {args.bench} in {args.dir}", file=sys.stderr)
    try:
        if args.bench == "carrier":
            figures = carrier(args.dir, args.load, args.preset, args.figures.split(","), args.start)
        elif args.bench == "droop":
            figures = droop(args.dir, args.at, args.width, args.vdd)
        elif args.bench == "loop":
            figures = loop(args.dir, args.woken)
        elif args.bench == "wakeup":
            figures = wakeup(args.dir, args.at, args.vdd if args.preset is None else args.preset)
        elif args.bench == "sleep":
            figures = {"isleep_na": supply_current(args.dir, "sleep", args.at, 1e-6, args.vdd,
                                                   regulated_at=args.regulated_at) * 1e9}
        elif args.bench == "quiescent":
            figures = {"iq_ua": supply_current(args.dir, "quiescent", args.at, 1e-6, args.preset, less_load=True,
                                               regulated_at=args.regulated_at) * 1e6}
        elif args.bench == "limiter_leak":
            figures = {"ilim_ua": supply_current(args.dir, "limiter_leak", args.at, 1e-6, args.preset) * 1e6}
        elif args.bench == "line":
            figures = line(args.dir, args.at)
        elif args.bench == "vreg_sigma":
            figures = vreg_level(args.dir, args.at, args.preset)
        elif args.bench == "brownout":
            figures = brownout(args.dir, args.preset, args.at)
        elif args.bench == "rect":
            figures = rect(args.dir, args.preset - 0.05, args.preset + 0.05)
        elif args.bench == "coldstart":
            figures = coldstart(args.dir, args.at)
        elif args.bench == "limiter_step":
            figures = limiter_step(args.dir, args.at, args.preset)
        elif args.bench == "en_pulse":
            figures = en_pulse(args.dir, args.vdd)
        elif args.bench == "en_glitch":
            figures = en_glitch(args.dir, args.at)
        elif args.bench == "bgr_hold":
            figures = bgr_hold(args.dir, args.at)
        elif args.bench == "bgr_start":
            figures = bgr_start(args.dir, args.at, args.preset)
        elif args.bench == "rect_output":
            figures = rect_output(args.dir, args.preset)
        else:
            raise BenchError(f"no measurement for bench '{args.bench}'")
    except (BenchError, MeasureError, WaveformError, KeyError, TypeError) as error:
        print(f"post: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
