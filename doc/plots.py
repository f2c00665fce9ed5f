#!/usr/bin/env python3
"""Datasheet curves from the last whole sign-off run and from make sweep.

Writes doc/curve_*.png. Every curve names the run folder that it was drawn from.
"""
import argparse
import csv
import math
import os
import re
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")


class PlotError(Exception):
    """A run file that a curve needs is missing or unreadable."""


def progress(text):
    print(f"plots: {text}", file=sys.stderr)


def table(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    header, data = rows[0], rows[1:]
    try:
        columns = {name: [float(row[index]) for row in data] for index, name in enumerate(header)}
    except (ValueError, IndexError) as error:
        raise PlotError(f"{path} has a garbled row") from error
    if not data:
        raise PlotError(f"{path} has no rows")
    return columns


def figure_of(size=(6.4, 3.6)):
    figure, axes = plt.subplots(figsize=size)
    axes.grid(True, alpha=0.4)
    return figure, axes


def save(figure, output, name, source):
    source = re.sub(r"\S*?(build/)", r"\1", source)
    figure.text(0.01, 0.01, f"from {source}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(output, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    progress(f"wrote {path}")


def sweep(sweep_folder, spec, output):
    """Model VRECT and VREG over power, with the transistor VRECT of the agreement load."""
    figure, axes = figure_of((6.4, 4.0))
    for index, corner in enumerate(CORNERS):
        path = os.path.join(sweep_folder, f"sweep_{corner}.csv")
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}") from error
        power = [float(row["dbm"]) for row in rows]
        color = f"C{index}"
        axes.plot(power, [float(row["vrect_v"]) for row in rows], color=color, label=f"VRECT {corner}, model")
        axes.plot(power, [float(row["vreg_v"]) for row in rows], color=color, linestyle="--",
                  label=f"VREG {corner}, model")
        log = os.path.join(spec, "model", corner, "command.log")
        try:
            text = open(log).read()
        except OSError as error:
            raise PlotError(f"cannot read {log}: {error.strerror}") from error
        found = re.search(r"^vrect_transistor_v = (\S+)", text, re.M)
        if not found:
            raise PlotError(f"{log} gives no vrect_transistor_v")
        axes.plot([-10], [float(found.group(1))], marker="o", color=color, linestyle="none",
                  label=f"transistors {corner}, 65 kohm load")
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=6, ncol=3, loc="center right")
    axes.set_title("VRECT and VREG over input power (model), and VRECT on 65 kohm (extracted core)", fontsize=8)
    save(figure, output, "curve_power.png", f"{sweep_folder} and {spec}/model")


def pie(spec, output):
    figure, axes = figure_of()
    for index, corner in enumerate(CORNERS):
        data = table(os.path.join(spec, "model", corner, "pie.txt"))
        time = [t * 1e6 for t in data["time"]]
        axes.plot(time, [v * 1e3 - 1200 for v in data["v(vreg)"]], color=f"C{index}", label=f"VREG - 1.2 V, {corner}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV")
    axes.set_title("VREG through a -6 dBm PIE low pulse, 90 % depth, 3.3 us (model)", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, output, "curve_pie.png", f"{spec}/model")


def droop(spec, output):
    figure, axes = figure_of()
    for index, corner in enumerate(CORNERS):
        data = table(os.path.join(spec, "droop", corner, "droop.txt"))
        points = [(t * 1e6, v) for t, v in zip(data["time"], data["vreg"]) if 21e-6 <= t <= 28e-6]
        axes.plot([p[0] for p in points], [p[1] for p in points], color=f"C{index}", label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREG (V)")
    axes.set_title("VREG for a 10 to 30 uA load step of 5 us at 22 us (schematic)", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, output, "curve_load_step.png", f"{spec}/droop")


def loop(spec, output):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axes in (gain_axes, phase_axes):
        axes.grid(True, alpha=0.4)
    for index, corner in enumerate(CORNERS):
        for load, style in (("10u", ":"), ("30u", "-")):
            data = table(os.path.join(spec, "loop", f"{corner}_iload_{load}", "loop.txt"))
            gain = [complex(re_, im) for re_, im in zip(data["tre"], data["tim"])]
            gain_axes.semilogx(data["frequency"], [20 * math.log10(abs(g)) for g in gain], color=f"C{index}",
                               linestyle=style, label=f"{corner}, {load}A")
            phase = numpy.degrees(numpy.unwrap([math.atan2(g.imag, g.real) for g in gain]))
            phase_axes.semilogx(data["frequency"], phase, color=f"C{index}", linestyle=style)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.axhline(0, color="0.3", linewidth=0.8)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=6, ncol=3)
    gain_axes.set_title("LDO loop gain by Tian's method (schematic)", fontsize=8)
    save(figure, output, "curve_loop.png", f"{spec}/loop")


def bandgap(spec, output):
    figure, axes = figure_of()
    for index, corner in enumerate(CORNERS):
        folder = os.path.join(spec, "bgr_start", f"{corner}_sample_1")
        data = table(os.path.join(folder, "bgr_start.txt"))
        time = [t * 1e6 for t in data["time"]]
        axes.plot(time, data["vref"], color=f"C{index}", label=f"VREF {corner}, sample 1")
        if index == 0:
            axes.plot(time, data["vrect"], color="0.5", linestyle="--", label="VRECT")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Bandgap start-up on a 0 to 1.6 V VRECT ramp in 10 us (schematic, mismatch sample 1)", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, output, "curve_bandgap_start.png", f"{spec}/bgr_start")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default="build/signoff/elltag_supply/spec")
    parser.add_argument("--sweep", default="build/sweep")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    failures = 0
    for curve in (sweep, pie, droop, loop, bandgap):
        try:
            if curve is sweep:
                curve(args.sweep, args.spec, args.out)
            else:
                curve(args.spec, args.out)
        except (PlotError, KeyError) as error:
            progress(f"{curve.__name__}: {error}")
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
