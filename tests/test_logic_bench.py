"""Closing counts of the adc_ctrl testbench."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_counts_are_read():
    counts = logic_bench.counts_of((CASES / "logic_bench_done.log").read_text(), "icarus")
    assert counts == {"codes_checked": 226, "failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("name", ["logic_bench_cut.log", "logic_bench_empty.log"])
def test_incomplete_run_fails(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counts_of((CASES / name).read_text(), "icarus")
