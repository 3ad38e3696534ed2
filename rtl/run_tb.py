#!/usr/bin/env python3
"""Compiles and runs the tune_ctrl testbench in Icarus and passes its figures on."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path(__file__).resolve().parent
# The testbench goes first, so that its timescale covers the design too
SOURCES = [RTL / "tune_ctrl_tb.sv", RTL / "tune_ctrl.sv"]
FIGURES = ("failures", "cases", "not_nearest")


class ReportError(ValueError):
    pass


def read_figures(text):
    """The testbench's closing figures, each printed exactly once. Every failed check prints a
    FAIL line, so their count must equal the failures figure."""
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"the testbench printed {name} {len(values)} times, not once")
        figures[name] = int(values[0])
    printed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if printed != figures["failures"]:
        raise ReportError(f"{printed} FAIL lines against failures = {figures['failures']}")
    if figures["cases"] == 0:
        raise ReportError("the testbench ran no case")
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", RTL.parent / "build" / "rtl"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tune_ctrl_tb.vvp"

    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), "-o", str(image), *map(str, SOURCES)],
                                 capture_output=True, text=True)
    sys.stdout.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        print(f"iverilog failed with {compile_run.returncode}", file=sys.stderr)
        return 1

    # -n keeps vvp from waiting at an interactive prompt if the bench stops
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"vvp failed with {run.returncode}", file=sys.stderr)
        return 1

    # A run that ends without its figures did not finish
    try:
        read_figures(run.stdout)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
