#!/usr/bin/env python3
"""Performance table of the datasheet and the README, from a sign-off run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BEGIN = "<!-- performance table: written by scripts/datasheet_table.py, do not edit -->"
END = "<!-- end of performance table -->"
SIGNED = re.compile(r"^signed_error_lsb\s*=\s*(\S+)\s*$", re.M)

# Where each bench's figure comes from
SOURCES = {
    "conversion": "extracted core, other blocks schematic",
    "power": "extracted core, other blocks schematic, logic on the kit's cell netlists",
    "ramp_settling": "extracted core, other blocks schematic",
    "comparator_noise": "extracted core (.noise estimate)",
    "comparator_offset": "extracted core",
    "comparator_decision": "extracted core",
    "autozero_loop": "extracted core",
    "autozero_settling": "extracted core",
    "linearity": "model, blocks at each sample's seed",
    "model_agreement": "model against the extracted core",
    "logic_bench": "RTL",
    "logic_flow": "routed adc_ctrl",
}


class TableError(Exception):
    pass


def rows_of(config_paths):
    """Every [[spec]] row of the configurations and their includes, in order."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            visit(Path(name))
        for spec in data.get("spec", []):
            rows.append(spec)

    for path in config_paths:
        visit(Path(path))
    return rows


def values_of(folder):
    """Figures by row and corner from a run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise TableError(f"{path} has no row, where, value and unit columns")
    values = {}
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
        where = line["where"]
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        code = re.search(r"code=([0-9.]+)", where)
        values.setdefault(line["row"], []).append((corner, code[1] if code else None, value, where))
    return values


def statuses_of(folder):
    """signoff's own status of each row, keyed by the row's description."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: line {line!r} does not have eight columns")
        statuses[cells[0]] = cells[7]
    return statuses


def signed_error(folder, corner, code):
    """The signed code error of one conversion, from its post-processing log."""
    path = Path(folder) / "spec" / "conversion" / f"{corner}_code_{code}" / "post.log"
    try:
        found = SIGNED.findall(path.read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if len(found) != 1:
        raise TableError(f"{path} does not give one signed error")
    return float(found[0])


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}" if abs(value) < 0.01 else f"{value:.3f}"


def worst_sample(spec, samples):
    """The worst of a row's mismatch samples, against the side that its limit bounds."""
    if len(samples) != len({where for _, where in samples}):
        raise TableError(f"row {spec['name']} gives one sample twice")
    pick = max if "max" in spec else min
    value, where = pick(samples, key=lambda sample: sample[0])
    return f"{number(value)} (worst of {len(samples)} samples, sample {where.rsplit(' ', 1)[1]})"


def limit_of(spec):
    unit = spec.get("unit", "")
    if "max" in spec and "min" in spec:
        return f"{spec['min']} to {spec['max']} {unit}"
    if "max" in spec:
        return f"at most {spec['max']} {unit}"
    if "min" in spec:
        return f"at least {spec['min']} {unit}"
    raise TableError(f"row {spec['name']} has no limit")


def cell_of(folder, spec, entries, corner):
    """The text of one row at one corner."""
    here = [entry for entry in entries if entry[0] == corner]
    if not here:
        return ""
    if spec["figure"].startswith("conversion."):
        parts = []
        for _, code, value, _ in sorted(here, key=lambda entry: float(entry[1])):
            parts.append(f"{code}: {signed_error(folder, corner, code):+.2f}")
        return ", ".join(parts)
    if spec["figure"].startswith("model_agreement."):
        return ", ".join(f"{code}: {value:g}" for _, code, value, _ in sorted(here, key=lambda entry: float(entry[1])))
    samples = [(value, where) for _, _, value, where in here if re.search(r" sample \d+$", where)]
    if samples:
        return worst_sample(spec, samples)
    parts = []
    for _, _, value, where in here:
        note = where.split(",", 1)[1].strip() if "," in where else ""
        parts.append(f"{number(value)}" + (f" ({note})" if note else ""))
    return ", ".join(parts)


def table_rows(folders, config_paths):
    rows = []
    for folder, config in zip(folders, config_paths):
        values = values_of(folder)
        statuses = statuses_of(folder)
        for spec in rows_of([config]):
            name = spec["name"]
            bench = spec["figure"].split(".", 1)[0]
            if bench not in SOURCES:
                raise TableError(f"row {name}: no source is known for bench {bench}")
            status = statuses.get(spec.get("about", ""), "")
            if not status:
                raise TableError(f"row {name} is not in {folder}/spec/table.md")

            # Kind models calls every netlist a schematic, so the source column says what was simulated.
            status = status.replace(" on the schematic", "")
            entries = values.get(name, [])
            cells = [cell_of(folder, spec, entries, corner) for corner in CORNERS]
            title = name + (" (stretch)" if spec.get("stretch") else "")
            if folder is not folders[0]:
                title = f"{Path(config).stem}: {title}"
            rows.append([title, limit_of(spec), *cells, SOURCES[bench], status])
    return rows


HEADER = ["Row", "Limit", *CORNERS, "Source", "Status"]


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def rst(rows):
    lines = [".. Written by scripts/datasheet_table.py from a sign-off run; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the README must hold the table's begin and end markers once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + block + END + tail


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "CONFIG"), required=True,
                        help="a sign-off out folder and its configuration")
    parser.add_argument("--rst", required=True)
    parser.add_argument("--readme", required=True)
    options = parser.parse_args(argv)
    try:
        rows = table_rows([folder for folder, _ in options.run], [config for _, config in options.run])
        readme = Path(options.readme)
        readme.write_text(replace_block(readme.read_text(), markdown(rows)))
        Path(options.rst).write_text(rst(rows))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote {len(rows)} rows to {options.rst} and {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
