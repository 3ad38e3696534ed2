#!/usr/bin/env python3
"""Runs tune_ctrl through the OpenROAD flow and prints its slack, DRC and idle power as figures."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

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


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def number(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{len(matches)} lines of {what} in the report, not one")
    return float(matches[0])


def slacks(report):
    """Worst setup and hold slack in ns from report_worst_slack."""
    return (number(rf"^worst slack max {NUMBER}$", report, "setup slack"),
            number(rf"^worst slack min {NUMBER}$", report, "hold slack"))


def idle_power(report):
    """Total, leakage and clock gate power in W from the idle power report."""
    sections = re.split(r"^idle$", report, flags=re.MULTILINE)
    if len(sections) != 2:
        raise FlowError("the power report has no single idle section")
    idle = sections[1]
    columns = r"\s+".join([NUMBER] * 4)
    total = re.findall(rf"^Total\s+{columns}\s+[\d.]+%$", idle, re.MULTILINE)
    gate = re.findall(rf"^\s*{columns}\s+clock_gate\s*$", idle, re.MULTILINE)
    if len(total) != 1 or len(gate) != 1:
        raise FlowError("no single Total row and clock_gate row in the idle power report")
    internal, switching, leakage, power = map(float, total[0])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - power) > 1e-3 * power:
        raise FlowError(f"the idle power's Total row does not add up: {total[0]}")
    return {"idle": power, "leakage": leakage, "clock_gate": float(gate[0][3])}


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"the router's metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the router's metrics hold no DRC count: {count!r}")
    return count


def klayout_violations(path):
    """Rule of every violation in a KLayout report database, an item counted by its multiplicity,
    and those of them that judge a whole chip."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a KLayout report database: {error}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError(f"{path} is not a whole KLayout report database")

    descriptions = {}
    for category in categories.iter("category"):
        descriptions[category.findtext("name", "").strip("'")] = category.findtext("description", "")

    found = []
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"a violation of {rule!r}, which the database does not list")
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowError(f"a violation of {rule} with multiplicity {multiplicity!r}")
        found += [rule] * int(multiplicity)
    chip = [rule for rule in found if CHIP_RULE.search(descriptions[rule])]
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
            setup[corner], hold[corner] = slacks(report)
            print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
            print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
        print(f"setup_slack_ns = {min(setup.values()):.4f}")
        print(f"hold_slack_ns = {min(hold.values()):.4f}")

        # Violations after routing, by the router and by the kit's KLayout deck
        print(f"drc_violations = {route_violations(logs / '5_2_route.json')}")
        found, chip = klayout_violations(reports / "6_drc.lyrdb")
        print(f"klayout_block_violations = {len(found) - len(chip)}")
        print(f"klayout_chip_rule_violations = {len(chip)}")
        if chip:
            print(f"note: chip rules left to the chip's fill: {', '.join(sorted(set(chip)))}")

        # Idle power at the typical corner, from the flow's power report
        report = run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "report.tcl")], work / "power.log",
                     dict(env, REPORT_KIND="power", REPORT_LIBERTY=str(libraries / TYPICAL),
                          REPORT_RESULTS=str(results)))
        power = idle_power(report)
        print(f"idle_power_nw = {1e9 * power['idle']:.2f}")
        print(f"leakage_nw = {1e9 * power['leakage']:.2f}")
        print(f"clock_gate_nw = {1e9 * power['clock_gate']:.2f}")
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("note: LVS is not run, because the flow's make lvs fails as installed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
