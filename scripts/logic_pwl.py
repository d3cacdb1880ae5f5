#!/usr/bin/env python3
"""PWL source from a recorded logic waveform."""

import argparse
import sys


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Return [(time, value)] from a file of 'time value' lines."""
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if len(words) != 2:
                raise WaveformError(f"{path}:{number}: expected 'time value', got {line.strip()!r}")
            try:
                time, value = float(words[0]), float(words[1])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if points and time <= points[-1][0]:
                raise WaveformError(f"{path}:{number}: time {time} does not increase")
            points.append((time, value))
    if len(points) < 2:
        raise WaveformError(f"{path}: fewer than two points")
    return points


def pwl_source(name, node, points, full_scale):
    """Return a PWL voltage source whose levels follow {vddd}."""
    pairs = [f"{time:.6e} {{vddd*{value / full_scale:.6g}}}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="file of 'time value' lines in seconds and volts")
    parser.add_argument("output", help="SPICE include to write")
    parser.add_argument("--name", default="vdec_wave")
    parser.add_argument("--node", default="dec_src")
    parser.add_argument("--full-scale", type=float, default=1.2,
                        help="logic supply at which the waveform was recorded, in V")
    args = parser.parse_args(argv)

    print(f"logic_pwl: reading {args.waveform}")
    try:
        points = read_waveform(args.waveform)
    except (OSError, WaveformError) as error:
        print(f"logic_pwl: {error}", file=sys.stderr)
        return 1
    low = min(value for _, value in points)
    high = max(value for _, value in points)
    if low < -0.1 * args.full_scale or high > 1.1 * args.full_scale:
        print(f"logic_pwl: levels {low} V to {high} V lie outside 0 V to {args.full_scale} V",
              file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.name}, written by scripts/logic_pwl.py from {args.waveform}\n")
        handle.write(pwl_source(args.name, args.node, points, args.full_scale))
    print(f"logic_pwl: wrote {len(points)} points to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
