#!/usr/bin/env python3
"""Code shift between a plain conversion and one with a delayed control line."""

import re
import sys

LIMIT_LSB = 0.5
LINE = re.compile(r"^\s*(code|ideal_lsb|signed_error_lsb)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class ShiftError(Exception):
    pass


def figures(text, name):
    found = dict(LINE.findall(text))
    missing = [key for key in ("code", "ideal_lsb", "signed_error_lsb") if key not in found]
    if missing:
        raise ShiftError(f"{name} lacks {', '.join(missing)}")
    return {key: float(value) for key, value in found.items()}


def shift_of(plain, delayed):
    """How far the delayed run's code moved, in LSB, with the input difference of each run removed."""
    return delayed["signed_error_lsb"] - plain["signed_error_lsb"]


def main(argv):
    if len(argv) != 4:
        print("usage: code_shift.py PLAIN DELAYED LABEL", file=sys.stderr)
        return 2
    try:
        plain = figures(open(argv[1]).read(), argv[1])
        delayed = figures(open(argv[2]).read(), argv[2])
    except (OSError, ShiftError) as error:
        print(f"code_shift: {error}", file=sys.stderr)
        return 1
    shift = shift_of(plain, delayed)
    verdict = "within" if abs(shift) < LIMIT_LSB else "NOT within"
    print(f"code_shift: {argv[3]}: code {plain['code']:.0f} became {delayed['code']:.0f}, "
          f"shift {shift:+.3f} LSB, {verdict} {LIMIT_LSB} LSB")
    return 0 if abs(shift) < LIMIT_LSB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
