#!/usr/bin/env python3
# Tuning-curve plot

import argparse
import csv
import sys
from pathlib import Path

COLUMNS = ("band", "vctrl_v", "f_vco_hz", "f_free_hz", "tail_v", "share")
POINTS_FILE = "range_points.csv"
WINDOW_GHZ = (9.75, 10.25)
LOCK_SHARE = 0.8


class PlotError(Exception):
    pass


def read_points(folder):
    """Band curves of one range run: {band: [(vctrl, doubled GHz, share), ...]}."""
    path = Path(folder) / POINTS_FILE
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not rows or tuple(rows[0].keys()) != COLUMNS:
        raise PlotError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    curves = {}
    for number, row in enumerate(rows, start=2):
        try:
            band = int(row["band"])
            point = (float(row["vctrl_v"]), 2 * float(row["f_vco_hz"]) / 1e9,
                     float(row["share"]))
        except (TypeError, ValueError):
            raise PlotError(f"{path}: line {number} is not a point") from None
        curves.setdefault(band, []).append(point)
    if sorted(curves) != list(range(16)):
        raise PlotError(f"{path}: bands {sorted(curves)}, not 0 to 15")
    return {band: sorted(points) for band, points in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the doubled output against vctrl for "
                                     "every band from range runs.")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a corner's name and the range bench's run folder there")
    parser.add_argument("--caption", default="", help="line under the plots")
    args = parser.parse_args(argv)
    corners = []
    for item in args.runs:
        name, _, folder = item.partition("=")
        if not name or not folder:
            parser.error(f"'{item}' is not CORNER=FOLDER")
        corners.append((name, read_points(folder)))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 4.2), sharey=True,
                                squeeze=False)
    for axis, (name, curves) in zip(axes[0], corners):
        for band, points in curves.items():
            volts = [point[0] for point in points]
            output = [point[1] for point in points]
            axis.plot(volts, output, color=f"C{band % 10}", marker=".", linewidth=1)
            for v, f, share in points:
                if share > LOCK_SHARE:
                    axis.plot(v, f, "kx")
        axis.axhspan(*WINDOW_GHZ, color="0.9", zorder=0)
        axis.set_title(name)
        axis.set_xlabel("vctrl, V")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("doubled output, GHz")
    if args.caption:
        figure.text(0.5, 0.01, args.caption, ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04 if args.caption else 0, 1, 1))
    figure.savefig(args.png, dpi=90)
    print(f"plot_tuning: wrote {args.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plot_tuning: error: {error}", file=sys.stderr)
        sys.exit(1)
