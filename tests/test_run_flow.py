# The flow_* cases without a suffix are the reports of `signoff sim signoff/mahogany.toml
# tune_flow --corner tt --samples 0 -j 1` with the logic of 35e81f6, copied unchanged.
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "rtl", "flow"))
import run_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# slack

def test_slack_of_the_routed_block():
    assert run_flow.slacks(read("flow_timing_slow.log")) == (487.4465, 0.28)
    assert run_flow.slacks(read("flow_timing_fast.log")) == (488.0982, 0.1184)


def test_negative_slack_keeps_its_sign():
    text = read("flow_timing_slow.log").replace("worst slack max 487.4465", "worst slack max -3.2100")
    text = text.replace("worst slack min 0.2800", "worst slack min -0.0500")
    assert run_flow.slacks(text) == (-3.21, -0.05)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 487.4465\n", ""),
    ("worst slack min 0.2800\n", ""),
    ("worst slack max 487.4465", "worst slack max 487.44.65"),
    ("worst slack min 0.2800", "worst slack min nan"),
    ("worst slack min 0.2800", "worst slack min 0.2800\nworst slack min 0.1000"),
])
def test_garbled_slack_fails(old, new):
    text = read("flow_timing_slow.log")
    assert old in text
    with pytest.raises(run_flow.FlowError):
        run_flow.slacks(text.replace(old, new))


# idle power

def test_idle_power_of_the_routed_block():
    power = run_flow.idle_power(read("flow_power.log"))
    assert power == {"idle": 5.8015e-08, "leakage": 4.1411e-08, "clock_gate": 1.6984e-08}


@pytest.mark.parametrize("old, new", [
    ("idle\n", ""),
    ("idle\n", "idle\nidle\n"),
    ("Total                1.6604e-08", "Total                2.6604e-08"),
    ("Total                1.6604e-08 0.0000e+00 4.1411e-08", "Total                1.6604e-08 -1.0000e-09 4.2411e-08"),
    (" clock_gate", ""),
    ("4.1411e-08 5.8015e-08 100.0%", "4.1411e-08"),
])
def test_garbled_power_report_fails(old, new):
    text = read("flow_power.log")
    assert old in text
    with pytest.raises(run_flow.FlowError):
        run_flow.idle_power(text.replace(old, new))


def test_truncated_power_report_fails():
    text = read("flow_power.log")
    with pytest.raises(run_flow.FlowError):
        run_flow.idle_power(text[:text.index("Total")])


# router

def test_route_violations_of_the_routed_block():
    # the last iteration's count, not the first one's 91
    assert run_flow.route_violations(case("flow_route.json")) == 0


def test_route_violations_counted(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(read("flow_route.json").replace('"detailedroute__route__drc_errors": 0',
                                                    '"detailedroute__route__drc_errors": 3'))
    assert run_flow.route_violations(path) == 3


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 0,', ""),
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'),
    ('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": -1'),
    ("}", ""),
])
def test_garbled_route_metrics_fail(tmp_path, old, new):
    text = read("flow_route.json")
    assert old in text
    path = tmp_path / "route.json"
    path.write_text(text.replace(old, new))
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(OSError):
        run_flow.route_violations(tmp_path / "5_2_route.json")


# KLayout deck

def test_klayout_violations_of_the_routed_block():
    found, chip = run_flow.klayout_violations(case("flow_drc.lyrdb"))
    assert len(found) == 15
    assert sorted(chip) == sorted(found)
    assert "M1.j/k" in chip and "TM2.c/d" in chip


def test_block_violations_apart_from_chip_rules():
    found, chip = run_flow.klayout_violations(case("flow_drc_block.lyrdb"))
    assert sorted(found) == ["Act.a", "Act.a", "M1.j/k"]
    assert chip == ["M1.j/k"]


def test_truncated_klayout_database_fails(tmp_path):
    text = read("flow_drc.lyrdb")
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(run_flow.FlowError):
        run_flow.klayout_violations(path)


@pytest.mark.parametrize("old, new", [
    ("<category>'Act.a'</category>", "<category>'Act.z'</category>"),
    ("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
    ("<items>", "<other>"),
])
def test_garbled_klayout_database_fails(tmp_path, old, new):
    text = read("flow_drc_block.lyrdb")
    assert old in text
    if new == "<other>":
        text = text.replace("</items>", "</other>")
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text.replace(old, new))
    with pytest.raises(run_flow.FlowError):
        run_flow.klayout_violations(path)


def test_missing_klayout_database_fails(tmp_path):
    with pytest.raises(OSError):
        run_flow.klayout_violations(tmp_path / "6_drc.lyrdb")
