#!/usr/bin/env python3
"""The model's code for one input, in LSB."""

import sys
from pathlib import Path

import column_blocks


def main(argv):
    if len(argv) != 3:
        print("usage: model_convert.py PARAMETER_FILE INPUT_LSB", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        level = float(argv[2])
        reset_level = column_blocks.deck_param(root / "benches" / "conversion_circuit.inc", "col_reset_target")
        code = column_blocks.model_code(root, Path(argv[1]).resolve(), level * column_blocks.LSB, reset_level)
    except (ValueError, OSError, column_blocks.BlockError) as error:
        print(f"model_convert: {error}", file=sys.stderr)
        return 1
    print(f"model_code = {code}")
    print(f"ideal_lsb = {level:.4f}")
    print(f"signed_error_lsb = {code + 0.5 - min(max(level, 0.5), 4095.5):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
