#!/usr/bin/env python3
"""adc_ctrl testbench in Icarus and Verilator, as sign-off figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/adc_ctrl.sv", "tb/adc_ctrl_tb.sv"]
COUNT = re.compile(r"^(failures|unknown_outputs|codes_checked)\s*=\s*(\d+)\s*$", re.M)


class BenchError(Exception):
    pass


def counts_of(text, simulator):
    """The testbench's closing counts. A run that did not reach them did not pass."""
    found = {}
    for name, value in COUNT.findall(text):
        if name in found:
            raise BenchError(f"{simulator}: {name} printed twice")
        found[name] = int(value)
    missing = [name for name in ("failures", "unknown_outputs", "codes_checked") if name not in found]
    if missing:
        raise BenchError(f"{simulator}: the testbench did not print {', '.join(missing)}")
    if found["codes_checked"] == 0:
        raise BenchError(f"{simulator}: the testbench checked no code")
    return found


def run(command, log, cwd):
    print(f"logic_bench: {' '.join(command)}", file=sys.stderr)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return text


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "work" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(root / name) for name in SOURCES]

    # run Icarus
    run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), *sources], folder / "icarus_build.log", folder)
    icarus = counts_of(run(["vvp", "-n", str(folder / "tb.vvp")], folder / "icarus.log", folder), "icarus")

    # run Verilator
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", "1",
         "--top-module", "adc_ctrl_tb", "-Mdir", str(folder / "verilator"), *sources], folder / "verilator_build.log", folder)
    verilator = counts_of(run([str(folder / "verilator" / "Vadc_ctrl_tb")], folder / "verilator.log", folder), "verilator")

    print(f"icarus_failures = {icarus['failures']}")
    print(f"verilator_failures = {verilator['failures']}")
    print(f"unknown_outputs = {icarus['unknown_outputs']}")
    print(f"codes_checked = {icarus['codes_checked']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
