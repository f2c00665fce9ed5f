"""Mean and sigma of a row's figures over mismatch samples, from a signoff values.csv.

Run as: python3 -m elltag.spread VALUES_CSV ROW [ROW ...]
"""
import argparse
import csv
import math
import re
import sys

SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<index>\d+)$")


class SpreadError(Exception):
    """The values file does not hold the samples asked for."""


def spread(path, rows):
    """Per row and corner: count, mean, sigma (n - 1), least and greatest value."""
    groups = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record.get("row") not in rows:
                    continue
                match = SAMPLE.match(record.get("where", ""))
                if not match:
                    continue
                value = float(record["value"])
                if not math.isfinite(value):
                    raise SpreadError(f"{record['row']} at {record['where']} is not a number")
                groups.setdefault((record["row"], match["corner"]), []).append(value)
    except (OSError, KeyError, ValueError) as error:
        raise SpreadError(f"cannot read {path}: {error}") from error
    missing = [row for row in rows if not any(key[0] == row for key in groups)]
    if missing:
        raise SpreadError(f"no sample values for {', '.join(missing)} in {path}")
    result = {}
    for key, values in sorted(groups.items()):
        if len(values) < 2:
            raise SpreadError(f"{key[0]} at {key[1]} has {len(values)} sample, too few for a sigma")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        result[key] = (len(values), mean, sigma, min(values), max(values))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("rows", nargs="+")
    args = parser.parse_args(argv)
    try:
        result = spread(args.values, args.rows)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"{'row':24s} {'corner':8s} {'samples':>7s} {'mean':>9s} {'sigma':>9s} {'least':>9s} {'greatest':>9s}")
    for (row, corner), (count, mean, sigma, least, greatest) in result.items():
        print(f"{row:24s} {corner:8s} {count:7d} {mean:9.5f} {sigma:9.5f} {least:9.5f} {greatest:9.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
