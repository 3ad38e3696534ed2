import os
import shutil
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "plots"
GARBLED = CASES / "plots_garbled"
DRAWN = ["response_codes.png", "cutoff_code.png", "cutoff_temperature.png", "noise_density.png", "thd_level.png"]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def spec(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(GOOD, copy)
    return copy


# readers

def test_cutoffs_by_code():
    values = plots.cutoffs_by_code(GOOD / "codes" / "tt")
    assert len(values) == 16
    assert values[0] == pytest.approx(90.4078)
    assert values[8] == pytest.approx(857.355)
    assert values[15] == pytest.approx(1526.58)


def test_cutoffs_by_temperature():
    temperatures, values = plots.cutoffs_by_temperature(GOOD / "drift" / "tt")
    assert temperatures == [-40, -15, 0, 27, 50, 85]
    assert values[0] == pytest.approx(841.107)
    assert values[3] == pytest.approx(857.355)


def test_corners_in_order(spec):
    shutil.copytree(spec / "codes" / "ff_hot", spec / "codes" / "ss_cold")
    assert [run.name for run in plots.corner_runs(spec, "codes")] == ["tt", "ss_cold", "ff_hot"]


def test_model_cutoffs_read():
    values = plots.model_cutoffs(GOOD / "model" / "tt")
    assert len(values) == 16
    assert values[0] == pytest.approx(89.2566)
    assert values[8] == pytest.approx(848.938)


def test_model_cutoffs_garbled_fails(spec):
    table = spec / "model" / "tt" / "model_codes.csv"
    table.write_text(table.read_text().replace("848.938", "8x8.938"))
    with pytest.raises(plots.PlotError):
        plots.model_cutoffs(spec / "model" / "tt")


def test_model_cutoffs_short_table_fails(spec):
    table = spec / "model" / "tt" / "model_codes.csv"
    table.write_text("".join(table.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(plots.PlotError):
        plots.model_cutoffs(spec / "model" / "tt")


def test_noise_density_read():
    frequency, density = plots.read_pairs(GOOD / "noise" / "tt" / "input_noise.txt")
    assert frequency == [5, 50, 500]
    assert density[0] == pytest.approx(2.0220193311e-05)


# whole script

def test_draws_small_plots(spec, tmp_path):
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 0
    for name in DRAWN:
        path = tmp_path / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000
    stamp = (tmp_path / "plots.txt").read_text().splitlines()
    assert len(stamp) == 1
    assert "doc/plots.py" in stamp[0] and str(spec) in stamp[0]


def test_run_named_in_stamp(spec, tmp_path):
    run = "signoff run signoff/mahogany.toml of commit 0000000"
    assert plots.main([str(spec), "--out", str(tmp_path), "--run", run]) == 0
    stamp = (tmp_path / "plots.txt").read_text()
    assert f"the spec folder of {run}" in stamp and str(spec) not in stamp


def test_thd_table_and_transistor_point():
    levels, distortion = plots.read_thd_csv(GOOD / "model" / "tt" / "model_thd_level.csv")
    assert levels[0] == 20 and distortion[0] == -60
    assert levels[-1] == 400 and distortion[-1] == -30
    assert plots.transistor_thd(GOOD, "tt") == -49.4413


def test_missing_transistor_thd_fails(spec, tmp_path):
    shutil.rmtree(spec / "thd")
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1


def test_missing_response_fails(spec, tmp_path, capsys):
    (spec / "codes" / "tt" / "response_code_11.txt").unlink()
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1
    assert "response_code_11.txt" in capsys.readouterr().err
    assert not any(tmp_path.glob("*.png"))
    assert not (tmp_path / "plots.txt").exists()


def test_missing_spec_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "nothing"), "--out", str(tmp_path)]) == 1


def test_missing_noise_run_fails(spec, tmp_path):
    shutil.rmtree(spec / "noise")
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1


def test_garbled_cutoff_line_fails(spec, tmp_path, capsys):
    shutil.copy(GARBLED / "drift_run.log", spec / "drift" / "tt" / "run.log")
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_short_cutoff_line_fails(spec, tmp_path, capsys):
    log = spec / "codes" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace(' 1787.25"', '"'))
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1
    assert "expected 16" in capsys.readouterr().err


def test_garbled_response_row_fails(spec, tmp_path):
    shutil.copy(GARBLED / "response_code_3.txt", spec / "codes" / "tt" / "response_code_3.txt")
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1


def test_garbled_thd_table_fails(spec, tmp_path):
    shutil.copy(GARBLED / "thd_level.csv", spec / "model" / "tt" / "model_thd_level.csv")
    assert plots.main([str(spec), "--out", str(tmp_path)]) == 1
    assert not any(tmp_path.glob("*.png"))
