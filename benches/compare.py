"""Shortened whole-filter benches against the same benches with waits of 130 us.

usage: compare.py FOLDER   (the folder that `make compare` fills)
"""
import glob
import os
import re
import sys

import numpy as np

from spread import figures

# short figure, long figure, largest difference allowed
ROWS = {
    "dcgain": [("gain_error_pct", "gain_error_waited_pct", 0.01)],
    "response": [("gain_25k_db", "gain_25k_waited_db", 0.01), ("stop_100k_db", "stop_100k_waited_db", 0.01)],
    "teststep": [("step_error_pct", "step_error_waited_pct", 0.1)],
}


def runs(folder, bench):
    """Run folders of one bench by sample number, 0 for the nominal run."""
    found = {}
    for run in glob.glob(os.path.join(folder, "spec", bench, "tt*")):
        match = re.search(r"_sample_(\d+)$", run)
        found[int(match.group(1)) if match else 0] = run
    return found


def value(run, name):
    found = figures(run)
    if name not in found:
        raise KeyError(f"{name} not printed in {run}")
    return found[name]


def main(arguments):
    if len(arguments) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    top, beyond = arguments[0], False
    try:
        for bench, rows in ROWS.items():
            short = runs(os.path.join(top, "short"), bench)
            long = runs(os.path.join(top, f"{bench}_long"), bench)
            if 0 not in short or 0 not in long:
                raise KeyError(f"no nominal {bench} run under {top}")
            for short_name, long_name, tolerance in rows:
                pairs = [(value(short[0], short_name), value(long[0], long_name))]
                difference = pairs[0][0] - pairs[0][1]
                verdict = "within" if abs(difference) <= tolerance else "beyond"
                beyond |= verdict == "beyond"
                print(f"{bench}.{short_name} tt: short {pairs[0][0]:.5f}, long {pairs[0][1]:.5f}, "
                      f"difference {difference:+.5f} ({verdict} {tolerance})")

                samples = sorted(set(short) & set(long) - {0})
                if not samples:
                    continue
                if set(short) != set(long):
                    raise KeyError(f"{bench}: short and long runs hold different samples")
                a = np.array([value(short[n], short_name) for n in samples])
                b = np.array([value(long[n], long_name) for n in samples])
                for statistic, function in (("mean", np.mean), ("sigma", lambda x: np.std(x, ddof=1))):
                    difference = function(a) - function(b)
                    verdict = "within" if abs(difference) <= tolerance else "beyond"
                    beyond |= verdict == "beyond"
                    print(f"{bench}.{short_name} {len(samples)} samples {statistic}: short {function(a):.5f}, "
                          f"long {function(b):.5f}, difference {difference:+.5f} ({verdict} {tolerance})")
                print(f"{bench}.{short_name} largest difference of one sample: "
                      f"{np.max(np.abs(a - b)):.5f} (sample {samples[int(np.argmax(np.abs(a - b)))]})")
    except KeyError as error:
        print(f"compare.py: {error.args[0]}", file=sys.stderr)
        return 1
    return 1 if beyond else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
