#!/usr/bin/env python3
"""Conversion code error from a conversion run."""

import math
import os
import re
import sys

FULL_SCALE = 1.0
BITS = 12
LSB = FULL_SCALE / 2**BITS
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NEEDED = ["vddd", "col_reset", "col_signal", "valid"] + [f"code_bit{k}" for k in range(BITS)]


class MeasurementError(Exception):
    pass


def read_values(text, needed=NEEDED):
    """The run's 'name = number' lines. A missing or non-finite value fails."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError("missing from the run: " + ", ".join(missing))
    bad = [name for name in needed if not math.isfinite(values[name])]
    if bad:
        raise MeasurementError("not a number: " + ", ".join(bad))
    return values


def logic_level(volts, supply, name):
    """A bridge output is 0 or 1 only near a rail; anything between is an undecided output."""
    if volts < 0.2 * supply:
        return 0
    if volts > 0.8 * supply:
        return 1
    raise MeasurementError(f"{name} is {volts:.3f} V, neither low nor high at {supply:.3f} V")


def code_of(values):
    supply = values["vddd"]
    if supply <= 0:
        raise MeasurementError("vddd must be positive")
    if logic_level(values["valid"], supply, "valid") != 1:
        raise MeasurementError("valid is low when the code is read")
    return sum(logic_level(values[f"code_bit{k}"], supply, f"code_bit{k}") << k for k in range(BITS))


def ideal_of(values):
    """The input difference in LSB, from the settled pixel levels."""
    return (values["col_reset"] - values["col_signal"]) / LSB


def error_of(code, ideal):
    """Distance of the code's bin centre from the input, with the ends of the range clamped."""
    expected = min(max(ideal, 0.5), 2**BITS - 0.5)
    return code + 0.5 - expected


def report(text):
    values = read_values(text)
    code = code_of(values)
    ideal = ideal_of(values)
    error = error_of(code, ideal)
    return {"code": code, "ideal_lsb": ideal, "signed_error_lsb": error, "error_lsb": abs(error)}


def print_report(result):
    print(f"code = {result['code']}")
    print(f"ideal_lsb = {result['ideal_lsb']:.4f}")
    print(f"signed_error_lsb = {result['signed_error_lsb']:.4f}")
    print(f"error_lsb = {result['error_lsb']:.4f}")


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    print(f"conversion_error: reading {path}", file=sys.stderr)
    try:
        with open(path, errors="replace") as handle:
            result = report(handle.read())
    except (OSError, MeasurementError) as error:
        print(f"conversion_error: {error}", file=sys.stderr)
        return 1
    print_report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
