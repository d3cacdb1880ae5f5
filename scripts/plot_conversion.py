#!/usr/bin/env python3
"""Plot of the code error of conversion runs, one line for each corner."""

import glob
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import conversion_error  # noqa: E402

FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_code_[0-9.]+$")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def corner_of(path):
    """The corner of a run, from its folder name CORNER_code_N."""
    match = FOLDER.match(Path(path).parent.name)
    if not match:
        raise ValueError(f"{path} is not in a folder named CORNER_code_N")
    return match["corner"]


def points_by_corner(paths):
    series = {}
    for path in paths:
        print(f"plot_conversion: reading {path}")
        with open(path, errors="replace") as handle:
            result = conversion_error.report(handle.read())
        series.setdefault(corner_of(path), []).append((result["ideal_lsb"], result["signed_error_lsb"]))
    return {corner: sorted(points) for corner, points in series.items()}


def main(argv):
    if len(argv) < 3:
        print("usage: plot_conversion.py OUTPUT_PNG 'RUN_LOG_GLOB' [...]", file=sys.stderr)
        return 2
    paths = sorted(path for pattern in argv[2:] for path in glob.glob(pattern))
    if not paths:
        print("plot_conversion: no run log matched", file=sys.stderr)
        return 1
    series = points_by_corner(paths)

    # draw the error against the input
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.axhspan(-4, 4, color="0.92", label="limit")
    order = [corner for corner in CORNERS if corner in series] + sorted(set(series) - set(CORNERS))
    for corner in order:
        points = series[corner]
        axes.plot([x for x, _ in points], [y for _, y in points], "o-", markersize=4, label=corner)
    axes.set_xlabel("input difference (LSB)")
    axes.set_ylabel("code error (LSB)")
    axes.set_xlim(0, 4096)
    reach = max([5.0] + [abs(y) + 1.0 for points in series.values() for _, y in points])
    axes.set_ylim(-reach, reach)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower left", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"plot_conversion: wrote {argv[1]} with {len(paths)} points at {len(series)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
