#!/usr/bin/env python3
"""Model parameters from the block runs."""

import math
import re
import subprocess
import sys
from pathlib import Path

import conversion_error
import power

GROUPS = 16
SEGMENTS = 16
LSB = conversion_error.LSB
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# Instants of benches/column_sweep.sp
SWEEP_AUTOZERO = 149e-9
SWEEP_BEFORE_SH = 449e-9
SWEEP_AFTER_SH = 495e-9
SWEEP_START = 500e-9
SWEEP_END = 1500e-9
SWEEP_SETTLED = 1599e-9
SWEEP_LEAST_SPAN = 0.9
BEND_POINTS = 41
COLUMN_BEND_POINTS = 61

# Instants and window of benches/column_trip.sp
TRIP_AUTOZERO = 269e-9
TRIP_FIRST_STROBE = 870e-9
TRIP_PERIOD = 100e-9
TRIP_READ = 45e-9
TRIP_STEPS = 16
TRIP_ABOVE = 800e-6
TRIP_BELOW = 240e-6

# Each step is read 1 ns before, at the strobe 50 ns after, and settled 190 ns after
STEP_BEFORE = -1e-9
STEP_STROBE = 50e-9
STEP_SETTLED = 190e-9

# Solver line of benches/column_linearity.sp and its fallback
KLU_OPTION = ".option klu method=trap"
SPARSE_OPTION = ".option method=trap"

# Instants of benches/column_linearity.sp
# The sweep is read from 5 ns into the ramp, because the first nanosecond
# carries a start transient of about 12 uV that would tilt the end-point line.
COLUMN_AUTOZERO = 9e-9
COLUMN_SWEEP_START = 350e-9
COLUMN_SWEEP_END = 1345e-9
COLUMN_COARSE_STEP = 1560e-9
COLUMN_TAP_STEP = 1860e-9
COLUMN_NAMES = ["a", "plates", "xcomparator.inp", "xcomparator.inn", "xcomparator.out1", "xcomparator.out2"]


class BlockError(Exception):
    pass


def read_table(text, names):
    """Columns of an ngspice wrdata file with its header, by name."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BlockError("the table has fewer than two rows")
    header = lines[0].split()
    if header[0] != "time":
        raise BlockError(f"the table's first column is {header[0]!r}, not time")
    missing = [name for name in names if name not in header]
    if missing:
        raise BlockError("the table has no column " + ", ".join(missing))
    columns = {name: [] for name in header}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header) or not all(NUMBER.fullmatch(word) for word in words):
            raise BlockError(f"table row {line.strip()!r} is not {len(header)} numbers")
        for name, word in zip(header, words):
            value = float(word)
            if not math.isfinite(value):
                raise BlockError(f"table row {line.strip()!r} holds {word}")
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BlockError("the table's time does not rise")
    return columns


def at(table, name, time):
    """One column at one instant, linear between rows."""
    times = table["time"]
    if not times[0] <= time <= times[-1]:
        raise BlockError(f"{time:.4g} s is outside the table's {times[0]:.4g} to {times[-1]:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    share = (time - times[low]) / (times[high] - times[low])
    values = table[name]
    return values[low] + share * (values[high] - values[low])


def interpolate(points, x):
    """Linear interpolation on (x, y) points sorted by x."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BlockError(f"{x:.6g} is outside the points")


def bank_and_ladder(values):
    """Group, unit and segment values from the bank and ladder run."""
    groups = [values[f"c_group{k}"] for k in range(1, GROUPS + 1)]
    unit = values["c_unit"]
    segments = [values[f"r_segment{k}"] for k in range(1, SEGMENTS + 1)]
    if min(groups + [unit]) <= 0:
        raise BlockError("a bank capacitance is not positive")
    if min(segments) <= 0:
        raise BlockError("a ladder segment is not positive")
    return {"c_group": groups, "c_unit": unit, "r_segment": segments}


