#!/usr/bin/env python3
"""Plot of the code error of conversion runs."""

import glob
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import conversion_error  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_conversion.py 'RUN_LOG_GLOB' OUTPUT_PNG", file=sys.stderr)
        return 2
    points = []
    for path in sorted(glob.glob(argv[1])):
        print(f"plot_conversion: reading {path}")
        with open(path, errors="replace") as handle:
            result = conversion_error.report(handle.read())
        points.append((result["ideal_lsb"], result["signed_error_lsb"]))
    if not points:
        print("plot_conversion: no run log matched", file=sys.stderr)
        return 1
    points.sort()

    # draw the error against the input
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.axhspan(-4, 4, color="0.92", label="limit")
    axes.plot([x for x, _ in points], [y for _, y in points], "o-", color="tab:blue", label="tt")
    axes.set_xlabel("input difference (LSB)")
    axes.set_ylabel("code error (LSB)")
    axes.set_xlim(0, 4096)
    reach = max([5.0] + [abs(y) + 1.0 for _, y in points])
    axes.set_ylim(-reach, reach)
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_conversion: wrote {argv[2]} with {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
