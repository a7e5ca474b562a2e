#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402

RUNS = (
    ("settling.txt", "settling run (pfd, cp, lpf on transistors)",
     {"ref": "v(ref_ck)", "fb": "v(fb_ck)", "vctrl": "v(vctrl)"}),
    ("deck.txt", "whole-deck run",
     {"ref": "v(xtop.ref_ck)", "fb": "v(fb_ck)", "vctrl": "v(vctrl)"}),
)


def load(folder, vdd):
    curves = []
    for name, label, columns in RUNS:
        path = folder / name
        table = loopmeas.read_wrdata(path, list(columns.values()))
        edges, errors = loopmeas.cycle_errors(table, columns["ref"], columns["fb"], vdd)
        if not np.isfinite(errors).any():
            raise loopmeas.MeasureError(f"{path}: no reference cycle has a feedback edge "
                                        "within half a period")
        curves.append((label, table["time"], table[columns["vctrl"]], edges, errors))
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the loop bench's lock transient.")
    parser.add_argument("folder", help="run folder of the loop bench at one corner")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--vdd", type=float, default=1.2, help="CMOS supply of the run, V")
    args = parser.parse_args(argv)

    try:
        curves = load(Path(args.folder), args.vdd)
    except loopmeas.MeasureError as error:
        print(f"plot_lock: error: {error}", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw phase error and control voltage
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for label, time, vctrl, edges, errors in curves:
        upper.plot(edges * 1e9, errors, marker=".", label=label)
        lower.plot(time * 1e9, vctrl, linewidth=0.8, label=label)
    upper.axhline(50, color="grey", linestyle=":")
    upper.axhline(-50, color="grey", linestyle=":")
    upper.set_ylabel("PFD phase error (ps)")
    upper.legend(fontsize=7)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot_lock: wrote {args.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