def bends(table, a_autozero, start, end, swept, bank, points=BEND_POINTS):
    """C_p, the INP gain and both bends from a sweep of A downwards from start to end.

    swept is the bank capacitance on the swept plates. The end-point lines over
    the sweep carry the linear parts (C_A and the INP gain), so both bends are
    zero at the start and at the end of the sweep."""
    rows = [index for index, time in enumerate(table["time"]) if start <= time <= end]
    if len(rows) < points:
        raise BlockError(f"the sweep has {len(rows)} rows, fewer than {points}")
    rise = [table["a"][index] - a_autozero for index in rows]
    plates = [table["plates"][index] for index in rows]
    inp = [table["xcomparator.inp"][index] for index in rows]
    span = rise[0] - rise[-1]
    if span < SWEEP_LEAST_SPAN:
        raise BlockError(f"the sweep moved A by {span:.4f} V only")
    if plates[0] - plates[-1] <= 0:
        raise BlockError("the plates did not fall")

    # full scale: the end-point step of A over the plates' swing
    a_per_plate = span / (plates[0] - plates[-1])
    c_a = swept / a_per_plate
    c_p = c_a - sum(bank["c_group"]) - bank["c_unit"]
    if c_p <= 0:
        raise BlockError(f"C_p is {c_p:.4g} F")
    inp_gain = (inp[0] - inp[-1]) / span
    if not 0.5 < inp_gain <= 1:
        raise BlockError(f"the INP gain is {inp_gain:.4f}")

    # bends against the end-point lines, on an even grid of A - A_az
    a_bend = sorted((r, r - (rise[0] + a_per_plate * (p - plates[0]))) for r, p in zip(rise, plates))
    inp_bend = sorted((r, v - (inp[0] + inp_gain * (r - rise[0]))) for r, v in zip(rise, inp))
    low, high = rise[-1], rise[0]
    grid = [low + (high - low) * k / (points - 1) for k in range(points - 1)] + [high]
    return {
        "c_p": c_p,
        "c_a": c_a,
        "inp_gain": inp_gain,
        "a_bend": [(x, interpolate(a_bend, x)) for x in grid],
        "inp_bend": [(x, interpolate(inp_bend, x)) for x in grid],
        "a_per_plate": a_per_plate,
        "plate_end": plates[-1],
        "rise_end": rise[-1],
    }


def sweep_parameters(table, bank):
    """Injection, C_p, INP gain and both bends from the column sweep, with every group swept."""
    a_autozero = at(table, "a", SWEEP_AUTOZERO)
    sweep = bends(table, a_autozero, SWEEP_START, SWEEP_END, sum(bank["c_group"]), bank)
    sweep["a_autozero"] = a_autozero
    sweep["sh_injection"] = at(table, "a", SWEEP_AFTER_SH) - at(table, "a", SWEEP_BEFORE_SH)

    # trip estimate from the settled end, for the window of the trip run
    end_rise = at(table, "a", SWEEP_SETTLED) - a_autozero
    end_input = at(table, "xcomparator.inp", SWEEP_SETTLED) - at(table, "xcomparator.inn", SWEEP_SETTLED)
    sweep["trip_estimate"] = end_rise - end_input / sweep["inp_gain"]
    return sweep


def trip_window(sweep):
    """Plate levels of the trip run: from TRIP_ABOVE above the estimate to TRIP_BELOW below."""
    start = sweep["plate_end"] + (sweep["trip_estimate"] + TRIP_ABOVE - sweep["rise_end"]) / sweep["a_per_plate"]
    step = (TRIP_ABOVE + TRIP_BELOW) / TRIP_STEPS / sweep["a_per_plate"]
    return start, step


