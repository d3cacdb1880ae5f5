"""Drawn core's wiring on the kit's capacitor corner."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import tracking_conversion  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_only_the_core_is_scaled():
    text, scaled = tracking_conversion.tracking_netlist(read("tracking_netlist.spice"))
    assert scaled == 2
    assert "C0 A VSSA {31.4f*cap_cpara}\n" in text
    assert "C1 INP VSSA {2.5e-15*cap_cpara}\n" in text
    assert "C0 IBP VSSA 5f\n" in text
    assert "X0 INP A VSSA VSSA sg13_hv_nmos w=1u l=0.45u\n" in text


def test_garbled_capacitor_fails():
    with pytest.raises(tracking_conversion.TrackingError):
        tracking_conversion.tracking_netlist(read("tracking_netlist_garbled.spice"))


def test_core_without_wiring_fails():
    with pytest.raises(tracking_conversion.TrackingError):
        tracking_conversion.tracking_netlist(read("tracking_netlist_no_wiring.spice"))


def test_missing_core_fails():
    with pytest.raises(tracking_conversion.TrackingError):
        tracking_conversion.tracking_netlist(read("tracking_netlist.spice").replace("comparator_core", "other"))
