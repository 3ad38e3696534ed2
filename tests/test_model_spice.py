"""ngspice runs and readers of the model, on ideal circuits with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, spice  # noqa: E402

CASES = ROOT / 'tests' / 'cases'
HEADER = CASES / 'model_toy_header.sp'
CELLS = CASES / 'model_toy_cells.sp'
BIQUAD = ROOT / 'design' / 'biquad.sp'
TOY_REFERENCE = ('@r.xbias.ra[i]', '@r.xbias.rb[i]')

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def toy_gm(code):
    return 10e-9 * (code + 1)


@pytest.fixture(scope='module')
def records(tmp_path_factory):
    return spice.characterise_cell(tmp_path_factory.mktemp('cell'), HEADER, CELLS, 1.2, reference=TOY_REFERENCE)


# wrdata reader

def test_reader_complex_and_real():
    f, (current, voltage) = spice.read_wrdata(CASES / 'model_wrdata_ac.txt', ['i(v1)', 'v(a)'])
    assert np.allclose(f, [1, 10, 100, 1000])
    # 1 pF on an ideal 1 V source: the source carries -jwC
    assert np.allclose(-current.imag / (2 * np.pi * f), 1e-12, rtol=1e-6, atol=0)
    assert np.allclose(voltage, 1)


@pytest.mark.parametrize('case', ['garbled', 'ragged', 'scale', 'empty'])
def test_reader_refuses_bad_files(case):
    with pytest.raises(ModelError):
        spice.read_wrdata(CASES / f'model_wrdata_{case}.txt', ['i(v1)', 'v(a)'])


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        spice.read_wrdata(tmp_path / 'absent.txt', ['i(v1)'])


@pytest.mark.parametrize('names', [['v(a)', 'i(v1)'], ['i(v1)'], ['i(v1)', 'v(a)', 'v(b)']])
def test_reader_wants_the_named_vectors(names):
    with pytest.raises(ModelError):
        spice.read_wrdata(CASES / 'model_wrdata_ac.txt', names)


def test_reader_checks_the_row_count():
    with pytest.raises(ModelError):
        spice.read_wrdata(CASES / 'model_wrdata_ac.txt', ['i(v1)', 'v(a)'], rows=5)


# running ngspice

def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = 'broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n'
    with pytest.raises(ModelError, match='broken'):
        spice.run(deck, 'broken', tmp_path)


def test_run_fails_without_its_output(tmp_path):
    # a file left by an earlier run must not count
    (tmp_path / 'out.txt').write_text('stale\n')
    deck = 'quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n'
    with pytest.raises(ModelError, match='out.txt'):
        spice.run(deck, 'quiet', tmp_path, ['out.txt'])


def test_fill():
    assert spice.fill('r1 a 0 {{value}}\nr2 a 0 {vdd}\n', value='1k') == 'r1 a 0 1k\nr2 a 0 {vdd}\n'
    with pytest.raises(ModelError):
        spice.fill('r1 a 0 {{value}}\nr2 a 0 {{other}}\n', value='1k')
    with pytest.raises(ModelError):
        spice.fill('r1 a 0 {{value}}\n', value='1k', other='2k')


# capacitors

def test_spice_numbers():
    assert spice.spice_number('92.9u') == pytest.approx(92.9e-6)
    assert spice.spice_number('40f') == pytest.approx(40e-15)
    assert spice.spice_number('2meg') == pytest.approx(2e6)
    assert spice.spice_number('1e-12') == pytest.approx(1e-12)
    for text in ['', 'u', '1x', '1.2.3', '1uf']:
        with pytest.raises(ModelError):
            spice.spice_number(text)


def test_capacitors_of_a_small_filter(tmp_path):
    parts = spice.capacitors(tmp_path, HEADER, CASES / 'model_biquad_toy.sp')
    assert [part[:3] for part in parts] == [('xcf1', 'outp', 'outn'), ('xw1', 'outp', 'vss'), ('xw2', 'outn', 'vss')]
    assert parts[0][3] == pytest.approx(10e-6 * 20e-6 * 1.5e-3, rel=1e-3)
    assert parts[1][3] == pytest.approx(1e-12, rel=1e-3)
    assert parts[2][3] == pytest.approx(1e-12, rel=1e-3)


def test_capacitors_of_the_filter_are_all_found():
    found = spice.parse_capacitors(BIQUAD)
    assert len(found) == 11
    assert {capacitor.kind for capacitor in found} == {'cap_cmim', 'cparasitic'}


def test_capacitor_sides_from_file_parameters():
    found = spice.parse_capacitors(CASES / 'model_biquad_param.sp')
    assert found[0].parameters == pytest.approx((10e-6, 20e-6))
    assert found[1].parameters == pytest.approx((1e-12,))


@pytest.mark.parametrize('case', ['unknown_kind', 'garbled', 'element', 'unknown_param'])
def test_capacitors_refuse_a_filter_they_cannot_read(tmp_path, case):
    with pytest.raises(ModelError):
        spice.capacitors(tmp_path, HEADER, CASES / f'model_biquad_{case}.sp')


# cell characterisation on the toy transconductor

def test_cell_records_cover_every_code(records):
    assert [record.code for record in records] == list(range(16))
    for record in records:
        assert record.iref == pytest.approx(1.2 / 40e6, rel=1e-3)
        assert record.branch_ratio == pytest.approx(1, rel=1e-3)


def test_cell_transfer_curve(records):
    for record in records:
        assert len(record.dc.v) == 251
        assert record.dc.v[125] == 0
        assert record.dc.v[0] == pytest.approx(-0.25) and record.dc.v[-1] == pytest.approx(0.25)
        assert np.all(np.diff(record.dc.v) > 0)
        # current into outp, positive for a positive input
        assert np.allclose(record.dc.i, toy_gm(record.code) * record.dc.v, rtol=1e-2, atol=1e-15)


def test_cell_admittances(records):
    for record in (records[0], records[8], records[15]):
        omega = 2 * np.pi * record.input.f
        assert record.input.f[0] == pytest.approx(1) and record.input.f[-1] == pytest.approx(1e5)
        assert np.allclose(record.input.y.real, 1e-9, rtol=1e-2, atol=0)
        assert np.allclose(record.input.y.imag / omega, 1e-12, rtol=1e-2, atol=0)
        assert np.allclose(record.output.y.real, 1e-9, rtol=1e-2, atol=0)
        assert np.allclose(record.output.y.imag / omega, 2e-12, rtol=1e-2, atol=0)

        # transadmittance, current into outp per volt of input, with no excess phase
        assert np.allclose(record.forward.y.real, toy_gm(record.code), rtol=1e-2, atol=0)
        assert np.all(np.abs(record.forward.y.imag) < 1e-6 * toy_gm(record.code))


def test_cell_noise(records):
    for record in (records[0], records[15]):
        white = 4 * BOLTZMANN * KELVIN * (1 / 10e6 + 1 / 1e9) / toy_gm(record.code) ** 2
        assert record.noise.f[0] == pytest.approx(1) and record.noise.f[-1] == pytest.approx(1e4)
        assert np.allclose(record.noise.density, white, rtol=1e-2, atol=0)


@pytest.mark.parametrize('probes', [('@r.xbias.ra[i]', '@r.xbias.rc[i]'), ('@r.xbias.rc[i]', '@r.xbias.ra[i]'),
                                    ('@r.xbias.rd[i]', '@r.xbias.rd[i]')])
def test_cell_refuses_a_false_reference(tmp_path, probes):
    with pytest.raises(ModelError):
        spice.characterise_cell(tmp_path, HEADER, CELLS, 1.2, reference=probes)


def test_cell_runs_on_the_given_supply(tmp_path):
    # the toy header says 1.2 V
    records = spice.characterise_cell(tmp_path, HEADER, CELLS, 1.1, reference=TOY_REFERENCE)
    assert records[5].iref == pytest.approx(1.1 / 40e6, rel=1e-3)
    assert np.allclose(records[5].dc.i, toy_gm(5) * records[5].dc.v, rtol=1e-2, atol=1e-15)


def test_cell_refuses_free_outputs_off_balance(tmp_path):
    # 100 pA into 1 GOhm puts the free outputs 100 mV apart
    with pytest.raises(ModelError, match='apart'):
        spice.characterise_cell(tmp_path, HEADER, CASES / 'model_toy_cells_offset.sp', 1.2, reference=TOY_REFERENCE)


# transistor filter deck on the toy cells

def butterworth(f, fc, gain=1.0):
    s = 1j * f / fc
    return gain / (1 + math.sqrt(2) * s + s * s)


def test_cutoff_of_a_known_response():
    # A Butterworth is 3.01 dB down at fc, so its -3 dB point is a little lower.
    below = (10 ** 0.3 - 1) ** 0.25
    f = spice.decade_grid(1, 1e5, 50)
    assert spice.cutoff(f, butterworth(f, 857.0)) == pytest.approx(857.0 * below, rel=1e-3)
    assert spice.cutoff(f, butterworth(f, 123.0, gain=0.5)) == pytest.approx(123.0 * below, rel=1e-3)


def test_cutoff_without_a_crossing_fails():
    f = spice.decade_grid(1, 1e5, 50)
    with pytest.raises(ModelError):
        spice.cutoff(f, butterworth(f, 1e6))


def test_filter_response_of_the_toy(tmp_path):
    response = spice.filter_response(tmp_path, HEADER, CELLS, BIQUAD, code=8,
                                     reference=('@r.xdut.xbias.ra[i]', '@r.xdut.xbias.rb[i]'))

    # the same circuit by hand, each node as one floating admittance
    def cap(side):
        return side * side * 1.5e-3

    sides = {part.instance: part.parameters[0] for part in spice.parse_capacitors(BIQUAD)
             if part.kind == 'cap_cmim'}

    gm, go, yi_g, ci, co = toy_gm(8), 1e-9, 1e-9, 1e-12, 2e-12
    s = 2j * np.pi * response.f
    c1 = 2 * cap(sides['xcf1a']) + cap(sides['xcg1p']) / 2 + 20e-15 + 3 * co + 2 * ci
    c2 = 2 * cap(sides['xcf2a']) + (2e-12 + 40e-15) / 2 + co + ci
    y1 = s * c1 + 3 * go + 2 * yi_g
    y2 = s * c2 + go + yi_g
    drive = 1 / (1 + 2 * 10e3 * (yi_g + s * ci))
    expected = drive * gm * gm / (y1 * y2 + gm * y2 + gm * gm)

    assert np.allclose(response.h, expected, rtol=5e-3, atol=0)
    assert response.fc == pytest.approx(spice.cutoff(response.f, expected), rel=5e-3)
    assert response.gain_db == pytest.approx(20 * math.log10(abs(expected[0])), abs=0.05)
    assert response.iref == pytest.approx(1.2 / 40e6, rel=1e-3)