def trip_offset(table, vddd, inp_gain, inp_bend):
    """Offset at INP from the first step that the latch reads as crossed."""
    a_autozero = at(table, "a", TRIP_AUTOZERO)
    rises, crossed = [], []
    for step in range(TRIP_STEPS):
        strobe = TRIP_FIRST_STROBE + step * TRIP_PERIOD
        rises.append(at(table, "a", strobe) - a_autozero)
        try:
            crossed.append(conversion_error.logic_level(at(table, "dec_l", strobe + TRIP_READ), vddd, f"decision {step + 1}"))
        except conversion_error.MeasurementError as error:
            raise BlockError(str(error)) from None
    if any(later >= earlier for earlier, later in zip(rises, rises[1:])):
        raise BlockError("A did not fall at every step of the trip run")
    if 1 not in crossed:
        raise BlockError("no step of the trip run was read as crossed")
    first = crossed.index(1)
    if first == 0:
        raise BlockError("the first step of the trip run was already crossed")
    if 0 in crossed[first:]:
        raise BlockError("the trip run's decisions went back to not crossed")
    trip = 0.5 * (rises[first - 1] + rises[first])
    return -(inp_gain * trip + interpolate(inp_bend, trip)), trip


def step_residuals(table, coarse_step, tap_step):
    """Share of a coarse step and of a tap step left at the strobe, at the comparator input."""
    def output(time):
        return at(table, "xcomparator.out1", time) - at(table, "xcomparator.out2", time)

    def difference(time):
        return at(table, "xcomparator.inp", time) - at(table, "xcomparator.inn", time)

    tap_before, tap_strobe, tap_settled = (tap_step + offset for offset in (STEP_BEFORE, STEP_STROBE, STEP_SETTLED))
    tap_size = difference(tap_before) - difference(tap_settled)
    preamp_gain = (output(tap_before) - output(tap_settled)) / tap_size
    if abs(preamp_gain) < 2:
        raise BlockError(f"the preamplifier gain is {preamp_gain:.3f}")
    tap = (output(tap_strobe) - output(tap_settled)) / (output(tap_before) - output(tap_settled))

    # the coarse step overdrives the preamplifier, so it is referred by the tap step's gain
    coarse_before, coarse_strobe, coarse_settled = (coarse_step + offset for offset in (STEP_BEFORE, STEP_STROBE, STEP_SETTLED))
    coarse_size = difference(coarse_before) - difference(coarse_settled)
    coarse = (output(coarse_strobe) - output(coarse_settled)) / preamp_gain / coarse_size
    for name, share in (("tap", tap), ("coarse", coarse)):
        if not -1 < share < 1:
            raise BlockError(f"the {name} step leaves {share:.3f} of itself at the strobe")
    return {"coarse_residual": coarse, "tap_residual": tap, "preamp_gain": preamp_gain}


def column_parameters(table, bank):
    """C_p, the INP gain, both bends and both residuals from the run of benches/column_linearity.sp.

    Groups 2 to 16 are swept, group 1 makes the measured steps."""
    a_autozero = at(table, "a", COLUMN_AUTOZERO)
    parameters = bends(table, a_autozero, COLUMN_SWEEP_START, COLUMN_SWEEP_END, sum(bank["c_group"][1:]), bank,
                       COLUMN_BEND_POINTS)
    parameters.update(step_residuals(table, COLUMN_COARSE_STEP, COLUMN_TAP_STEP))
    return parameters


def parameter_lines(parameters):
    """The model's parameter file."""
    lines = [f"vrefp {parameters['vrefp']:.9e}", f"vrefn {parameters['vrefn']:.9e}"]
    lines += [f"c_group{k + 1} {value:.9e}" for k, value in enumerate(parameters["c_group"])]
    lines += [f"c_unit {parameters['c_unit']:.9e}", f"c_p {parameters['c_p']:.9e}"]
    lines += [f"r_segment{k + 1} {value:.9e}" for k, value in enumerate(parameters["r_segment"])]
    for name in ("sh_injection", "inp_gain", "offset", "coarse_residual", "tap_residual"):
        lines.append(f"{name} {parameters[name]:.9e}")
    lines += [f"a_bend {x:.9e} {value:.9e}" for x, value in parameters["a_bend"]]
    lines += [f"inp_bend {x:.9e} {value:.9e}" for x, value in parameters["inp_bend"]]
    return "\n".join(lines) + "\n"


