"""Readers of the datasheet plots."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import plot_conversion  # noqa: E402
import plot_noise  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_density_reads_known_points():
    points = plot_noise.read_density(read("noise_density.txt"))
    assert points == [(1e3, 3e-7), (1e4, 1e-7), (1e5, 3e-8)]


def test_garbled_density_fails():
    with pytest.raises(plot_noise.NoiseError):
        plot_noise.read_density(read("noise_density_garbled.txt"))


def test_backwards_density_fails():
    with pytest.raises(plot_noise.NoiseError):
        plot_noise.read_density(read("noise_density_backwards.txt"))


def test_empty_density_fails():
    with pytest.raises(plot_noise.NoiseError):
        plot_noise.read_density("")


def test_corner_comes_from_the_run_folder():
    assert plot_conversion.corner_of("build/spec/conversion/ss_hot_code_1075/run.log") == "ss_hot"
    assert plot_conversion.corner_of("build/spec/conversion/tt_code_21/run.log") == "tt"
    assert plot_conversion.corner_of("build/spec/conversion/ff_cold_code_4070.0/run.log") == "ff_cold"


def test_unnamed_run_folder_fails():
    with pytest.raises(ValueError):
        plot_conversion.corner_of("build/spec/conversion/tt/run.log")
