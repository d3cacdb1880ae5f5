#!/usr/bin/env python3
"""Bends and step residuals of two parameter files side by side."""

import sys

import column_blocks


def main(argv):
    if len(argv) != 3:
        print("usage: column_agreement.py REFERENCE_PARAMETERS OTHER_PARAMETERS", file=sys.stderr)
        return 2
    try:
        print(f"column_agreement: {argv[2]} against {argv[1]}", file=sys.stderr)
        with open(argv[1]) as handle:
            reference = column_blocks.read_parameter_lines(handle.read())
        with open(argv[2]) as handle:
            other = column_blocks.read_parameter_lines(handle.read())
        differences = column_blocks.agreement(reference, other)
    except (OSError, column_blocks.BlockError) as error:
        print(f"column_agreement: {error}", file=sys.stderr)
        return 1

    # print both files' figures, then the differences
    for label, parameters in (("reference", reference), ("other", other)):
        a_peak = max(abs(value) for _, value in parameters["a_bend"]) / column_blocks.LSB
        inp_peak = max(abs(value) for _, value in parameters["inp_bend"]) / (parameters["inp_gain"] * column_blocks.LSB)
        print(f"{label}_a_bend_peak_lsb = {a_peak:.4f}")
        print(f"{label}_inp_bend_peak_lsb = {inp_peak:.4f}")
        print(f"{label}_coarse_residual = {parameters['coarse_residual']:.6f}")
        print(f"{label}_tap_residual = {parameters['tap_residual']:.6f}")
    print(f"a_bend_difference_lsb = {differences['a_bend_difference_lsb']:.4f}")
    print(f"inp_bend_difference_lsb = {differences['inp_bend_difference_lsb']:.4f}")
    print(f"coarse_residual_difference = {differences['coarse_residual_difference']:+.6f}")
    print(f"tap_residual_difference = {differences['tap_residual_difference']:+.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
