#!/usr/bin/env python3
"""Runs tune_ctrl through the OpenROAD flow and prints its slack, DRC and idle power as figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "tune_ctrl"

CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Rules of the KLayout deck that judge a whole chip (global density, coverage of 800 um
# windows). The block alone cannot meet them, since the chip's fill does.
CHIP_RULE = re.compile(r"global|chip area", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


def run(command, log, env):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:4]))} ... failed with {result.returncode}, see {log}")
    return log.read_text()


def number(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FlowError(f"no {what} in the report")
    return float(match.group(1))


def route_violations(logs):
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the router's metrics hold no DRC count")
    return int(metrics["detailedroute__route__drc_errors"])


def klayout_violations(reports):
    database = (reports / "6_drc.lyrdb").read_text()
    descriptions = dict(re.findall(r"<category>\s*<name>'?(.*?)'?</name>\s*<description>(.*?)</description>",
                                   database, re.S))
    found = re.findall(r"<item>.*?<category>'?(.*?)'?</category>", database, re.S)
    chip = [rule for rule in found if CHIP_RULE.search(descriptions.get(rule, ""))]
    return found, chip


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    for tool in ("make", "openroad", "klayout"):
        if not shutil.which(tool):
            print(f"{tool} is not installed", file=sys.stderr)
            return 1

    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / DESIGN
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    libraries = Path(flow_home) / "platforms" / PLATFORM / "lib"
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))

    try:
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
             "finish", "drc"], work / "flow.log", env)

        # Slack at each corner alone, with the 5% derate of the SDC
        setup, hold = {}, {}
        for corner, liberty in CORNERS.items():
            report = run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "report.tcl")], work / f"timing_{corner}.log",
                         dict(env, REPORT_KIND="timing", REPORT_LIBERTY=str(libraries / liberty),
                              REPORT_RESULTS=str(results)))
            setup[corner] = number(r"^worst slack max (\S+)", report, f"setup slack at {corner}")
            hold[corner] = number(r"^worst slack min (\S+)", report, f"hold slack at {corner}")
            print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
            print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        print(f"setup_slack_ns = {min(setup.values()):.4f}")
        print(f"hold_slack_ns = {min(hold.values()):.4f}")

        # Violations after routing, by the router and by the kit's KLayout deck
        print(f"drc_violations = {route_violations(logs)}")
        found, chip = klayout_violations(reports)
        print(f"klayout_block_violations = {len(found) - len(chip)}")
        print(f"klayout_chip_rule_violations = {len(chip)}")
        if chip:
            print(f"note: chip rules left to the chip's fill: {', '.join(sorted(set(chip)))}")

        # Idle power at the typical corner, from the flow's power report
        report = run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "report.tcl")], work / "power.log",
                     dict(env, REPORT_KIND="power", REPORT_LIBERTY=str(libraries / TYPICAL),
                          REPORT_RESULTS=str(results)))
        idle = report[report.index("idle"):]
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", idle, re.MULTILINE)
        gate = re.search(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+clock_gate$", idle, re.MULTILINE)
        if not total or not gate:
            raise FlowError("no idle power in the power report")
        print(f"idle_power_nw = {1e9 * float(total.group(4)):.2f}")
        print(f"leakage_nw = {1e9 * float(total.group(3)):.2f}")
        print(f"clock_gate_nw = {1e9 * float(gate.group(4)):.2f}")
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("note: LVS is not run, because the flow's make lvs fails as installed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
