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
    shares = column_blocks.step_residuals(step_table())
    assert shares["tap_residual"] == pytest.approx(0.01, abs=1e-9)
    assert shares["coarse_residual"] == pytest.approx(0.0008, abs=1e-9)
    assert shares["preamp_gain"] == pytest.approx(-16.5, rel=1e-9)


@pytest.mark.parametrize("case", [{"preamp_gain": -1.0}, {"tap_share": 1.5}])
def test_implausible_steps_fail(case):
    with pytest.raises(column_blocks.BlockError):
        column_blocks.step_residuals(step_table(**case))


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
