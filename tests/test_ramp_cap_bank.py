"""Capacitor bank generator tests"""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_cap_bank", ROOT / "scripts" / "gen_cap_bank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_unit_count_and_groups():
    print("test_ramp_cap_bank: counting units per bottom plate")
    text = load_generator().build().render()
    bottoms = re.findall(r"cap_cmim\.sym\} (-?\d+) (-?\d+) ", text)
    assert len(bottoms) == 257
    labels = dict(re.findall(r"lab_pin\.sym\} (-?\d+ -?\d+) 0 0 \{name=l\d+ lab=(\w+)\}", text))
    counts = {}
    for x, y in bottoms:
        net = labels[f"{x} {int(y) + 30}"]
        counts[net] = counts.get(net, 0) + 1
    assert counts == {**{f"B{k}": 16 for k in range(1, 17)}, "BU": 1}


def test_every_unit_is_single():
    print("test_ramp_cap_bank: checking m=1 and the unit size")
    text = load_generator().build().render()
    units = [line for line in text.splitlines() if "cap_cmim.sym" in line]
    assert all(" m=1 " in line for line in units)
    assert all("w=3.6e-6 l=3.6e-6" in line for line in units)


def test_port_order():
    print("test_ramp_cap_bank: checking the port order")
    text = load_generator().build().render()
    ports = re.findall(r"iopin\.sym\} .* lab=(\w+)\}", text)
    assert ports == ["A"] + [f"B{k}" for k in range(1, 17)] + ["BU", "VSSA"]


def test_committed_schematic_is_current():
    print("test_ramp_cap_bank: comparing with xschem/cap_bank.sch")
    text = load_generator().build().render()
    assert (ROOT / "xschem" / "cap_bank.sch").read_text() == text
