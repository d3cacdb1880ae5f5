"""Known answers of the logic power bench's charge measurement."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_power.sp"

# 1 uA through 1.2 MOhm and one 1 pC triangle every 100 ns at 1.2 V: 13.2 uW
LOADS = """vsupply vddd 0 1.2
rleak vddd 0 1.2meg
ispike vddd 0 pwl(0 0 {spikes})
"""
KNOWN_UW = 13.2


def measurement(text):
    """The integrator, the window and the power measure of the bench."""
    circuit = re.search(r"^\* Charge drawn from VDDD.*?^\.option [^\n]*$", text, re.M | re.S)
    measure = re.search(r"^let charge_start = 0$.*?^  quit 1\nend$", text, re.M | re.S)
    if not circuit or not measure:
        raise ValueError("the bench has no charge integrator or no power measure")
    return circuit[0], measure[0]


def spikes():
    corners = []
    for cycle in range(58):
        start = 60 + 100 * cycle
        corners.append(f"{start}n 0 {start + 0.1:.1f}n 10m {start + 0.2:.1f}n 0")
    return " ".join(corners)


def run(tmp_path, text):
    circuit, measure = measurement(text)
    deck = tmp_path / "charge.sp"
    deck.write_text("* charge measurement\n" + LOADS.format(spikes=spikes()) + circuit + "\n.control\n"
                    + "save charge vddd\ntran 2n 5.8u 0 10n\nlet last = length(time) - 1\n"
                    + measure + '\necho "logic_power_uw = $&logic_power_uw"\n.endc\n.end\n')
    print(f"test_logic_power: running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"^logic_power_uw = (\S+)", done.stdout, re.M)
    return done.returncode, float(found[-1]) if found else None


def test_known_load_gives_known_power(tmp_path):
    status, power = run(tmp_path, BENCH.read_text())
    assert status == 0
    assert power == pytest.approx(KNOWN_UW, rel=0.005)


def test_swapped_integrator_fails(tmp_path):
    text = BENCH.read_text().replace("fcharge charge 0 vsupply", "fcharge 0 charge vsupply")
    status, power = run(tmp_path, text)
    assert status != 0
    assert power is None


def test_bench_without_integrator_fails():
    text = BENCH.read_text().replace("* Charge drawn from VDDD", "* Charge")
    with pytest.raises(ValueError):
        measurement(text)


def test_bench_points_at_window_ends():
    text = BENCH.read_text()
    assert re.search(r"^vwindow window 0 pwl\(0 0 150n 0 5750n 0\)$", text, re.M)
    assert "find v(charge) at=150n" in text
    assert "find v(charge) at=5750n" in text
