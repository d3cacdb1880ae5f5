#!/usr/bin/env python3
"""DNL and INL of a column from its code transitions."""

import math
import re
import sys

CODES = 4096
LINE = re.compile(r"^\s*(\d+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class LinearityError(Exception):
    pass


def read_transitions(text, codes=CODES):
    """Transition k (the difference at which the code first reaches k) for k = 1 .. codes - 1, in order."""
    transitions = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise LinearityError(f"transition line {line.strip()!r} is not CODE VALUE")
        code, value = int(match[1]), float(match[2])
        if code != len(transitions) + 1:
            raise LinearityError(f"transition {code} comes where {len(transitions) + 1} belongs")
        if not math.isfinite(value):
            raise LinearityError(f"transition {code} is {value}")
        transitions.append(value)
    if len(transitions) != codes - 1:
        raise LinearityError(f"{len(transitions)} transitions, not {codes - 1}")
    return transitions


def profile(transitions):
    """DNL of codes 1 .. n - 1 and INL of transitions 1 .. n, in LSB against the end-point line."""
    count = len(transitions)
    if count < 3:
        raise LinearityError("fewer than three transitions")
    lsb = (transitions[-1] - transitions[0]) / (count - 1)
    if lsb <= 0:
        raise LinearityError("the last transition is not above the first")
    dnl = [(transitions[k + 1] - transitions[k]) / lsb - 1 for k in range(count - 1)]
    inl = [(transitions[k] - transitions[0]) / lsb - k for k in range(count)]
    return dnl, inl


def worst(values):
    """Index and value of the largest magnitude, the first one on a tie."""
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return index, values[index]


def report(text):
    dnl, inl = profile(read_transitions(text))
    dnl_index, dnl_value = worst(dnl)
    inl_index, inl_value = worst(inl)
    return {
        "dnl_lsb": abs(dnl_value), "dnl_signed_lsb": dnl_value, "dnl_code": dnl_index + 1,
        "inl_lsb": abs(inl_value), "inl_signed_lsb": inl_value, "inl_code": inl_index + 1,
        "missing_codes": sum(1 for value in dnl if value <= -1 + 1e-9),
    }


def print_report(result):
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"dnl_signed_lsb = {result['dnl_signed_lsb']:.4f}")
    print(f"dnl_code = {result['dnl_code']}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"inl_signed_lsb = {result['inl_signed_lsb']:.4f}")
    print(f"inl_code = {result['inl_code']}")
    print(f"missing_codes = {result['missing_codes']}")


def main(argv):
    if len(argv) != 2:
        print("usage: transfer_linearity.py TRANSITIONS", file=sys.stderr)
        return 2
    print(f"transfer_linearity: reading {argv[1]}", file=sys.stderr)
    try:
        with open(argv[1]) as handle:
            print_report(report(handle.read()))
    except (OSError, LinearityError) as error:
        print(f"transfer_linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
