import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, t, *vectors):
    with open(path, "w") as handle:
        for index, time in enumerate(t):
            handle.write(" ".join(f"{time:.12e} {v[index]:.12e}" for v in vectors) + "\n")


def uneven_time(stop, steps, seed=3):
    # ngspice steps are not uniform
    rng = np.random.default_rng(seed)
    increments = rng.uniform(0.5, 1.5, steps)
    return np.concatenate([[0.0], np.cumsum(increments) / increments.sum() * stop])


# thd

@pytest.mark.parametrize("ratio_db", [-40.0, -55.0])
def test_thd_known_third_harmonic(tmp_path, ratio_db):
    t = uneven_time(12e-3, 6000)
    third = 10 ** (ratio_db / 20)
    v = 0.05 * np.sin(2 * math.pi * 100 * t) + 0.05 * third * np.sin(2 * math.pi * 300 * t + 0.3) + 0.35
    path = tmp_path / "thd.txt"
    write(path, t, v)
    time, columns = measure.load_wrdata(str(path))
    assert measure.thd_db(time, columns[0], 100, 2e-3, periods=1) == pytest.approx(ratio_db, abs=0.2)


def test_thd_doubled_harmonic_moves_6db():
    t = np.linspace(0, 12e-3, 24001)
    base = np.sin(2 * math.pi * 100 * t)
    one = measure.thd_db(t, base + 0.01 * np.sin(2 * math.pi * 200 * t), 100, 2e-3)
    two = measure.thd_db(t, base + 0.02 * np.sin(2 * math.pi * 200 * t), 100, 2e-3)
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_thd_window_outside_record():
    t = np.linspace(0, 5e-3, 1000)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(t, np.sin(2 * math.pi * 100 * t), 100, 2e-3)


# rejection

def test_rejection_sign_follows_tone_order():
    t = uneven_time(15e-3, 12000)
    v = 0.02 * np.sin(2 * math.pi * 100 * t) + 0.0002 * np.sin(2 * math.pi * 8000 * t)
    assert measure.rejection_db(t, v, 100, 8000, 5e-3, 10e-3) == pytest.approx(40.0, abs=0.3)
    w = 0.0002 * np.sin(2 * math.pi * 100 * t) + 0.02 * np.sin(2 * math.pi * 8000 * t)
    assert measure.rejection_db(t, w, 100, 8000, 5e-3, 10e-3) == pytest.approx(-40.0, abs=0.3)


def test_rejection_missing_tone_fails():
    t = np.linspace(0, 15e-3, 30001)
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(t, np.sin(2 * math.pi * 100 * t), 100, 8000, 5e-3, 10e-3)


# settling

def test_settle_time_of_exponential():
    t = np.linspace(0, 5e-3, 50001)
    tau = 0.4e-3
    x = 1 - np.exp(-t / tau)
    assert measure.settle_time(t, x, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert measure.settle_time(t, x, 1.0, 0.02) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    t = np.linspace(0, 1, 1001)
    x = np.where((t > 0.1) & (t < 0.6), 0.5, 0.0)
    assert measure.settle_time(t, x, 0.0, 0.1) == pytest.approx(0.6, abs=2e-3)


def test_settle_time_never_settles():
    t = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t, 0.0, 0.1)


