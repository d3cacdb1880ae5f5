#!/usr/bin/env python3
"""Worst DNL and INL of one mismatch column, on the model."""

import os
import sys
from pathlib import Path

import column_blocks
import transfer_linearity

# Search resolution of each transition, in LSB
RESOLUTION = 0.01


def sample_parameters(root, bank, column):
    """The model's parameters for one column: its own bank, ladder, C_p, INP gain, bends and residuals.

    The comparator offset V_os and the SH injection e_sh are held at zero.
    Each moves the trip point or A_held by the same voltage at every code, so
    it shifts every transition alike and drops out of the end-point fit (e_sh
    also moves the point at which the A bend is read, by 10 uV, which is worth
    less than 0.001 LSB). C_p and the INP gain come from the sample's own run,
    because with the bends in they no longer drop out: C_p sets the span of
    A - A_az over which the A bend is read, and the INP gain weighs the INP bend
    against the step that each residual is taken from."""
    parameters = {"vrefp": column_blocks.deck_param(root / "benches" / "vrefp.inc", "vrefp"), "vrefn": 0.0}
    parameters.update(bank)
    parameters.update({name: column[name] for name in (
        "c_p", "inp_gain", "a_bend", "inp_bend", "coarse_residual", "tap_residual")})
    parameters.update({"sh_injection": 0.0, "offset": 0.0})
    return parameters


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    reset_level = column_blocks.deck_param(root / "benches" / "conversion_circuit.inc", "col_reset_target")

    # measure this sample's bank and ladder
    print(f"linearity: bank and ladder of sample {seed}", file=sys.stderr)
    bank = column_blocks.bank_ladder_run(root, folder, header, netlist)

    # sweep and step this sample's column
    print(f"linearity: bends and step residuals of sample {seed}", file=sys.stderr)
    column = column_blocks.column_run(root, folder, header, netlist, bank)
    parameter_file = folder / "column_parameters.txt"
    parameter_file.write_text(column_blocks.parameter_lines(sample_parameters(root, bank, column)))

    # find every transition on the model
    print("linearity: searching the transitions", file=sys.stderr)
    transitions = folder / "transitions.txt"
    column_blocks.model_transitions(root, parameter_file, reset_level, transitions, RESOLUTION)
    transfer_linearity.print_report(transfer_linearity.report(transitions.read_text()))
    groups = bank["c_group"]
    segments = bank["r_segment"]
    print(f"group_spread_pct = {(max(groups) - min(groups)) / (sum(groups) / len(groups)) * 100:.4f}")
    print(f"segment_spread_pct = {(max(segments) - min(segments)) / (sum(segments) / len(segments)) * 100:.4f}")
    print(f"c_p_ff = {column['c_p'] * 1e15:.2f}")
    print(f"inp_gain = {column['inp_gain']:.5f}")
    print(f"a_bend_lsb = {max(abs(value) for _, value in column['a_bend']) / column_blocks.LSB:.3f}")
    print(f"inp_bend_uv = {max(abs(value) for _, value in column['inp_bend']) * 1e6:.2f}")
    print(f"coarse_residual = {column['coarse_residual']:.6f}")
    print(f"tap_residual = {column['tap_residual']:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (column_blocks.BlockError, transfer_linearity.LinearityError, OSError, KeyError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
