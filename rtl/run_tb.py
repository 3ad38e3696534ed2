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
    for figure in ("failures", "cases"):
        if not re.search(rf"^{figure} = \d+$", run.stdout, re.MULTILINE):
            print(f"the testbench printed no {figure}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
