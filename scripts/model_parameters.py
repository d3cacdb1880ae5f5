#!/usr/bin/env python3
"""The model's parameters from the block runs at one corner."""

import os
import sys
from pathlib import Path

import column_blocks


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    parameters = column_blocks.extract(Path.cwd(), folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       float(os.environ["SIGNOFF_VDDD"]))
    (folder / "column_parameters.txt").write_text(column_blocks.parameter_lines(parameters))
    for line in column_blocks.figures(parameters):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (column_blocks.BlockError, OSError, KeyError, ValueError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        sys.exit(1)
