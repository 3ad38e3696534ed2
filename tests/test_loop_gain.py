import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / 'benches')]

import loop_gain  # noqa: E402
from model import ModelError  # noqa: E402

F = np.logspace(0, 8, 161)


def two_pole(gain, first, second):
    s = 1j * F
    return gain / ((1 + s / first) * (1 + s / second))


def injections(forward, source, load):
    """vx, vy and ix of the two injections for a driver -forward*v behind source into load."""
    ratio = source / load
    vx = np.ones_like(F, dtype=complex)
    vy = -(forward + ratio) * vx
    node = 1 / (1 / load + (1 + forward) / source)
    return vx, vy, node / load


def test_loop_gain_recovers_a_loaded_loop():
    forward = two_pole(1e3, 100.0, 1e5)
    source = 1e6 / (1 + 1j * F / 1e4)
    load = 2e6 * np.ones_like(F)
    expected = forward * load / (source + load)
    assert np.allclose(loop_gain.loop_gain(*injections(forward, source, load)), expected, rtol=1e-9)


def test_margins_of_two_poles():
    # with the second pole at the crossover of the first, the margin is 45 degrees
    gain = two_pole(1e3, 10.0, 1e4)
    dc_db, crossover, margin = loop_gain.margins(F, gain)
    assert dc_db == pytest.approx(60.0, abs=0.05)
    assert crossover == pytest.approx(7.86e3, rel=0.02)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(crossover / 1e4)), abs=0.5)


def test_margins_tell_a_lower_margin_from_a_higher():
    low = loop_gain.margins(F, two_pole(1e3, 10.0, 5e3))[2]
    high = loop_gain.margins(F, two_pole(1e3, 10.0, 5e4))[2]
    assert low < 40 < 75 < high


def test_margins_refuse_positive_feedback():
    with pytest.raises(ModelError):
        loop_gain.margins(F, -two_pole(1e3, 10.0, 1e4))


@pytest.mark.parametrize('case', ['nan', 'falling', 'short', 'never_crosses'])
def test_margins_refuse_garbled_input(case):
    frequency, gain = F.copy(), two_pole(1e3, 10.0, 1e4)
    if case == 'nan':
        gain[40] = np.nan
    elif case == 'falling':
        frequency = frequency[::-1]
    elif case == 'short':
        frequency, gain = frequency[:1], gain[:1]
    else:
        gain = 1e9 * np.ones_like(F, dtype=complex)
    with pytest.raises(ModelError):
        loop_gain.margins(frequency, gain)


def test_probe_moves_only_the_receivers():
    text = (ROOT / 'design/gm.sp').read_text()
    probed = loop_gain.probe_cell(text, loop_gain.LOOPS['sink_line'])
    moved = [line.split()[0] for line in probed.splitlines() if 'dr_x' in line.split()[1:3]]
    assert sorted(moved) == ['vloop_probe', 'xcrp', 'xrf']
    assert 'xr2d dr vb2 r2c vdd' in probed


def test_probe_finds_renumbered_fingers():
    text = '\n'.join(['.subckt gm vdd vss dr vn2',
                      'X1 vdd dr vn2 vss sg13_lv_nmos w=0.15u l=20u',
                      'X2 vdd dr vn2 vss sg13_lv_nmos w=0.15u l=20u',
                      'X3 dr vn2 cap_cmim l=40u w=40u',
                      'X4 dr vb2 r2c vdd sg13_lv_pmos w=4u l=10u',
                      '.ends gm'])
    probed = loop_gain.probe_cell(text, loop_gain.LOOPS['sink_line'])
    assert sum('dr_x' in line for line in probed.splitlines()) == 4
    assert 'X4 dr vb2' in probed


def test_probe_refuses_a_cell_without_the_loop():
    text = '.subckt gm vdd vss dr vn2\nX1 vdd dr vn2 vss sg13_lv_nmos w=1u l=1u\n.ends gm'
    with pytest.raises(ModelError):
        loop_gain.probe_cell(text, loop_gain.LOOPS['sink_line'])
