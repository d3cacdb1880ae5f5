"""Slack, violations and strobe gate arrivals from the OpenROAD flow's reports."""

import re
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s+(max|min)\s*$")
CORNER = re.compile(r"^Corner:\s+(\S+)\s*$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
GATE_HEADER = re.compile(r"^strobe gate at corner (\S+)$")
GATE_CELL = re.compile(r"^gate (\S+) (\S+)$")
GATE_PIN = re.compile(r"^(clock|data) pin (\S+)$")
NUMBER = r"(-?\d+\.\d+|---)"
ARRIVAL = re.compile(rf"^\((\S+) ([\^v])\) r {NUMBER}:{NUMBER} f {NUMBER}:{NUMBER}$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def path_slacks(text, corner, name="report"):
    """Slack of every path in a report_checks listing, by path type."""
    slacks = {"max": [], "min": []}
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.M)[1:]
    if not blocks:
        raise ReportError(f"{name}: no timing path")
    for number, block in enumerate(blocks, 1):
        lines = block.splitlines()
        types = [match.group(1) for match in map(PATH_TYPE.match, lines) if match]
        corners = [match.group(1) for match in map(CORNER.match, lines) if match]
        found = [(match.group(1), match.group(2)) for match in map(SLACK.match, lines) if match]
        stray = [line for line in lines if "slack" in line and not SLACK.match(line)]

        # Check each path before taking its slack
        if len(types) != 1 or len(found) != 1 or stray:
            raise ReportError(f"{name}: path {number} has no single path type and slack line")
        if corners != [corner]:
            raise ReportError(f"{name}: path {number} is not at corner {corner}")
        figure, verdict = found[0]
        if figure.startswith("-") != (verdict == "VIOLATED"):
            raise ReportError(f"{name}: path {number} has slack {figure} marked {verdict}")
        slacks[types[0]].append(float(figure))

    for kind in slacks:
        if not slacks[kind]:
            raise ReportError(f"{name}: no {kind} path")
    return slacks


def worst_slacks(path, corner):
    """Worst setup and hold slack in ns of one corner's report."""
    slacks = path_slacks(read(path), corner, str(path))
    return min(slacks["max"]), min(slacks["min"])


def route_violations(path):
    """Violations left by detailed routing and antenna nets, from its log."""
    text = read(path)
    drc, antenna, done = None, None, False
    for line in text.splitlines():
        if "Number of violations" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise ReportError(f"{path}: unread line '{line.strip()}'")
            drc, done = int(match.group(1)), False
        elif ROUTE_DONE.match(line):
            done = drc is not None
        elif "net violations" in line:
            match = ANTENNA_COUNT.match(line)
            if not match:
                raise ReportError(f"{path}: unread line '{line.strip()}'")
            antenna = int(match.group(1))
    if drc is None or not done:
        raise ReportError(f"{path}: detailed routing did not finish")
    if antenna is None:
        raise ReportError(f"{path}: no antenna check after routing")
    return drc, antenna


def rise_arrivals(lines, pin, name):
    """Rise and fall arrivals (min, max) at a pin, launched by the rising clock edge."""
    found = [ARRIVAL.match(line) for line in lines]
    if not all(found):
        raise ReportError(f"{name}: unread arrival line at {pin}")
    rising = [match for match in found if match.group(1) == "clk" and match.group(2) == "^"]
    if len(rising) != 1:
        raise ReportError(f"{name}: no single arrival from the rising edge of clk at {pin}")
    values = [None if text == "---" else float(text) for text in rising[0].groups()[2:]]
    return {"rise": (values[0], values[1]), "fall": (values[2], values[3])}


def strobe_gate_arrivals(path, corner):
    """Earliest search and latest rising clk in ns at the strobe gate of one corner."""
    name = str(path)
    lines = [line.strip() for line in read(path).splitlines() if line.strip()]
    if not lines:
        raise ReportError(f"{name}: empty report")

    # Check the header and the gate
    header = GATE_HEADER.match(lines[0])
    if not header or header.group(1) != corner:
        raise ReportError(f"{name}: not a strobe gate report of corner {corner}")
    if len(lines) < 2 or not GATE_CELL.match(lines[1]):
        raise ReportError(f"{name}: no gate line")

    # Split the arrival lines by pin
    sections = {}
    current = None
    for line in lines[2:]:
        match = GATE_PIN.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise ReportError(f"{name}: {current} pin given twice")
            sections[current] = (match.group(2), [])
        elif current is None:
            raise ReportError(f"{name}: unread line '{line}'")
        else:
            sections[current][1].append(line)
    if set(sections) != {"clock", "data"}:
        raise ReportError(f"{name}: no clock and data pin")

    # Take the latest rise of clk and the earliest edge of search
    clock = rise_arrivals(sections["clock"][1], sections["clock"][0], name)
    data = rise_arrivals(sections["data"][1], sections["data"][0], name)
    clock_latest = clock["rise"][1]
    if clock_latest is None:
        raise ReportError(f"{name}: clk does not rise at the clock pin")
    data_earliest = [edge[0] for edge in data.values() if edge[0] is not None]
    if not data_earliest:
        raise ReportError(f"{name}: search does not arrive at the data pin")
    return min(data_earliest), clock_latest
