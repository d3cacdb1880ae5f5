#!/usr/bin/env python3
"""Power of one conversion: the converter on transistors, then its logic alone."""

import os
import re
import subprocess
import sys
from pathlib import Path

import conversion_error
import logic_pwl

CONVERSION_START = 0.15e-6
CONVERSION_END = 5.75e-6
ANALOG = ["volts_vdda", "volts_vddd", "volts_vrefp", "amps_vdda", "amps_vddd", "amps_vrefp"]
CODE = ["valid"] + [f"code_bit{bit}" for bit in range(12)]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


class PowerError(Exception):
    pass


def values_of(text, names):
    try:
        return conversion_error.read_values(text, names)
    except conversion_error.MeasurementError as error:
        raise PowerError(str(error)) from None


def analog_power_uw(values):
    """Power delivered by the converter's supplies. A source that delivers power carries a negative current."""
    parts = {}
    for supply in ("vdda", "vddd", "vrefp"):
        volts, amps = values[f"volts_{supply}"], values[f"amps_{supply}"]
        if volts <= 0:
            raise PowerError(f"{supply} is at {volts} V")
        if amps >= 0:
            raise PowerError(f"{supply} delivers no power (current {amps} A)")
        parts[supply] = -volts * amps * 1e6
    return parts


def decision_points(text):
    """The decisions of the conversion, which starts at 150 ns in the converter run and in the logic run alike."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise PowerError(f"decision line {line!r} has no value")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise PowerError(f"decision line {line!r} is not numbers") from None
    if len(rows) < 2 or rows[0][0] > CONVERSION_START or rows[-1][0] < CONVERSION_END:
        raise PowerError("the decisions do not cover the conversion")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PowerError("the decision times run backwards")
    if rows[0][0] > 0:
        rows.insert(0, (0.0, rows[0][1]))
    return edges_only(rows)


def edges_only(points, step=1e-3):
    """The two ends of every move of the level, and the first and last points.

    Every time point of the converter's run would become a PWL breakpoint and
    force the logic run to as many time steps, so flat stretches and the points
    inside each move are dropped. A move becomes one straight edge."""
    kept = [points[0]]
    moving = False
    for index in range(1, len(points)):
        moved = abs(points[index][1] - points[index - 1][1]) > step
        if moved and not moving and points[index - 1] is not kept[-1]:
            kept.append(points[index - 1])
        if moving and not moved:
            kept.append(points[index - 1])
        moving = moved
    if points[-1] is not kept[-1]:
        kept.append(points[-1])
    return kept


def code_of(values):
    """The converter's code, read as the conversion bench reads it."""
    try:
        return conversion_error.code_of(values | {"vddd": values["volts_vddd"]})
    except conversion_error.MeasurementError as error:
        raise PowerError(str(error)) from None


def run_ngspice(deck, log):
    print(f"power: running {deck.name}", file=sys.stderr)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        raise PowerError(f"ngspice failed on {deck.name}, see {log}")
    return text


def inlined(text, root, depth=0):
    """The project's own includes read in, so that every $ROOT path is filled in."""
    if depth > 5:
        raise PowerError("includes nest deeper than five files")

    def expand(match):
        return inlined((root / match[1]).read_text(), root, depth + 1)

    return re.sub(r"(?m)^\.include\s+\$ROOT/(\S+)\s*$", expand, text).replace("$ROOT", str(root))


def deck_text(path, root, folder, header, netlist, replace=()):
    """A bench file made runnable: models and cells first, the project's paths filled in."""
    body = path.read_text().split("\n", 1)[1]
    for old, new in replace:
        if old not in body:
            raise PowerError(f"{path} has no {old!r}")
        body = body.replace(old, new)
    body = os.path.expandvars(inlined(body, root))
    cosim = root / "build" / "cosim" / "adc_ctrl.vvp"
    if str(cosim) in body:
        link = folder / "adc_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(cosim)
        body = body.replace(str(cosim), "./adc_ctrl.vvp")
    lines = [f"* {path.name} at {os.environ.get('SIGNOFF_CORNER', 'tt')}", f'.include "{header}"']
    lines += [f'.include "{netlist}"'] if netlist else []
    return "\n".join(lines) + "\n" + body


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # run the converter
    deck = folder / "conversion.sp"
    deck.write_text(deck_text(root / "benches" / "power.sp", root, folder, header, netlist))
    values = values_of(run_ngspice(deck, folder / "conversion.log"), ANALOG + CODE)
    analog = analog_power_uw(values)
    for supply, power in analog.items():
        print(f"{supply}_power_uw = {power:.3f}")

    # run the logic alone on the same decisions
    code = code_of(values)
    print(f"code = {code}")
    decisions = decision_points((folder / "decisions.txt").read_text())
    (folder / "decisions.inc").write_text(logic_pwl.pwl_source("vdec_wave", "dec_src", decisions, values["volts_vddd"]))
    logic_deck = folder / "logic.sp"
    logic_deck.write_text(deck_text(root / "benches" / "logic_power.sp", root, folder, header, None, [
        (".include $ROOT/build/logic/logic_dec.inc", f'.include "{folder / "decisions.inc"}"'),
        ("if number <> 2630", f"if number <> {code}"),
    ]))
    logic = values_of(run_ngspice(logic_deck, folder / "logic.log"), ["logic_power_uw"])["logic_power_uw"]
    if logic <= 0:
        raise PowerError(f"logic power is {logic} uW")
    print(f"logic_power_uw = {logic:.3f}")

    total = sum(analog.values()) + logic
    print(f"power_mw = {total / 1000:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, OSError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
