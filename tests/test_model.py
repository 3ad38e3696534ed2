import functools
import math
import os
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import ModelError  # noqa: E402
from model.biquad import Biquad, Cell, distortion, harmonics, node_capacitances, static_thd  # noqa: E402
from model.fit import admittance, excess_delay, noise_density, transconductance  # noqa: E402

# pytest's default absolute tolerance of 1e-12 would pass any capacitance or noise density
approx = functools.partial(pytest.approx, abs=0)

GM = 455e-9
G3 = -2e-6
C1 = 10e-12
C2 = 20e-12


def ideal(gm1=GM, gm2=GM, gm3=GM, gm4=GM, c1=C1, c2=C2):
    return Biquad([Cell(gm1), Cell(gm2), Cell(gm3), Cell(gm4)], c1, c2)


def identical(cell, c1=C1, c2=C2):
    return Biquad([cell] * 4, c1, c2)


def lossy(gm=GM, go=2e-9, gi=75e-12, co=1.67e-12, ci=70e-15):
    return Cell(gm, go=go, gi=gi, co=co, ci=ci)


def figures(biquad):
    return biquad.dc_gain(), biquad.natural_frequency(), biquad.quality()


def paper_lossy(gm, go, gi, co, ci, c1, c2):
    # eqs. (18) to (20) of "A Low Voltage, Low Power Tunable Bulk-Driven Transconductor
    # for Low Frequency Gm-C Filters", section 3, with gm1 = gm2 = gm3 = gm4 = gm
    c1p = c1 + 3 * co + 2 * ci
    c2p = c2 + co + ci
    root = (go + gi) * (gm + 2 * gi + 3 * go) + gm * gm
    a0 = gm * gm / root
    f0 = math.sqrt(root) / (2 * math.pi * math.sqrt(c1p * c2p))
    q = math.sqrt(c1p * c2p) * math.sqrt(root) / ((3 * go + 2 * gi) * c2p + (go + gi) * c1p + gm * c2p)
    return a0, f0, q


# small signal

def test_ideal_butterworth():
    biquad = ideal()
    f0 = GM / (2 * math.pi * math.sqrt(C1 * C2))
    assert biquad.dc_gain() == approx(1, rel=1e-12)
    assert biquad.natural_frequency() == approx(f0, rel=1e-12)
    assert biquad.quality() == approx(1 / math.sqrt(2), rel=1e-12)
    assert biquad.cutoff() == approx(f0, rel=1e-12)


@pytest.mark.parametrize("gm1, gm2, gm3, gm4", [(500e-9, 300e-9, 600e-9, 400e-9),
                                                (400e-9, 600e-9, 300e-9, 500e-9)])
def test_unequal_ideal_against_paper(gm1, gm2, gm3, gm4):
    # eqs. (15) to (17) of the same paper
    c1, c2 = 12e-12, 27e-12
    biquad = ideal(gm1, gm2, gm3, gm4, c1, c2)
    assert biquad.dc_gain() == approx(gm1 / gm4, rel=1e-12)
    assert biquad.natural_frequency() == approx(
        math.sqrt(gm3 * gm4 / (c1 * c2)) / (2 * math.pi), rel=1e-12)
    assert biquad.quality() == approx(math.sqrt(c1 / c2) * math.sqrt(gm3 * gm4) / gm2, rel=1e-12)


def test_lossy_cells_against_paper():
    cell = lossy()
    expected = paper_lossy(GM, cell.go, cell.gi, cell.co, cell.ci, C1, C2)
    assert figures(identical(cell)) == approx(expected, rel=1e-9)


def test_paper_check_catches_doubled_go():
    cell = lossy()
    doubled = lossy(go=2 * cell.go)
    expected = paper_lossy(GM, cell.go, cell.gi, cell.co, cell.ci, C1, C2)
    got = figures(identical(doubled))
    assert all(abs(value / reference - 1) > 1e-4 for value, reference in zip(got, expected))


def test_paper_check_catches_gm4_sign():
    cell = lossy()
    flipped = Biquad([cell, cell, cell, lossy(gm=-GM)], C1, C2)
    expected = paper_lossy(GM, cell.go, cell.gi, cell.co, cell.ci, C1, C2)
    assert flipped.dc_gain() < 0 < expected[0]
    with pytest.raises(ModelError):
        flipped.natural_frequency()


def test_response_is_second_order_section():
    biquad = Biquad([lossy(500e-9), lossy(300e-9), lossy(600e-9), lossy(400e-9)], C1, C2)
    a0, f0, q = figures(biquad)
    assert biquad.response(f0) == approx(-1j * a0 * q, rel=1e-9)
    x = np.array([0.01, 0.37, 2.9])
    assert biquad.response(x * f0) == approx(a0 / (1 - x**2 + 1j * x / q), rel=1e-9)


