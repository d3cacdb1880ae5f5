#!/usr/bin/env python3
"""Model code against the transistor code at one difference."""

import os
import sys
from pathlib import Path

import column_blocks
import conversion_error
import power


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    code = float(os.environ["SIGNOFF_CODE"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    circuit = root / "benches" / "conversion_circuit.inc"
    difference = (code + 0.5) * column_blocks.LSB
    reset_level = column_blocks.deck_param(circuit, "col_reset_target")

    # extract the model's parameters from the blocks
    print("model_agreement: extracting the model's parameters", file=sys.stderr)
    parameters = column_blocks.extract(root, folder, header, netlist, vddd)
    parameter_file = folder / "column_parameters.txt"
    parameter_file.write_text(column_blocks.parameter_lines(parameters))
    for line in column_blocks.figures(parameters):
        print(line)

    # convert on the model
    model = column_blocks.model_code(root, parameter_file, difference, reset_level)
    print(f"model_code = {model}")

    # convert on transistors
    print("model_agreement: converting on transistors", file=sys.stderr)
    deck = folder / "conversion.sp"
    text = power.deck_text(root / "benches" / "conversion.sp", root, folder, header, netlist)
    if text.count(".param code=2048\n") != 1:
        raise column_blocks.BlockError("the conversion circuit has no single .param code=2048 line")
    deck.write_text(text.replace(".param code=2048\n", f".param code={code:g}\n"))
    result = conversion_error.report(power.run_ngspice(deck, folder / "conversion.log"))
    print(f"transistor_code = {result['code']}")
    print(f"transistor_ideal_lsb = {result['ideal_lsb']:.4f}")
    print(f"difference_lsb = {abs(model - result['code'])}")


if __name__ == "__main__":
    try:
        main()
    except (column_blocks.BlockError, power.PowerError, conversion_error.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
