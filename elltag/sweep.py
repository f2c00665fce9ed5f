"""Model sweep tables and plots"""
import argparse
import csv
import json
import math
import os
import sys

from .model import ModelError, settle_time

CORNERS = ("tt", "slow", "fast")
TABLE_DBM = (-16, -13, -10, -8, -6, -4, 0)


def progress(message):
    print(f"sweep: {message}", flush=True)


def read_csv(path):
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from error
    if not rows:
        raise ModelError(f"{path} has no rows")
    try:
        return {name: [float(row[name]) for row in rows] for name in rows[0]}
    except (TypeError, ValueError) as error:
        raise ModelError(f"{path} holds a value that is not a number") from error


def corner_records(runs, corner):
    folder = os.path.join(runs, corner, "spec", "model", corner)
    sweep = read_csv(os.path.join(folder, "sweep.csv"))
    charge = read_csv(os.path.join(folder, "charge.csv"))
    try:
        with open(os.path.join(folder, "parameters.json")) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the fitted parameters of {corner}: {error}") from error
    seconds = [t * 1e-6 for t in charge["time_us"]]
    try:
        charge_us = settle_time({"time": seconds, "v(vreg)": charge["vreg_v"]}) * 1e6
    except ModelError as error:
        print(f"sweep: {corner}: {error}", file=sys.stderr)
        charge_us = float("nan")
    return sweep, charge, parameters, charge_us


def write_tables(output, records):
    for corner, (sweep, charge, parameters, _) in records.items():
        for name, table in (("sweep", sweep), ("charge", charge)):
            path = os.path.join(output, f"{name}_{corner}.csv")
            with open(path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(table)
                writer.writerows(zip(*table.values()))
        with open(os.path.join(output, f"parameters_{corner}.json"), "w") as handle:
            json.dump(parameters, handle, indent=2)

    # Summary: charge-up time, then VRECT and VREG at the table's powers
    path = os.path.join(output, "summary.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "chargeup_us"] + [f"{kind}_{dbm:+d}dbm_v" for dbm in TABLE_DBM
                                                     for kind in ("vrect", "vreg")])
        for corner, (sweep, _, _, charge_us) in records.items():
            row = [corner, f"{charge_us:.1f}"]
            for dbm in TABLE_DBM:
                index = [round(value) for value in sweep["dbm"]].index(dbm)
                row += [f"{sweep['vrect_v'][index]:.4f}", f"{sweep['vreg_v'][index]:.4f}"]
            writer.writerow(row)
    progress(f"wrote {path}")


def plot(output, records):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Plot VRECT and VREG against power
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for corner, (sweep, _, _, _) in records.items():
        line, = axes.plot(sweep["dbm"], sweep["vrect_v"], marker="o", label=f"VRECT {corner}")
        axes.plot(sweep["dbm"], sweep["vreg_v"], marker="s", linestyle="--", color=line.get_color(),
                  label=f"VREG {corner}")
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Envelope model, settled VRECT and VREG, 10 uA load")
    axes.grid(True)
    axes.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "sweep.png"), dpi=120)
    pyplot.close(figure)

    # Plot the charge-up from zero
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for corner, (_, charge, _, _) in records.items():
        line, = axes.plot(charge["time_us"], charge["vrect_v"], label=f"VRECT {corner}")
        axes.plot(charge["time_us"], charge["vreg_v"], linestyle="--", color=line.get_color(), label=f"VREG {corner}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Envelope model, charge-up from zero at -10 dBm, EN tied to VRECT")
    axes.grid(True)
    axes.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(output, "charge.png"), dpi=120)
    pyplot.close(figure)
    progress(f"wrote {os.path.join(output, 'sweep.png')} and {os.path.join(output, 'charge.png')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elltag.sweep")
    parser.add_argument("runs", help="folder with one signoff run folder for each corner")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.output, exist_ok=True)

    # Read each corner, and go on past a corner that failed
    records, failures = {}, []
    for corner in CORNERS:
        try:
            records[corner] = corner_records(arguments.runs, corner)
            if math.isnan(records[corner][3]):
                failures.append(corner)
            progress(f"{corner}: VREG within 2 % after {records[corner][3]:.1f} us of charge-up")
        except ModelError as error:
            failures.append(corner)
            print(f"sweep: {corner}: {error}", file=sys.stderr)
    if records:
        write_tables(arguments.output, records)
        plot(arguments.output, records)
    if failures:
        print(f"sweep: no records for {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
