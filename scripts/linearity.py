#!/usr/bin/env python3
"""Worst DNL and INL of one mismatch column, on the model."""

import os
import sys
from pathlib import Path

import column_blocks
import transfer_linearity

# Search resolution of each transition, in LSB
RESOLUTION = 0.01


def sample_parameters(root, bank):
    """The model's parameters for one column: its own bank and ladder, the rest held ideal.

    C_p, the INP gain, the comparator offset and the SH injection scale or
    shift every transition alike, so they drop out of an end-point fit. The
    bends and the step residuals are the nominal circuit's and do not come from
    mismatch. They are held at zero because their runs take about 25 CPU-s,
    more than ten samples' budget; model_agreement prints their nominal values."""
    parameters = {"vrefp": column_blocks.deck_param(root / "benches" / "vrefp.inc", "vrefp"), "vrefn": 0.0}
    parameters.update(bank)
    parameters.update({
        "c_p": 0.0, "sh_injection": 0.0, "inp_gain": 1.0, "offset": 0.0,
        "coarse_residual": 0.0, "tap_residual": 0.0,
        "a_bend": [(-1.0, 0.0), (2.0, 0.0)], "inp_bend": [(-1.0, 0.0), (2.0, 0.0)],
    })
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
    parameter_file = folder / "column_parameters.txt"
    parameter_file.write_text(column_blocks.parameter_lines(sample_parameters(root, bank)))

    # find every transition on the model
    print("linearity: searching the transitions", file=sys.stderr)
    transitions = folder / "transitions.txt"
    column_blocks.model_transitions(root, parameter_file, reset_level, transitions, RESOLUTION)
    transfer_linearity.print_report(transfer_linearity.report(transitions.read_text()))
    groups = bank["c_group"]
    segments = bank["r_segment"]
    print(f"group_spread_pct = {(max(groups) - min(groups)) / (sum(groups) / len(groups)) * 100:.4f}")
    print(f"segment_spread_pct = {(max(segments) - min(segments)) / (sum(segments) / len(segments)) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (column_blocks.BlockError, transfer_linearity.LinearityError, OSError, KeyError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
