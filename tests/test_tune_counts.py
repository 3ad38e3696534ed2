import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "rtl"))
import tune_counts  # noqa: E402

SVH = os.path.join(os.path.dirname(__file__), "..", "rtl", "tune_counts.svh")

# cutoffs doubling with the code, so every midpoint is the code's cutoff times sqrt(2)
DOUBLING = [100.0 * 2**code for code in range(16)]


def test_midpoints_of_doubling_cutoffs():
    middles = tune_counts.midpoint_cutoffs(DOUBLING)
    for code, middle in enumerate(middles):
        assert middle == pytest.approx(DOUBLING[code] * math.sqrt(2))


def test_last_midpoint_takes_the_step_below():
    cutoffs = [100.0 + 10.0 * code for code in range(15)] + [300.0]
    assert tune_counts.midpoint_cutoffs(cutoffs)[15] == pytest.approx(300.0 * math.sqrt(300.0 / 240.0))


def test_count_of_a_known_midpoint():
    # ratio chosen so that target 0 (midpoint 141.42 Hz) needs exactly 100 periods; target 1
    # (244.95 Hz) then needs 57.7 and target 15 (1652.5 Hz) 8.56
    cutoffs = [100.0 * (code + 1) for code in range(16)]
    ratio = 2 * math.pi * 100.0 * math.sqrt(2) * 100 / 1.024e6
    halves = tune_counts.half_counts(cutoffs, ratio)
    assert halves[0] == 50
    assert halves[1] == 29
    assert halves[15] == 4


def test_count_ratio():
    assert tune_counts.count_ratio(2.0, 15.0, 36.0, 64.0) == pytest.approx(0.625)
    assert tune_counts.count_ratio(3.0, 10.0, 64.0, 36.0) == pytest.approx(0.625)


@pytest.mark.parametrize("cutoffs", [
    DOUBLING[:15],
    DOUBLING[:8] + [DOUBLING[6]] + DOUBLING[9:],
    [0.0] + DOUBLING[1:],
    [float("nan")] + DOUBLING[1:],
])
def test_garbled_cutoffs_fail(cutoffs):
    with pytest.raises(tune_counts.CountError):
        tune_counts.midpoint_cutoffs(cutoffs)


@pytest.mark.parametrize("values", [(0.0, 15.0, 35.0, 72.0), (2.0, -15.0, 35.0, 72.0),
                                    (2.0, 15.0, float("inf"), 72.0)])
def test_garbled_ratios_fail(values):
    with pytest.raises(tune_counts.CountError):
        tune_counts.count_ratio(*values)


def test_a_count_under_two_periods_fails():
    with pytest.raises(tune_counts.CountError):
        tune_counts.half_counts(DOUBLING, 1e-6)


def test_committed_table_is_the_generators(tmp_path):
    output = tmp_path / "tune_counts.svh"
    assert tune_counts.main(["--output", str(output)]) == 0
    with open(SVH) as committed:
        assert output.read_text() == committed.read()