def read_parameter_lines(text):
    """A model parameter file read back: scalars by name, the bends as point lists."""
    scalars = {}
    bends = {"a_bend": [], "inp_bend": []}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if not all(NUMBER.fullmatch(word) for word in words[1:]):
            raise BlockError(f"parameter line {line.strip()!r} is not a name and numbers")
        values = [float(word) for word in words[1:]]
        if words[0] in bends and len(values) == 2:
            bends[words[0]].append(tuple(values))
        elif words[0] not in bends and len(values) == 1 and words[0] not in scalars:
            scalars[words[0]] = values[0]
        else:
            raise BlockError(f"parameter line {line.strip()!r} is not understood")
    needed = ["inp_gain", "coarse_residual", "tap_residual"]
    missing = [name for name in needed if name not in scalars] + [name for name, points in bends.items() if len(points) < 2]
    if missing:
        raise BlockError("the parameters have no " + ", ".join(missing))
    for name, points in bends.items():
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise BlockError(f"{name} is not in rising order")
    return scalars | bends


def bend_difference(reference, other):
    """Largest difference of two bends on the reference's points that both cover.

    Each bend is first taken against its own end-point line over the common
    range, because a linear part moves every transition in proportion and drops
    out of an end-point fit."""
    low = max(reference[0][0], other[0][0])
    high = min(reference[-1][0], other[-1][0])
    points = [x for x, _ in reference if low <= x <= high]
    if len(points) < 3:
        raise BlockError("the two bends share fewer than three points")
    low, high = points[0], points[-1]

    def against_line(bend):
        start, end = interpolate(bend, low), interpolate(bend, high)
        return [interpolate(bend, x) - start - (end - start) * (x - low) / (high - low) for x in points]

    return max(abs(a - b) for a, b in zip(against_line(reference), against_line(other)))


def agreement(reference, other):
    """Differences of other's bends (in LSB at A) and residuals from reference's."""
    return {
        "a_bend_difference_lsb": bend_difference(reference["a_bend"], other["a_bend"]) / LSB,
        "inp_bend_difference_lsb": bend_difference(reference["inp_bend"], other["inp_bend"]) / (reference["inp_gain"] * LSB),
        "coarse_residual_difference": other["coarse_residual"] - reference["coarse_residual"],
        "tap_residual_difference": other["tap_residual"] - reference["tap_residual"],
    }


def deck_param(path, name):
    """One .param value of a project deck."""
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*({NUMBER.pattern})\s*$", Path(path).read_text())
    if not match:
        raise BlockError(f"{path} has no .param {name}")
    return float(match[1])


def run_block(root, folder, header, netlist, name, replace=()):
    """Run one block deck of benches/ in the run folder and return its log."""
    deck = folder / f"{name}.sp"
    try:
        deck.write_text(power.deck_text(root / "benches" / f"{name}.sp", root, folder, header, netlist, replace))
        return power.run_ngspice(deck, folder / f"{name}.log")
    except power.PowerError as error:
        raise BlockError(str(error)) from None


def values_of(text, names):
    try:
        return conversion_error.read_values(text, names)
    except conversion_error.MeasurementError as error:
        raise BlockError(str(error)) from None


def bank_ladder_run(root, folder, header, netlist):
    names = [f"c_group{k}" for k in range(1, GROUPS + 1)] + ["c_unit"] + [f"r_segment{k}" for k in range(1, SEGMENTS + 1)]
    return bank_and_ladder(values_of(run_block(root, folder, header, netlist, "bank_ladder"), names))


def column_run(root, folder, header, netlist, bank):
    """Bends and residuals of one column, in one run of benches/column_linearity.sp.

    KLU finds the starting point of a few mismatch samples singular (three of
    200 with one bank unit missing), where the sparse solver converges, so such
    a run is repeated once with the sparse solver."""
    try:
        run_block(root, folder, header, netlist, "column_linearity")
    except BlockError as error:
        print(f"column_blocks: {error}; running it again with the sparse solver", file=sys.stderr)
        run_block(root, folder, header, netlist, "column_linearity", [(KLU_OPTION, SPARSE_OPTION)])
    return column_parameters(read_table((folder / "column_linearity.txt").read_text(), COLUMN_NAMES), bank)


