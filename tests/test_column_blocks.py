"""Model parameters from the block runs."""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import column_blocks  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
GROUPS = [320e-15] * 16
BANK = {"c_group": GROUPS, "c_unit": 20e-15, "r_segment": [4e3] * 16}


def read(name, names=("a", "xcomparator.inp")):
    print(f"test_column_blocks: reading {name}")
    return column_blocks.read_table((CASES / name).read_text(), list(names))


def test_table_reads_by_name():
    table = read("model_table.txt")
    assert table["a"] == [0.61, 0.62, 0.66]
    assert column_blocks.at(table, "xcomparator.inp", 2e-9) == pytest.approx(1.23, abs=1e-12)


@pytest.mark.parametrize("name", ["model_table_garbled.txt", "model_table_backwards.txt", "model_table_cut.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(column_blocks.BlockError):
        read(name)


def test_missing_column_fails():
    with pytest.raises(column_blocks.BlockError):
        read("model_table.txt", ["a", "xcomparator.inn"])


def test_instant_outside_the_table_fails():
    with pytest.raises(column_blocks.BlockError):
        column_blocks.at(read("model_table.txt"), "a", 4e-9)


def sweep_table(injection=100e-6, a_per_plate=0.95, gain=0.9, a_bend=-200e-6, inp_bend=-500e-6, inn_shift=150e-6):
    """A column sweep with known parts, on the instants of the sweep deck."""
    a_autozero, reset, vrefp = 0.61, 1.6, 1.05
    held = reset - a_autozero + injection
    end = held - a_per_plate * vrefp
    table = {name: [] for name in ("time", "a", "plates", "xcomparator.inp", "xcomparator.inn")}
    for step in range(1601):
        time = step * 1e-9
        if time < 160e-9:
            rise, plates = 0.0, vrefp
        elif time <= 450e-9:
            rise, plates = reset - a_autozero, vrefp
        elif time <= 500e-9:
            rise, plates = held, vrefp
        else:
            plates = vrefp * max(0.0, 1500e-9 - time) / 1000e-9
            rise = held - a_per_plate * (vrefp - plates)
        share = min(max((rise - end) / (held - end), 0.0), 1.0) if time > 450e-9 else 0.0
        shape = math.sin(math.pi * share)
        table["time"].append(time)
        table["plates"].append(plates)
        table["a"].append(a_autozero + rise + a_bend * shape)
        table["xcomparator.inp"].append(1.2 + gain * (rise + a_bend * shape) + inp_bend * shape)
        table["xcomparator.inn"].append(1.2 + inn_shift)
    return table


def test_sweep_gives_known_parameters():
    sweep = column_blocks.sweep_parameters(sweep_table(), BANK)
    assert sweep["sh_injection"] == pytest.approx(100e-6, abs=1e-9)
    assert sweep["c_p"] == pytest.approx(5.12e-12 / 0.95 - 5.14e-12, rel=1e-6)
    assert sweep["inp_gain"] == pytest.approx(0.9, abs=1e-9)
    assert min(value for _, value in sweep["a_bend"]) == pytest.approx(-200e-6, rel=0.01)
    assert max(value for _, value in sweep["a_bend"]) == pytest.approx(0.0, abs=1e-12)
    assert min(value for _, value in sweep["inp_bend"]) == pytest.approx(-500e-6, rel=0.01)
    assert sweep["trip_estimate"] == pytest.approx(150e-6 / 0.9, abs=1e-9)


def test_short_sweep_fails():
    with pytest.raises(column_blocks.BlockError):
        column_blocks.sweep_parameters(sweep_table(a_per_plate=0.5), BANK)


def test_bank_larger_than_the_swing_allows_fails():
    with pytest.raises(column_blocks.BlockError):
        column_blocks.sweep_parameters(sweep_table(a_per_plate=0.999), BANK)


def trip_table(first_crossed, vddd=1.2, back=None, level=None):
    """A staircase of 50 uV steps from 300 uV, read as crossed from one step on."""
    table = {"time": [], "a": [], "dec_l": []}
    for step in range(600):
        time = step * 5e-9
        index = int((time - 800e-9) // 100e-9) if time >= 800e-9 else -1
        rise = 300e-6 - 50e-6 * index if index >= 0 else (350e-6 if time > 400e-9 else 0.0)
        strobe = int((time - 850e-9) // 100e-9) if time >= 850e-9 else -1
        decided = strobe >= first_crossed and strobe != back
        volts = vddd if decided else 0.0
        if level is not None and strobe == first_crossed:
            volts = level
        table["time"].append(time)
        table["a"].append(0.61 + rise)
        table["dec_l"].append(volts)
    return table


def test_trip_gives_known_offset():
    bend = [(-1.0, 0.0), (2.0, 0.0)]
    offset, trip = column_blocks.trip_offset(trip_table(7), 1.2, 0.9, bend)
    assert trip == pytest.approx(-25e-6, abs=1e-9)
    assert offset == pytest.approx(0.9 * 25e-6, abs=1e-10)


@pytest.mark.parametrize("case", [{"first_crossed": 99}, {"first_crossed": 0}, {"first_crossed": 7, "back": 9},
                                  {"first_crossed": 7, "level": 0.6}])
def test_trip_without_a_clean_crossing_fails(case):
    with pytest.raises(column_blocks.BlockError):
        column_blocks.trip_offset(trip_table(**case), 1.2, 0.9, [(-1.0, 0.0), (2.0, 0.0)])


def step_table(tap_share=0.01, coarse_share=0.0008, preamp_gain=-16.5):
    """Preamplifier output and inputs at the instants of the step deck."""
    def difference(time):
        if time < 500e-9:
            return 58e-3
        if time < 1100e-9:
            return 0.15e-3 if time < 900e-9 else 3.65e-3
        return 0.15e-3

    table = {name: [] for name in ("time", "xcomparator.inp", "xcomparator.inn", "xcomparator.out1", "xcomparator.out2")}
    for step in range(1301):
        time = step * 1e-9
        settled = preamp_gain * difference(time)
        output = settled
        if 500e-9 <= time < 700e-9:
            output = settled + preamp_gain * coarse_share * (58e-3 - 0.15e-3)
        if 1100e-9 <= time < 1300e-9:
            output = settled + preamp_gain * tap_share * 3.5e-3
        if time >= 1200e-9 or 600e-9 <= time < 700e-9:
            output = settled
        table["time"].append(time)
        table["xcomparator.inp"].append(1.2 + difference(time))
        table["xcomparator.inn"].append(1.2)
        table["xcomparator.out1"].append(1.0 + output / 2)
        table["xcomparator.out2"].append(1.0 - output / 2)
    return table


def test_steps_give_known_residuals():
    shares = column_blocks.step_residuals(step_table(), 500e-9, 1100e-9)
    assert shares["tap_residual"] == pytest.approx(0.01, abs=1e-9)
    assert shares["coarse_residual"] == pytest.approx(0.0008, abs=1e-9)
    assert shares["preamp_gain"] == pytest.approx(-16.5, rel=1e-9)


@pytest.mark.parametrize("case", [{"preamp_gain": -1.0}, {"tap_share": 1.5}])
def test_implausible_steps_fail(case):
    with pytest.raises(column_blocks.BlockError):
        column_blocks.step_residuals(step_table(**case), 500e-9, 1100e-9)


def test_bank_with_a_dead_group_fails():
    values = {f"c_group{k}": 320e-15 for k in range(1, 17)} | {"c_unit": 20e-15}
    values |= {f"r_segment{k}": 4e3 for k in range(1, 17)}
    assert column_blocks.bank_and_ladder(values)["c_group"][0] == 320e-15
    values["c_group3"] = 0.0
    with pytest.raises(column_blocks.BlockError):
        column_blocks.bank_and_ladder(values)


def test_deck_parameter_is_read_and_a_missing_one_fails(tmp_path):
    deck = tmp_path / "deck.inc"
    deck.write_text(".param vrefp=1.05220\n")
    assert column_blocks.deck_param(deck, "vrefp") == 1.0522
    with pytest.raises(column_blocks.BlockError):
        column_blocks.deck_param(deck, "col_reset_target")


def harness(*arguments, parameters="model_ideal.txt"):
    path = ROOT / "build" / "model" / "model_harness"
    assert path.is_file(), "build the model harness first (make model)"
    done = subprocess.run([str(path), f"+column_parameters={CASES / parameters}", "+reset_level=1.6", *arguments],
                          capture_output=True, text=True, check=True)
    return done.stdout


@pytest.mark.parametrize("code", [0, 15, 16, 255, 256, 555, 2047, 2048, 4094])
def test_ideal_model_converts_the_bin_centre(code):
    print(f"test_column_blocks: converting {code} on the ideal model")
    assert f"model_code = {code}\n" in harness(f"+difference={(code + 0.5) / 4096!r}")


def test_ideal_model_clamps_the_top():
    assert "model_code = 4095\n" in harness(f"+difference={4100.5 / 4096!r}")


def test_tap_residual_keeps_a_fine_step_that_barely_crossed():
    # Fine step 2 crosses 31.9 LSB by 0.1 LSB. Half of the 16 LSB step left at
    # the strobe reads it as not crossed, and the unit scan then crosses at once.
    difference = f"+difference={31.9 / 4096!r}"
    assert "model_code = 31\n" in harness(difference)
    assert "model_code = 32\n" in harness(difference, parameters="model_tap_residual.txt")


def column_table(a_per_plate=0.89, gain=0.93, a_bend=150e-6, inp_bend=-600e-6, coarse_share=0.0014, tap_share=0.006,
                 preamp_gain=-16.5):
    """A run of the column deck with known parts: a sweep of groups 2 to 16, then a coarse and a tap step."""
    a_autozero, top, bottom = 0.61, 0.995, -0.0101
    coarse_at, tap_at = column_blocks.COLUMN_COARSE_STEP, column_blocks.COLUMN_TAP_STEP
    coarse_size, tap_size = 62e-3, 3.9e-3
    table = {name: [] for name in ["time"] + column_blocks.COLUMN_NAMES}
    for step in range(2061):
        time = step * 1e-9
        start, end = column_blocks.COLUMN_SWEEP_START, column_blocks.COLUMN_SWEEP_END
        share = min(max((time - start) / (end - start), 0.0), 1.0)
        if time < 30e-9:
            rise = 0.0
        elif time <= end:
            rise = top + (bottom - top) * share
        elif time < coarse_at:
            rise = coarse_size if time >= coarse_at - 200e-9 else bottom
        elif time < tap_at - 100e-9:
            rise = 0.0
        else:
            rise = tap_size if time < tap_at else 0.0
        plates = 0.03 + rise / a_per_plate
        shape = math.sin(math.pi * share) if start <= time <= end else 0.0
        settled = preamp_gain * gain * rise
        output = settled
        if coarse_at <= time < coarse_at + 100e-9:
            output += preamp_gain * gain * coarse_share * coarse_size
        if tap_at <= time < tap_at + 100e-9:
            output += preamp_gain * gain * tap_share * tap_size
        table["time"].append(time)
        table["a"].append(a_autozero + rise + a_bend * shape)
        table["plates"].append(plates)
        table["xcomparator.inp"].append(1.2 + gain * (rise + a_bend * shape) + inp_bend * shape)
        table["xcomparator.inn"].append(1.2)
        table["xcomparator.out1"].append(1.0 + output / 2)
        table["xcomparator.out2"].append(1.0 - output / 2)
    return table


def test_column_run_gives_known_parameters():
    column = column_blocks.column_parameters(column_table(), BANK)
    assert column["c_p"] == pytest.approx(15 * 320e-15 / 0.89 - 5.14e-12, rel=1e-6)
    assert column["inp_gain"] == pytest.approx(0.93, abs=1e-9)
    assert max(value for _, value in column["a_bend"]) == pytest.approx(150e-6, rel=0.01)
    assert min(value for _, value in column["inp_bend"]) == pytest.approx(-600e-6, rel=0.01)
    assert column["coarse_residual"] == pytest.approx(0.0014, abs=1e-9)
    assert column["tap_residual"] == pytest.approx(0.006, abs=1e-9)
    assert len(column["a_bend"]) == column_blocks.COLUMN_BEND_POINTS


@pytest.mark.parametrize("case", [{"a_per_plate": 0.999}, {"preamp_gain": -1.0}, {"tap_share": 1.5}])
def test_implausible_column_run_fails(case):
    with pytest.raises(column_blocks.BlockError):
        column_blocks.column_parameters(column_table(**case), BANK)


def test_column_run_with_too_few_sweep_rows_fails():
    table = column_table()
    keep = [index for index, time in enumerate(table["time"])
            if not column_blocks.COLUMN_SWEEP_START < time < column_blocks.COLUMN_SWEEP_END or index % 20 == 0]
    with pytest.raises(column_blocks.BlockError):
        column_blocks.column_parameters({name: [values[k] for k in keep] for name, values in table.items()}, BANK)


def test_parameter_file_reads_back():
    parameters = column_blocks.read_parameter_lines((CASES / "model_ideal.txt").read_text())
    assert parameters["inp_gain"] == 0.97
    assert parameters["c_group1"] == 320e-15
    assert parameters["a_bend"] == [(-0.1, 0.0), (1.1, 0.0)]


@pytest.mark.parametrize("change", [("inp_gain 0.97", "inp_gain 0.97 1"), ("inp_gain 0.97", "inp_gain nine"),
                                    ("inp_gain 0.97\n", ""), ("a_bend 1.1 0\n", ""), ("a_bend 1.1 0", "a_bend -0.2 0"),
                                    ("offset 0", "offset 0\noffset 0")])
def test_garbled_parameter_file_fails(change):
    text = (CASES / "model_ideal.txt").read_text()
    assert change[0] in text
    with pytest.raises(column_blocks.BlockError):
        column_blocks.read_parameter_lines(text.replace(change[0], change[1], 1))


def bend(bump, slope=0.0, low=-0.01, high=0.99, points=41):
    xs = [low + (high - low) * k / (points - 1) for k in range(points)]
    return [(x, bump * math.sin(math.pi * (x - low) / (high - low)) + slope * x) for x in xs]


def test_bend_difference_ignores_a_linear_part():
    assert column_blocks.bend_difference(bend(100e-6), bend(100e-6, slope=50e-6)) == pytest.approx(0.0, abs=1e-12)


def test_bend_difference_is_known_in_both_orders():
    assert column_blocks.bend_difference(bend(100e-6), bend(-50e-6)) == pytest.approx(150e-6, rel=1e-9)
    assert column_blocks.bend_difference(bend(-50e-6), bend(100e-6)) == pytest.approx(150e-6, rel=1e-9)


def test_bends_without_common_points_fail():
    with pytest.raises(column_blocks.BlockError):
        column_blocks.bend_difference(bend(100e-6), bend(100e-6, low=1.5, high=2.5))


def test_agreement_in_lsb_at_a():
    reference = {"a_bend": bend(0.0), "inp_bend": bend(0.0), "inp_gain": 0.5, "coarse_residual": 0.001, "tap_residual": 0.005}
    other = {"a_bend": bend(column_blocks.LSB), "inp_bend": bend(column_blocks.LSB), "inp_gain": 0.9,
             "coarse_residual": 0.0015, "tap_residual": 0.004}
    differences = column_blocks.agreement(reference, other)
    assert differences["a_bend_difference_lsb"] == pytest.approx(1.0, rel=1e-9)
    assert differences["inp_bend_difference_lsb"] == pytest.approx(2.0, rel=1e-9)
    assert differences["coarse_residual_difference"] == pytest.approx(0.0005, abs=1e-12)
    assert differences["tap_residual_difference"] == pytest.approx(-0.001, abs=1e-12)


def agreement_script(*names):
    print(f"test_column_blocks: comparing {' with '.join(names)}")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "column_agreement.py"), *[str(CASES / name) for name in names]],
                          capture_output=True, text=True)


def test_agreement_script_prints_known_differences():
    done = agreement_script("column_agreement_reference.txt", "column_agreement_other.txt")
    assert done.returncode == 0
    assert "a_bend_difference_lsb = 0.5000\n" in done.stdout
    assert "inp_bend_difference_lsb = 1.0000\n" in done.stdout
    assert "coarse_residual_difference = +0.000500\n" in done.stdout
    assert "tap_residual_difference = -0.000500\n" in done.stdout


@pytest.mark.parametrize("names", [("column_agreement_reference.txt", "none.txt"),
                                   ("column_agreement_reference.txt", "model_table.txt"),
                                   ("model_ideal.txt", "column_agreement_other.txt")])
def test_agreement_script_fails_on_a_missing_or_unfit_file(names):
    assert agreement_script(*names).returncode == 1


def test_column_run_falls_back_to_the_sparse_solver_once(monkeypatch, tmp_path):
    calls = []

    def run_block(root, folder, header, netlist, name, replace=()):
        calls.append(list(replace))
        if len(calls) == 1:
            raise column_blocks.BlockError("ngspice failed on column_linearity.sp")
        return ""

    monkeypatch.setattr(column_blocks, "run_block", run_block)
    monkeypatch.setattr(column_blocks, "read_table", lambda text, names: {"table": True})
    monkeypatch.setattr(column_blocks, "column_parameters", lambda table, bank: {"ok": table["table"]})
    (tmp_path / "column_linearity.txt").write_text("")
    assert column_blocks.column_run(tmp_path, tmp_path, "h", "n", {}) == {"ok": True}
    assert calls == [[], [(column_blocks.KLU_OPTION, column_blocks.SPARSE_OPTION)]]


def test_column_run_fails_when_the_sparse_solver_fails_too(monkeypatch, tmp_path):
    def run_block(root, folder, header, netlist, name, replace=()):
        raise column_blocks.BlockError("ngspice failed on column_linearity.sp")

    monkeypatch.setattr(column_blocks, "run_block", run_block)
    with pytest.raises(column_blocks.BlockError):
        column_blocks.column_run(tmp_path, tmp_path, "h", "n", {})
