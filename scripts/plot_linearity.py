#!/usr/bin/env python3
"""Plot of the worst mismatch column's DNL and INL."""

import glob
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import transfer_linearity  # noqa: E402

LIMITS = "signoff/kisrampcolumn.limits.toml"


def limits(path=LIMITS):
    """The specification's bounds on the worst DNL and INL."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["dnl"]["max"], rows["inl"]["max"]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_linearity.py 'TRANSITIONS_GLOB' OUTPUT_PNG", file=sys.stderr)
        return 2
    dnl_limit, inl_limit = limits()

    # read every column and keep the one nearest its limit
    columns = []
    for path in sorted(glob.glob(argv[1])):
        with open(path) as handle:
            dnl, inl = transfer_linearity.profile(transfer_linearity.read_transitions(handle.read()))
        dnl_worst = abs(transfer_linearity.worst(dnl)[1])
        inl_worst = abs(transfer_linearity.worst(inl)[1])
        columns.append((max(dnl_worst / dnl_limit, inl_worst / inl_limit), path, dnl, inl, dnl_worst, inl_worst))
    if not columns:
        print("plot_linearity: no transitions matched", file=sys.stderr)
        return 1
    _, path, dnl, inl, dnl_worst, inl_worst = max(columns, key=lambda column: column[0])
    sample = os.path.basename(os.path.dirname(path))
    print(f"plot_linearity: {len(columns)} columns, worst is {sample} with DNL {dnl_worst:.3f} LSB and INL {inl_worst:.3f} LSB")

    # draw DNL and INL against the code
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(range(1, len(dnl) + 1), dnl, linewidth=0.5, color="tab:blue")
    upper.axhspan(-dnl_limit, dnl_limit, color="0.92")
    upper.set_ylabel("DNL (LSB)")
    upper.set_ylim(-1.2 * max(dnl_limit, dnl_worst), 1.2 * max(dnl_limit, dnl_worst))
    lower.plot(range(1, len(inl) + 1), inl, linewidth=0.5, color="tab:red")
    lower.axhspan(-inl_limit, inl_limit, color="0.92")
    lower.set_ylabel("INL (LSB)")
    lower.set_ylim(-1.2 * max(inl_limit, inl_worst), 1.2 * max(inl_limit, inl_worst))
    lower.set_xlabel("code")
    lower.set_xlim(0, len(inl) + 1)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.5)
    upper.set_title(f"model, worst of {len(columns)} mismatch columns at tt ({sample})", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_linearity: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, KeyError, transfer_linearity.LinearityError) as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        sys.exit(1)
