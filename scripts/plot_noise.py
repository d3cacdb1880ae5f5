#!/usr/bin/env python3
"""Plot of the comparator's input-referred noise density."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class NoiseError(Exception):
    pass


def read_density(text):
    """Frequency and density pairs as ngspice's wrdata writes them."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseError(f"line {number} is not a frequency and a density: {line!r}")
        try:
            frequency, density = float(words[0]), float(words[1])
        except ValueError:
            raise NoiseError(f"line {number} is not numbers: {line!r}") from None
        if frequency <= 0 or density <= 0:
            raise NoiseError(f"line {number} has a frequency or density that is not positive")
        points.append((frequency, density))
    if len(points) < 2:
        raise NoiseError("the density has fewer than two points")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise NoiseError("the frequencies do not rise")
    return points


def main(argv):
    if len(argv) != 4:
        print("usage: plot_noise.py DENSITY_FILE CORNER OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            points = read_density(handle.read())
    except (OSError, NoiseError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    # draw the density in nV per root hertz
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.loglog([f for f, _ in points], [d * 1e9 for _, d in points], color="tab:blue", label=argv[2])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[3])
    print(f"plot_noise: wrote {argv[3]} from {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