def test_startup_takes_the_slower_of_the_two(tmp_path):
    t = np.linspace(0, 10e-3, 10001)
    vcm = np.full_like(t, 0.35)
    common_mode = 0.35 - 0.3 * np.exp(-t / 0.5e-3)
    reference = 35e-9 * (1 - np.exp(-t / 1e-3))
    path = tmp_path / "startup.txt"
    write(path, t, common_mode, vcm, reference)
    expected = 1e3 * max(0.5e-3 * math.log(0.3 / 0.010), 1e-3 * math.log(1 / 0.05))
    assert measure.startup_ms(str(path)) == pytest.approx(expected, rel=2e-3)
    write(path, t, reference * 1e7 + 0.35, vcm, common_mode * 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.startup_ms(str(path))


def test_startup_dead_reference_fails(tmp_path):
    t = np.linspace(0, 1e-3, 100)
    path = tmp_path / "dead.txt"
    write(path, t, np.full_like(t, 0.35), np.full_like(t, 0.35), np.zeros_like(t))
    with pytest.raises(measure.MeasureError):
        measure.startup_ms(str(path))


# overdrive recovery

def tone(t):
    return 0.05 * np.sin(2 * math.pi * 100 * t)


def burst_records(tmp_path, sign=1.0, tau=0.3e-3, kick=0.3):
    end = 35e-3
    t = uneven_time(50e-3, 8000)
    error = np.where(t < 5e-3, 0.0, np.where(t < end, sign * 0.4, sign * kick * np.exp(-(t - end) / tau)))
    reference_t = uneven_time(50e-3, 9000, seed=5)
    write(tmp_path / "overdrive.txt", t, tone(t) + error, *(np.full_like(t, 0.35) for _ in range(3)))
    write(tmp_path / "reference.txt", reference_t, tone(reference_t))
    return str(tmp_path / "overdrive.txt"), str(tmp_path / "reference.txt"), end


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_recovery_of_exponential(tmp_path, sign):
    tau = 0.3e-3
    path, reference, end = burst_records(tmp_path, sign, tau)
    expected = 1e3 * tau * math.log(0.3 / 0.5e-3)
    assert measure.recovery_ms(path, reference, end) == pytest.approx(expected, rel=0.01)


def test_recovery_without_burst_fails(tmp_path):
    path, reference, end = burst_records(tmp_path)
    t = uneven_time(50e-3, 8000)
    write(tmp_path / "overdrive.txt", t, tone(t), *(np.full_like(t, 0.35) for _ in range(3)))
    with pytest.raises(measure.MeasureError):
        measure.recovery_ms(path, reference, end)


def test_recovery_short_reference_fails(tmp_path):
    path, reference, end = burst_records(tmp_path)
    t = uneven_time(40e-3, 4000)
    write(tmp_path / "reference.txt", t, tone(t))
    with pytest.raises(measure.MeasureError):
        measure.recovery_ms(path, reference, end)


def test_recovery_never_settles_fails(tmp_path):
    path, reference, end = burst_records(tmp_path, tau=1.0)
    with pytest.raises(measure.MeasureError):
        measure.recovery_ms(path, reference, end)


# common mode after the burst

@pytest.mark.parametrize("n1_offset, out_offset", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_common_mode_takes_the_larger_of_the_last_period(tmp_path, n1_offset, out_offset):
    t = np.linspace(0, 50e-3, 5001)
    vcm = np.full_like(t, 0.35)
    # 20 mV right after the burst lies before the last period and must not count
    early = np.where((t > 35e-3) & (t < 38e-3), 0.02, 0.0)
    write(tmp_path / "overdrive.txt", t, tone(t), vcm + n1_offset + early, vcm + out_offset + early, vcm)
    assert measure.common_mode_error_mv(str(tmp_path / "overdrive.txt"), 10e-3) == pytest.approx(3.0, rel=1e-6)


def test_common_mode_needs_four_vectors(tmp_path):
    t = np.linspace(0, 50e-3, 501)
    write(tmp_path / "overdrive.txt", t, tone(t), tone(t))
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error_mv(str(tmp_path / "overdrive.txt"), 10e-3)


def test_overdrive_command_line(tmp_path, monkeypatch, capsys):
    burst_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["overdrive", "overdrive.txt", "reference.txt", "--end", "35e-3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["recovery_ms"]) == pytest.approx(0.3 * math.log(0.3 / 0.5e-3), rel=0.01)
    assert float(printed["cm_error_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert measure.main(["overdrive", "overdrive.txt", "--end", "35e-3"]) == 1


# settling after a code change

@pytest.mark.parametrize("shift, band", [(0.05, 0.5e-3), (-0.05, 0.5e-3), (1e-3, 10e-6), (0.1e-3, 10e-6)])
def test_code_settle_band(tmp_path, shift, band):
    tau = 2e-3
    t = uneven_time(25e-3, 10000)
    output = 0.05 + np.where(t < 1e-3, 0.0, shift * (1 - np.exp(-(t - 1e-3) / tau)))
    write(tmp_path / "codestep.txt", t, output)
    expected = 1e3 * tau * math.log(abs(shift) / band)
    assert measure.code_settle_ms(str(tmp_path / "codestep.txt"), 1e-3) == pytest.approx(expected, rel=0.01)


def test_code_settle_inside_the_floor_is_zero(tmp_path):
    t = uneven_time(25e-3, 2000)
    output = 0.05 + np.where(t < 1e-3, 0.0, 5e-6)
    write(tmp_path / "codestep.txt", t, output)
    assert measure.code_settle_ms(str(tmp_path / "codestep.txt"), 1e-3) == pytest.approx(0.0, abs=0.02)


def test_code_settle_edge_outside_record(tmp_path):
    t = np.linspace(0, 0.5e-3, 100)
    write(tmp_path / "codestep.txt", t, np.zeros_like(t))
    with pytest.raises(measure.MeasureError):
        measure.code_settle_ms(str(tmp_path / "codestep.txt"), 1e-3)


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(tmp_path / "none.txt"))


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(os.path.join(CASES, "garbled_wrdata.txt"))


def test_ragged_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(os.path.join(CASES, "ragged_wrdata.txt"))


def test_command_line_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd.txt"]) == 1
    assert "thd_db" not in capsys.readouterr().out


def test_command_line_prints_figure(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 12e-3, 12001)
    write(tmp_path / "thd.txt", t, np.sin(2 * math.pi * 100 * t) + 0.001 * np.sin(2 * math.pi * 300 * t))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd.txt"]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("thd_db = ")
    assert float(line.split("=")[1]) == pytest.approx(-60.0, abs=0.2)


# ring of a step response

def damped_step(t, zeta, frequency=40e3, edge=20e-6):
    omega = 2 * math.pi * frequency
    sigma = zeta * omega
    damped = omega * math.sqrt(1 - zeta * zeta)
    after = np.clip(t - edge, 0, None)
    response = 1 - np.exp(-sigma * after) * (np.cos(damped * after) + sigma / damped * np.sin(damped * after))
    return np.where(t >= edge, response, 0.0)


@pytest.mark.parametrize("zeta", [0.05, 0.1, 0.2])
def test_ring_of_a_second_order_step(tmp_path, zeta):
    t = uneven_time(0.3e-3, 6000)
    path = tmp_path / "ring.txt"
    write(path, t, 3e-9 + 2e-9 * damped_step(t, zeta))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert measure.ring_overshoot_pct(str(path), 20e-6, 50e-6) == pytest.approx(expected, rel=0.03)


def test_ring_sign_of_the_step_does_not_matter(tmp_path):
    t = uneven_time(0.3e-3, 6000)
    path = tmp_path / "ring.txt"
    write(path, t, -2e-9 * damped_step(t, 0.1))
    assert measure.ring_overshoot_pct(str(path), 20e-6, 50e-6) == pytest.approx(72.9, rel=0.03)


def test_ring_is_zero_for_a_pulse_that_settles(tmp_path):
    # a fast pulse and a slow tail, as the translinear loop gives, but no ring
    t = uneven_time(0.3e-3, 6000)
    after = np.clip(t - 20e-6, 0, None)
    signal = np.where(t >= 20e-6, np.exp(-after / 10e-6) - 0.3 * np.exp(-after / 60e-6), 0.0)
    path = tmp_path / "pulse.txt"
    write(path, t, signal)
    assert measure.ring_overshoot_pct(str(path), 20e-6, 100e-6) == 0.0


def test_ring_that_does_not_decay_is_100(tmp_path):
    t = uneven_time(0.3e-3, 6000)
    path = tmp_path / "sustained.txt"
    write(path, t, np.where(t >= 20e-6, np.sin(2 * math.pi * 60e3 * t), 0.0))
    assert measure.ring_overshoot_pct(str(path), 20e-6, 100e-6) == pytest.approx(100, rel=0.02)


def test_ring_refuses_a_window_outside_the_record(tmp_path):
    t = uneven_time(0.3e-3, 600)
    path = tmp_path / "ring.txt"
    write(path, t, damped_step(t, 0.1))
    with pytest.raises(measure.MeasureError):
        measure.ring_overshoot_pct(str(path), 20e-6, 0.4e-3)


def test_ring_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ring_overshoot_pct(os.path.join(CASES, "garbled_wrdata.txt"), 20e-6, 100e-6)
    with pytest.raises(measure.MeasureError):
        measure.ring_overshoot_pct(str(tmp_path / "none.txt"), 20e-6, 100e-6)


# overshoot of the gm block steps

@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_step_overshoot_of_a_second_order_step(tmp_path, zeta):
    t = uneven_time(1.1e-3, 8000)
    path = tmp_path / "step.txt"
    write(path, t, 5e-10 - 4e-9 * damped_step(t, zeta, frequency=20e3, edge=0.1e-3))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert measure.step_overshoot_pct(str(path), 0.1e-3) == pytest.approx(expected, rel=0.02)


def test_step_overshoot_is_zero_for_a_first_order_step(tmp_path):
    t = uneven_time(1.1e-3, 4000)
    path = tmp_path / "step.txt"
    write(path, t, np.where(t >= 0.1e-3, 1 - np.exp(-(t - 0.1e-3) / 50e-6), 0.0))
    assert measure.step_overshoot_pct(str(path), 0.1e-3) == 0.0


def test_step_overshoot_refuses_a_flat_record(tmp_path):
    t = uneven_time(1.1e-3, 400)
    path = tmp_path / "flat.txt"
    write(path, t, np.full_like(t, 0.35))
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot_pct(str(path), 0.1e-3)


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_excursion_overshoot_of_a_common_mode_step(tmp_path, zeta):
    t = uneven_time(4e-3, 8000)
    path = tmp_path / "cm.txt"
    write(path, t, 0.35 + 0.01 * damped_step(t, zeta, frequency=2e3, edge=0.5e-3))
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert measure.excursion_overshoot_pct(str(path), 0.49e-3, 0.01) == pytest.approx(expected, rel=0.02)


def test_excursion_overshoot_counts_either_direction(tmp_path):
    t = uneven_time(4e-3, 8000)
    up = tmp_path / "up.txt"
    down = tmp_path / "down.txt"
    write(up, t, 0.35 + 0.01 * damped_step(t, 0.3, frequency=2e3, edge=0.5e-3))
    write(down, t, 0.35 - 0.01 * damped_step(t, 0.3, frequency=2e3, edge=0.5e-3))
    assert measure.excursion_overshoot_pct(str(up), 0.49e-3, 0.01) == pytest.approx(
        measure.excursion_overshoot_pct(str(down), 0.49e-3, 0.01), rel=1e-6)


def test_gm_step_prints_three_figures_per_code(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = uneven_time(1.1e-3, 8000)
    for code, zeta in ((0, 0.3), (15, 0.6)):
        write(tmp_path / f"step_{code}.txt", t, damped_step(t, zeta, frequency=20e3, edge=0.1e-3))
        write(tmp_path / f"cm_{code}.txt", t, 0.35 + 0.01 * damped_step(t, zeta, frequency=20e3, edge=0.5e-3))
        write(tmp_path / f"sink_{code}.txt", t, damped_step(t, 0.05, frequency=40e3, edge=20e-6))
    names = [f"{kind}_{code}.txt" for code in (0, 15) for kind in ("step", "cm", "sink")]
    assert measure.main(["gm_step", *names, "--edge", "0.1e-3", "--cm-edge", "0.49e-3", "--cm-step", "0.01",
                         "--ring-edge", "20e-6", "--after", "100e-6"]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()]
    assert len(figures) == 6
    assert figures[0] == pytest.approx(37.2, rel=0.02)
    assert figures[3] == pytest.approx(9.5, rel=0.03)
    assert figures[2] == pytest.approx(85.4, rel=0.03)


def test_gm_step_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["gm_step", "step_0.txt", "cm_0.txt", "sink_0.txt", "--edge", "0.1e-3", "--cm-edge",
                         "0.49e-3", "--cm-step", "0.01", "--ring-edge", "20e-6", "--after", "100e-6"]) == 1