def extract(root, folder, header, netlist, vddd):
    """Every model parameter from the block runs at this corner."""
    parameters = {"vrefp": deck_param(root / "benches" / "vrefp.inc", "vrefp"), "vrefn": 0.0}
    parameters.update(bank_ladder_run(root, folder, header, netlist))

    # sweep A for the injection, C_p, the INP gain and both bends
    run_block(root, folder, header, netlist, "column_sweep")
    sweep_names = ["a", "plates", "xcomparator.inp", "xcomparator.inn"]
    sweep = sweep_parameters(read_table((folder / "column_sweep.txt").read_text(), sweep_names), parameters)
    parameters.update(sweep)

    # trip on unit-sized steps with the strobe running
    start, step = trip_window(sweep)
    run_block(root, folder, header, netlist, "column_trip", [(".param start=0.01 step=50u", f".param start={start:.9e} step={step:.9e}")])
    trip_table = read_table((folder / "column_trip.txt").read_text(), ["a", "dec_l"])
    parameters["offset"], parameters["trip"] = trip_offset(trip_table, vddd, sweep["inp_gain"], sweep["inp_bend"])

    # a coarse step and a tap step, each ending at the comparator's balance
    # The column run places the groups as adc_ctrl does in scan 1 and resolves
    # the strobe instant, so its residuals are the ones the linearity bench uses too.
    column = column_run(root, folder, header, netlist, parameters)
    parameters.update({name: column[name] for name in ("coarse_residual", "tap_residual", "preamp_gain")})
    return parameters


def figures(parameters):
    """The extracted parameters as figures, in the units of their names."""
    lines = [f"vrefp_v = {parameters['vrefp']:.5f}"]
    lines += [f"c_group{k + 1}_ff = {value * 1e15:.4f}" for k, value in enumerate(parameters["c_group"])]
    lines += [f"c_unit_ff = {parameters['c_unit'] * 1e15:.4f}", f"c_p_ff = {parameters['c_p'] * 1e15:.2f}"]
    lines += [f"r_segment{k + 1}_ohm = {value:.2f}" for k, value in enumerate(parameters["r_segment"])]
    lines += [
        f"sh_injection_uv = {parameters['sh_injection'] * 1e6:.2f}",
        f"inp_gain = {parameters['inp_gain']:.5f}",
        f"offset_uv = {parameters['offset'] * 1e6:.2f}",
        f"trip_uv = {parameters['trip'] * 1e6:.2f}",
        f"a_bend_lsb = {max(abs(value) for _, value in parameters['a_bend']) / LSB:.3f}",
        f"inp_bend_uv = {max(abs(value) for _, value in parameters['inp_bend']) * 1e6:.2f}",
        f"coarse_residual = {parameters['coarse_residual']:.6f}",
        f"tap_residual = {parameters['tap_residual']:.6f}",
        f"preamp_gain = {parameters['preamp_gain']:.3f}",
    ]
    return lines


def harness(root):
    path = root / "build" / "model" / "model_harness"
    if not path.is_file():
        raise BlockError(f"{path} is missing, run make model")
    return path


def model_code(root, parameter_file, difference, reset_level):
    """The model's code for one difference in volts."""
    done = subprocess.run(
        [str(harness(root)), f"+column_parameters={parameter_file}", f"+reset_level={reset_level:.9g}", f"+difference={difference:.12g}"],
        capture_output=True, text=True)
    match = re.search(r"(?m)^model_code = (\d+)$", done.stdout)
    if done.returncode != 0 or not match:
        raise BlockError(f"the model harness failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return int(match[1])


def model_transitions(root, parameter_file, reset_level, path, resolution):
    """Run the transition search of the model harness into path."""
    done = subprocess.run(
        [str(harness(root)), f"+column_parameters={parameter_file}", f"+reset_level={reset_level:.9g}",
         f"+transitions={path}", f"+lsb={LSB:.12g}", f"+resolution={resolution:g}"],
        capture_output=True, text=True)
    if done.returncode != 0 or not Path(path).is_file():
        raise BlockError(f"the model harness failed: {(done.stdout + done.stderr).strip()[-400:]}")