@pytest.mark.parametrize("c2", [5e-12, 20e-12, 60e-12])
def test_cutoff_against_search(c2):
    biquad = identical(lossy(), C1, c2)
    target = biquad.dc_gain() / math.sqrt(2)
    f0 = biquad.natural_frequency()
    found = brentq(lambda f: abs(biquad.response(f)) - target, f0 / 10, f0 * 10, xtol=1e-9, rtol=1e-14)
    assert biquad.cutoff() == approx(found, rel=1e-9)


# node capacitances

def test_floating_caps_count_in_full():
    c1, c2 = node_capacitances([("n1p", "n1n", 3e-12), ("n1n", "n1p", 2e-12), ("outp", "outn", 7e-12)])
    assert (c1, c2) == approx((5e-12, 7e-12), rel=1e-12)


def test_grounded_caps_count_a_quarter():
    c1, c2 = node_capacitances([("n1p", "vss", 4e-12), ("n1n", "0", 4e-12), ("vss", "outn", 2e-12)])
    assert (c1, c2) == approx((2e-12, 0.5e-12), rel=1e-12)


def test_loads_are_grounded_on_outputs():
    c1, c2 = node_capacitances([("outp", "outn", 1e-12)], load_p=2e-12, load_n=6e-12)
    assert c1 == 0
    assert c2 == approx(3e-12, rel=1e-12)


def test_vcm_cap_is_ignored():
    c1, c2 = node_capacitances([("vcm", "vss", 60e-15), ("N1P", "N1N", 1e-12)])
    assert (c1, c2) == (approx(1e-12, rel=1e-12), 0)


@pytest.mark.parametrize("capacitor", [("n1p", "outp", 1e-12), ("outn", "n1n", 1e-12),
                                       ("n1p", "vdd", 1e-12), ("outp", "vcm", 1e-12),
                                       ("n1p", "vss", float("nan")), ("n1p", "n1n", -1e-12),
                                       ("n1p", "n1n", "1p"), ("n1p", "n1n")])
def test_bad_caps_raise(capacitor):
    with pytest.raises(ModelError):
        node_capacitances([capacitor])


# noise

def noisy(position, white=0.0, flicker=0.0, gms=(GM, GM, GM, GM), c1=C1, c2=C2):
    cells = [Cell(gm) for gm in gms]
    cells[position] = Cell(gms[position], white=white, flicker=flicker)
    return Biquad(cells, c1, c2)


def test_gm1_white_noise():
    density = 1.7e-13
    biquad = noisy(0, white=density, gms=(500e-9, 300e-9, 600e-9, 400e-9))
    f = np.logspace(0, 5, 11)
    assert biquad.input_noise_density(f) == approx(np.full(f.size, density), rel=1e-9)
    assert biquad.input_noise_rms(5, 2000) == approx(math.sqrt(density * 1995), rel=1e-6)


def test_gm1_flicker_noise():
    corner = 3.1e-11
    biquad = noisy(0, flicker=corner)
    assert biquad.input_noise_rms(5, 500) ** 2 == approx(corner * math.log(100), rel=1e-6)


def test_gm4_noise_scales_by_gm_ratio():
    density = 1.7e-13
    gm1, gm4 = 500e-9, 400e-9
    biquad = noisy(3, white=density, gms=(gm1, 300e-9, 600e-9, gm4))
    f = np.logspace(0, 5, 11)
    assert biquad.input_noise_density(f) == approx(density * (gm4 / gm1) ** 2 * np.ones(f.size), rel=1e-9)


def test_gm3_noise_sees_node_1():
    density = 1.7e-13
    gm1, gm2 = 500e-9, 300e-9
    biquad = noisy(2, white=density, gms=(gm1, gm2, 600e-9, 400e-9))
    f = np.logspace(0, 5, 11)
    expected = density * np.abs(gm2 + 2j * np.pi * f * C1) ** 2 / gm1**2
    assert biquad.input_noise_density(f) == approx(expected, rel=1e-9)


def test_noise_band_must_be_ordered():
    with pytest.raises(ModelError):
        ideal().input_noise_rms(500, 5)


# distortion

@pytest.mark.parametrize("g3", [G3, 3e-6])
def test_harmonics_of_static_cubic(g3):
    amplitude, periods, count = 0.08, 3, 96
    v = amplitude * np.sin(2 * np.pi * periods * np.arange(periods * count) / (periods * count))
    i = Cell(GM, g3=g3).current(v)
    assert distortion(harmonics(i, periods)) == approx(static_thd(GM, g3, amplitude), rel=1e-9)


def test_harmonics_need_enough_samples():
    with pytest.raises(ModelError):
        harmonics(np.zeros(18), 1)


