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
    assert tune_counts.count_ratio(2.0, 15.0, 1.0, 1.0, 36.0, 64.0) == pytest.approx(0.625)
    assert tune_counts.count_ratio(3.0, 10.0, 1.0, 1.0, 64.0, 36.0) == pytest.approx(0.625)
    # Ct' = Ct / 0.8 and a secant Gm at half the small-signal one each raise the count
    assert tune_counts.count_ratio(2.0, 15.0, 0.8, 0.5, 36.0, 64.0) == pytest.approx(0.625 / 0.8 / 0.5)


def test_count_at_code_8_of_the_replica_note():
    # At code 8's own cutoff (about 737 Hz at tt) the replica note's example gives T of about
    # 186 us, about 190 periods, from 4 Ct' / Gm with Gm = 451 nS and Ct' = 20.95 pF
    ratio = tune_counts.count_ratio(tune_counts.THRESHOLD_RATIO, tune_counts.CT_PF, tune_counts.RAMP_RATIO,
                                    tune_counts.COMPRESSION, tune_counts.C1_PF, tune_counts.C2_PF)
    periods = tune_counts.REFERENCE_HZ * ratio / (2 * math.pi * 737.0)
    assert periods == pytest.approx(190, abs=2)
    assert periods / tune_counts.REFERENCE_HZ == pytest.approx(186e-6, rel=0.015)


def test_default_constants_are_the_replica_figures():
    assert tune_counts.THRESHOLD_RATIO == 2.0
    assert tune_counts.CT_PF == 20.0
    assert tune_counts.CT_PF / tune_counts.RAMP_RATIO == pytest.approx(20.94, abs=0.01)
    assert tune_counts.COMPRESSION == pytest.approx(451.4 / 463.4, abs=1e-3)


@pytest.mark.parametrize("cutoffs", [
    DOUBLING[:15],
    DOUBLING[:8] + [DOUBLING[6]] + DOUBLING[9:],
    [0.0] + DOUBLING[1:],
    [float("nan")] + DOUBLING[1:],
])
def test_garbled_cutoffs_fail(cutoffs):
    with pytest.raises(tune_counts.CountError):
        tune_counts.midpoint_cutoffs(cutoffs)


@pytest.mark.parametrize("values", [(0.0, 15.0, 0.955, 0.974, 35.0, 72.0),
                                    (2.0, -15.0, 0.955, 0.974, 35.0, 72.0),
                                    (2.0, 15.0, 0.955, 0.974, float("inf"), 72.0),
                                    (2.0, 20.0, 0.0, 0.974, 35.0, 72.0),
                                    # Ct'/Ct and small-signal over secant Gm given inverted
                                    (2.0, 20.0, 1 / 0.955, 0.974, 35.0, 72.0),
                                    (2.0, 20.0, 0.955, 1 / 0.974, 35.0, 72.0)])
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
