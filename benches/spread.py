"""Spread and sigma of bench figures over the mismatch samples that signoff sim left in a folder.

usage: spread.py FOLDER BENCH.FIGURE ...   (FOLDER as given to signoff sim --out)
"""
import glob
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(run):
    """Every 'name = value' line that the deck or its post script printed in one run folder."""
    found = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(run, log)
        if os.path.exists(path):
            with open(path, errors="replace") as lines:
                for line in lines:
                    match = FIGURE.match(line.strip())
                    if match:
                        found[match.group(1)] = float(match.group(2))
    return found


def samples(folder, bench):
    runs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*_sample_*")),
                  key=lambda run: int(run.rsplit("_", 1)[1]))
    if not runs:
        raise FileNotFoundError(f"no mismatch samples of {bench} under {folder}")
    return runs


def main(arguments):
    if len(arguments) < 2 or any("." not in name for name in arguments[1:]):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, failed = arguments[0], False
    print(f"{'figure':32s} {'n':>3s} {'mean':>11s} {'sigma':>11s} {'min':>11s} {'max':>11s} {'spread':>11s}")
    for name in arguments[1:]:
        bench, figure = name.split(".", 1)
        try:
            runs = samples(folder, bench)
        except FileNotFoundError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        values, missing = [], []
        for run in runs:
            value = figures(run).get(figure)
            (missing if value is None else values).append(run if value is None else value)
        if missing or not values:
            print(f"{name}: not printed in {', '.join(missing) or folder}")
            failed = True
            continue
        values = np.array(values)
        print(f"{name:32s} {len(values):3d} {values.mean():11.5g} {values.std(ddof=1):11.5g} "
              f"{values.min():11.5g} {values.max():11.5g} {np.ptp(values):11.5g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