@pytest.mark.parametrize("g3, amplitude", [(G3, 0.1), (3e-6, 0.08)])
def test_filter_thd_is_static_thd_at_low_frequency(g3, amplitude):
    biquad = Biquad([Cell(GM, g3=g3), Cell(GM), Cell(GM), Cell(GM)], C1, C2)
    thd = biquad.thd(amplitude, biquad.cutoff() / 100)
    assert 20 * math.log10(thd / static_thd(GM, g3, amplitude)) == approx(0, abs=0.1)


def test_thd_grows_40_db_a_decade():
    biquad = identical(Cell(GM, g3=G3, go=2e-9, gi=75e-12, co=0.1e-12, ci=70e-15))
    tone = biquad.cutoff() / 8
    assert biquad.thd(0.02, tone) / biquad.thd(0.002, tone) == approx(100, rel=0.02)


def static_limit(gm, g3, thd):
    # |g3| A^2 / 4 = thd (gm + 3 g3 A^2 / 4) with g3 < 0
    return math.sqrt(4 * thd * gm / (abs(g3) * (1 + 3 * thd)))


def test_max_amplitude_against_static_solution():
    biquad = Biquad([Cell(GM, g3=G3), Cell(GM), Cell(GM), Cell(GM)], C1, C2)
    assert biquad.max_amplitude(biquad.cutoff() / 100) == approx(static_limit(GM, G3, 0.01), rel=2e-3)


def test_dynamic_range_with_gm1_alone():
    # only gm1 distorts, so the third harmonic is filtered by |H(3f) / H(f)| on its way out
    density = 2e-13
    biquad = Biquad([Cell(GM, g3=G3, white=density), Cell(GM), Cell(GM), Cell(GM)], C1, C2)
    cutoff = biquad.cutoff()
    x = 1 / 8
    ratio = math.sqrt((1 + x**4) / (1 + 81 * x**4))
    peak = math.sqrt(4 * 0.01 * GM / (abs(G3) * (ratio + 0.03)))
    expected = 20 * math.log10(peak / math.sqrt(2) / math.sqrt(density * (cutoff - 5)))
    assert biquad.dynamic_range_db() == approx(expected, abs=0.01)


def test_max_amplitude_out_of_range():
    linear = ideal()
    with pytest.raises(ModelError):
        linear.max_amplitude(100)
    harsh = Biquad([Cell(GM, g3=-1.0), Cell(GM), Cell(GM), Cell(GM)], C1, C2)
    with pytest.raises(ModelError):
        harsh.max_amplitude(100)


# fits

def sweep(points=401, span=0.1):
    return np.linspace(-span, span, points)


@pytest.mark.parametrize("g3", [G3, 3e-6])
def test_transconductance_fit(g3):
    v = sweep()
    i = GM * v + g3 * v**3 + 2e-6 * v**2 + 1e-4 * v**4 + 1e-10
    gm, cubic = transconductance(v, i, 0.05)
    assert gm == approx(GM, rel=1e-3)
    assert cubic == approx(g3, rel=1e-3)


def test_admittance_fit():
    f = np.logspace(0, 5, 51)
    g, c = admittance(f, 75e-12 + 2j * np.pi * f * 70e-15)
    assert (g, c) == approx((75e-12, 70e-15), rel=1e-3)


@pytest.mark.parametrize("white, flicker", [(1e-13, 3e-11), (4e-13, 0.0)])
def test_noise_density_fit(white, flicker):
    f = np.logspace(0, 5, 51)
    fitted = noise_density(f, white + flicker / f)
    assert fitted[0] == approx(white, rel=1e-3)
    assert fitted[1] == approx(flicker, rel=1e-3, abs=1e-20)


# garbled input

def test_transconductance_rejects_nan():
    v = sweep()
    i = GM * v
    i[7] = np.nan
    with pytest.raises(ModelError):
        transconductance(v, i, 0.05)


def test_transconductance_rejects_unequal_lengths():
    v = sweep()
    with pytest.raises(ModelError):
        transconductance(v, GM * v[:-1], 0.05)


def test_transconductance_rejects_short_sweep():
    v = sweep(span=0.04)
    with pytest.raises(ModelError):
        transconductance(v, GM * v, 0.05)


def test_transconductance_rejects_sweep_off_zero():
    v = np.linspace(0.01, 0.2, 200)
    with pytest.raises(ModelError):
        transconductance(v, GM * v, 0.05)


def test_transconductance_rejects_sparse_centre():
    v = sweep(points=21)
    with pytest.raises(ModelError):
        transconductance(v, GM * v, 0.05)


def test_transconductance_rejects_falling_sweep():
    v = sweep()[::-1]
    with pytest.raises(ModelError):
        transconductance(v, GM * v, 0.05)


def test_admittance_rejects_empty():
    with pytest.raises(ModelError):
        admittance([], [])


