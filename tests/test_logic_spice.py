"""Tests of the cell-level SPICE writer."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_spice  # noqa: E402


def write_toy(tmp_path, netlist="logic_netlist.json"):
    output = tmp_path / "toy.spice"
    status = logic_spice.main(
        [str(CASES / netlist), str(CASES / "logic_cells.spice"), str(output), "--top", "toy"])
    return status, output


def test_pins_follow_subcircuit_order(tmp_path):
    status, output = write_toy(tmp_path)
    assert status == 0
    lines = output.read_text().splitlines()
    cells = {line.split()[-1] + ":" + line.split()[1]: line.split() for line in lines if line.startswith("X")}

    # Check the flop with its continued pin line and the NAND with Y first
    flops = [words for key, words in cells.items() if key.startswith("cellx_dff")]
    assert sorted(words[1:-1] for words in flops) == [
        ["q0", "clock", "mid", "reset_n", "VDDD", "VSSD"],
        ["q1", "clock", "q0", "reset_n", "VDDD", "VSSD"],
    ]
    nand = [words for key, words in cells.items() if key.startswith("cellx_nand2")][0]
    assert nand[1:-1] == ["mid", "a", "q0", "VDDD", "VSSD"]


def test_ports_listed_msb_first(tmp_path):
    status, output = write_toy(tmp_path)
    assert status == 0
    text = output.read_text()
    header = text[text.index(".subckt"):text.index("\nX")].replace("\n+", " ").split()
    assert header == [".subckt", "toy", "a", "clock", "reset_n", "q1", "q0", "VDDD", "VSSD"]


def test_unconnected_input_fails(tmp_path):
    status, output = write_toy(tmp_path, "logic_netlist_unconnected.json")
    assert status == 1
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    status, output = write_toy(tmp_path, "logic_netlist_garbled.json")
    assert status == 1
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    status, output = write_toy(tmp_path, "logic_netlist_absent.json")
    assert status == 1


def test_unknown_cell_fails():
    design = json.loads((CASES / "logic_netlist.json").read_text())
    design["modules"]["toy"]["cells"]["u_nand"]["type"] = "cellx_nor2"
    pins = logic_spice.read_subckt_pins(CASES / "logic_cells.spice")
    with pytest.raises(logic_spice.NetlistError, match="cellx_nor2"):
        logic_spice.build_netlist(design, pins, "toy")


def test_shared_port_net_fails():
    design = json.loads((CASES / "logic_netlist.json").read_text())
    design["modules"]["toy"]["ports"]["q"]["bits"] = [5, 5]
    pins = logic_spice.read_subckt_pins(CASES / "logic_cells.spice")
    with pytest.raises(logic_spice.NetlistError, match="share one net"):
        logic_spice.build_netlist(design, pins, "toy")
