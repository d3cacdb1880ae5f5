#!/usr/bin/env python3
"""Conversion with the drawn core's wiring on the kit's capacitor corner."""

import os
import re
import sys
from pathlib import Path

import conversion_error
import power

CELL = "comparator_core"
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*$")


class TrackingError(Exception):
    pass


def tracking_netlist(text, cell=CELL):
    """The netlist with every capacitor of one cell scaled by cap_cpara.

    The kit gives extracted wiring as cparasitic, whose value follows cap_cpara
    (1.1 at wcs, 0.9 at bcs), while the extraction writes plain capacitors."""
    lines = text.splitlines(keepends=True)
    inside = False
    found_cell = False
    scaled = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found_cell = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) != 4 or not NUMBER.match(words[3]):
                raise TrackingError(f"capacitor line {line.strip()!r} is not NAME NODE NODE VALUE")
            lines[index] = f"{words[0]} {words[1]} {words[2]} {{{words[3]}*cap_cpara}}\n"
            scaled += 1
    if not found_cell:
        raise TrackingError(f"the netlist has no subcircuit {cell}")
    if scaled == 0:
        raise TrackingError(f"{cell} has no wiring capacitor")
    return "".join(lines), scaled


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    code = float(os.environ["SIGNOFF_CODE"])

    # scale the core's wiring
    text, scaled = tracking_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    netlist = folder / "tracking.spice"
    netlist.write_text(text)
    print(f"tracking: {scaled} wiring capacitors of {CELL} follow cap_cpara", file=sys.stderr)

    # convert
    deck = folder / "conversion.sp"
    text = power.deck_text(root / "benches" / "conversion.sp", root, folder, header, netlist)
    if text.count(".param code=2048\n") != 1:
        raise TrackingError("the conversion circuit has no single .param code=2048 line")
    deck.write_text(text.replace(".param code=2048\n", f".param code={code:g}\n"))
    conversion_error.print_report(conversion_error.report(power.run_ngspice(deck, folder / "conversion.log")))


if __name__ == "__main__":
    try:
        main()
    except (TrackingError, power.PowerError, conversion_error.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        sys.exit(1)