def test_admittance_rejects_infinite():
    f = np.logspace(0, 5, 11)
    y = 1e-9 + 1j * f * 1e-12
    y[3] = complex(np.inf, 0)
    with pytest.raises(ModelError):
        admittance(f, y)


def test_noise_density_rejects_negative():
    f = np.logspace(0, 5, 11)
    s = 1e-13 + 3e-11 / f
    s[4] = -s[4]
    with pytest.raises(ModelError):
        noise_density(f, s)


def test_noise_density_rejects_repeated_frequency():
    f = np.array([1.0, 10.0, 10.0, 100.0])
    with pytest.raises(ModelError):
        noise_density(f, np.full(4, 1e-13))


def test_admittance_rejects_text():
    with pytest.raises(ModelError):
        admittance([1.0, 10.0, "100"], [1e-9, 1e-9, "x"])


# excess delay of the transconductance

TAU = 3e-6


def delayed(gm=GM, tau=TAU, **parasitics):
    return Cell(gm, delay=tau, **parasitics)


def test_delay_coefficients_are_the_determinant():
    cells = [delayed(tau=1e-6), delayed(gm=400e-9, tau=2e-6), delayed(gm=500e-9, tau=3e-6),
             delayed(gm=300e-9, tau=4e-6, go=1e-9, co=0.7e-12)]
    biquad = Biquad(cells, C1, C2)
    a2, a1, a0 = biquad.coefficients()
    for s in (2j * math.pi * 100, 2j * math.pi * 3e3, -5e3 + 2e4j):
        y = biquad.matrix(s)
        determinant = y[0, 0] * y[1, 1] - y[0, 1] * y[1, 0]
        assert a2 * s**2 + a1 * s + a0 == approx(determinant, rel=1e-12)


def test_delay_raises_q_by_hand():
    # equal cells, no losses: a2 = (C1 - gm tau) C2 + gm^2 tau^2, a1 = gm C2 - 2 gm^2 tau, a0 = gm^2
    gm, c1, c2 = 232e-9, 30e-12, 60e-12
    biquad = Biquad([delayed(gm)] * 4, c1, c2)
    a2 = (c1 - gm * TAU) * c2 + gm**2 * TAU**2
    a1 = gm * c2 - 2 * gm**2 * TAU
    assert biquad.quality() == approx(math.sqrt(gm**2 * a2) / a1, rel=1e-12)
    assert biquad.quality() == approx(0.715553, rel=1e-5)
    assert biquad.natural_frequency() == approx(math.sqrt(gm**2 / a2) / (2 * math.pi), rel=1e-12)

    # the opposite sign of delay would lower Q
    assert Biquad([delayed(gm, -TAU)] * 4, c1, c2).quality() < 1 / math.sqrt(2)


def test_cutoff_with_delay_against_search():
    biquad = Biquad([delayed(232e-9, 20e-6)] * 4, 30e-12, 60e-12)
    level = abs(biquad.dc_gain()) / math.sqrt(2)
    found = brentq(lambda f: abs(complex(biquad.response(f))) - level, 100, 5000, xtol=1e-9)
    assert biquad.cutoff() == approx(found, rel=1e-8)

    # the zeros of the delays move it off the second-order value
    assert biquad.cutoff() != approx(biquad.second_order_cutoff(), rel=1e-4)


def test_steady_state_follows_response_with_delay():
    biquad = Biquad([delayed(232e-9, 20e-6, go=1e-9)] * 4, 30e-12, 60e-12)
    tone = biquad.cutoff()
    amplitude = 1e-3
    output = biquad.steady_state(amplitude, tone)
    periods = 2
    spectrum = np.fft.rfft(output)
    fundamental = 2 * spectrum[periods] / output.size

    # sin input: the complex amplitude of the output is H times that of the input, -j A
    expected = complex(biquad.response(tone)) * (-1j * amplitude)
    assert abs(fundamental) == approx(abs(expected), rel=1e-5)
    assert np.angle(fundamental / expected) == pytest.approx(0, abs=1e-4)


def test_excess_delay_fit():
    f = np.geomspace(10, 2e3, 25)
    y = 232e-9 * (1 - 2j * math.pi * f * TAU)
    assert excess_delay(f, y) == approx(TAU, rel=1e-9)
    assert excess_delay(f, -y) == approx(TAU, rel=1e-9)
    assert excess_delay(f, np.conj(y)) == approx(-TAU, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "length", "order", "zero", "phase"])
def test_excess_delay_rejects_garbage(case):
    f = np.geomspace(10, 2e3, 25)
    y = 232e-9 * (1 - 2j * math.pi * f * TAU)
    if case == "nan":
        y[3] = np.nan
    elif case == "length":
        f = f[:-1]
    elif case == "order":
        f = f[::-1]
    elif case == "zero":
        f = f - 10
    elif case == "phase":
        y = 1j * y
    with pytest.raises(ModelError):
        excess_delay(f, y)
