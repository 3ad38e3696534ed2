import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")

# layer numbers from the kit's layer map, kept apart from the script's own
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


def write_gds(path, shapes, child_shapes=(), child_offset=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_offset))))
    layout.write(str(path))
    return str(path)


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def lines(layer, width_left, space, width_right, length=5.0, offset=0.0):
    # two vertical lines, the right one shifted up by offset
    right = width_left + space
    return [
        (layer, (0.0, 0.0, width_left, length)),
        (layer, (right, offset, right + width_right, offset + length)),
    ]


def latchup(tmp_path, shapes, **child):
    layout, cell = rules.load(write_gds(tmp_path / "lu.gds", shapes, **child))
    return rules.latchup(layout, cell)


def spacing(tmp_path, name, shapes):
    layout, cell = rules.load(write_gds(tmp_path / "metal.gds", shapes))
    return rules.wide_spacing(layout, cell, name)


# LU.b

def test_lu_clean(tmp_path):
    violations, worst = latchup(tmp_path, nplus(0, 0, 2, 2) + tie(10, 0, 12, 2))
    assert violations == 0
    assert worst == pytest.approx(10.0, abs=0.005)


def test_lu_25um_fails(tmp_path):
    violations, worst = latchup(tmp_path, nplus(0, 0, 1, 1) + tie(25, 0, 26, 1))
    assert violations == 1
    assert worst == pytest.approx(25.0, abs=0.005)


def test_lu_19um_passes(tmp_path):
    violations, worst = latchup(tmp_path, nplus(0, 0, 1, 1) + tie(19, 0, 20, 1))
    assert violations == 0
    assert worst == pytest.approx(19.0, abs=0.005)


@pytest.mark.parametrize("step, expected_violations", [(12.0, 0), (15.0, 1)])
def test_lu_diagonal_is_euclidean(tmp_path, step, expected_violations):
    # 12 um and 15 um each way are 17.0 um and 21.2 um away
    violations, worst = latchup(tmp_path, nplus(-1, -1, 0, 0) + tie(step - 1, step - 1, step, step))
    assert violations == expected_violations
    assert worst == pytest.approx(step * math.sqrt(2), abs=0.005)


def test_lu_every_part_of_a_long_strip(tmp_path):
    # the strip starts 1 um from the tie but ends 31 um from it
    violations, worst = latchup(tmp_path, nplus(1, 0, 31, 1) + tie(-1, 0, 0, 1))
    assert violations == 1
    assert worst == pytest.approx(31.0, abs=0.005)


def test_lu_nearest_tie_counts(tmp_path):
    shapes = nplus(0, 0, 30, 1) + tie(-1, 0, 0, 1) + tie(30, 0, 31, 1)
    violations, worst = latchup(tmp_path, shapes)
    assert violations == 0
    assert worst == pytest.approx(15.0, abs=0.005)


def test_lu_nwell_and_blocks_are_not_nplus(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0, 6, 1)
    shapes += nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    shapes += nplus(60, 0, 61, 1) + [(NSD_BLOCK, (59.9, -0.1, 61.1, 1.1))]
    shapes += nplus(80, 0, 81, 1) + [(PWELL_BLOCK, (79, -1, 82, 2))]
    violations, worst = latchup(tmp_path, shapes)
    assert violations == 0
    assert worst == pytest.approx(5.0, abs=0.005)


def test_lu_tie_in_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + [(NWELL, (4, -1, 7, 2))]
    with pytest.raises(rules.RuleError):
        latchup(tmp_path, shapes)


def test_lu_without_nplus_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        latchup(tmp_path, tie(0, 0, 1, 1))


def test_lu_without_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        latchup(tmp_path, nplus(0, 0, 1, 1))


def test_lu_reads_through_hierarchy(tmp_path):
    violations, worst = latchup(tmp_path, nplus(0, 0, 1, 1), child_shapes=tie(0, 0, 1, 1), child_offset=(22, 0))
    assert violations == 1
    assert worst == pytest.approx(22.0, abs=0.005)


# wide-metal spacing

def test_space_clean(tmp_path):
    violations, worst = spacing(tmp_path, "metal2", lines(METAL["metal2"], 0.5, 0.3, 0.5))
    assert violations == 0
    assert worst == pytest.approx(0.3)


def test_space_wide_lines_too_close(tmp_path):
    violations, worst = spacing(tmp_path, "metal2", lines(METAL["metal2"], 0.5, 0.2, 0.5))
    assert violations == 1
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("space, expected_violations", [(0.24, 0), (0.23, 1)])
def test_space_bound_metal2(tmp_path, space, expected_violations):
    violations, worst = spacing(tmp_path, "metal2", lines(METAL["metal2"], 0.5, space, 0.5))
    assert violations == expected_violations
    assert worst == pytest.approx(space)


@pytest.mark.parametrize("wide_on_left", [True, False])
def test_space_narrow_beside_wide(tmp_path, wide_on_left):
    widths = (0.5, 0.2) if wide_on_left else (0.2, 0.5)
    shapes = lines(METAL["metal2"], widths[0], 0.22, widths[1])
    violations, worst = spacing(tmp_path, "metal2", shapes)
    assert violations == 1
    assert worst == pytest.approx(0.22)


@pytest.mark.parametrize("wide_on_left", [True, False])
def test_space_worst_of_two_neighbours(tmp_path, wide_on_left):
    # a narrow line on each side of a wide one, the closer one on either side
    near, far = 0.23, 0.3
    left_space, right_space = (near, far) if wide_on_left else (far, near)
    layer = METAL["metal2"]
    shapes = [
        (layer, (-0.2 - left_space, 0, -left_space, 5)),
        (layer, (0, 0, 0.5, 5)),
        (layer, (0.5 + right_space, 0, 0.7 + right_space, 5)),
    ]
    violations, worst = spacing(tmp_path, "metal2", shapes)
    assert violations == 1
    assert worst == pytest.approx(near)


def test_space_two_narrow_lines_are_exempt(tmp_path):
    violations, worst = spacing(tmp_path, "metal2", lines(METAL["metal2"], 0.2, 0.22, 0.2))
    assert violations == 0
    assert worst is None


@pytest.mark.parametrize("width, expected_violations", [(0.39, 0), (0.4, 1)])
def test_space_width_bound(tmp_path, width, expected_violations):
    violations, _ = spacing(tmp_path, "metal2", lines(METAL["metal2"], width, 0.22, width))
    assert violations == expected_violations


@pytest.mark.parametrize("run, expected_violations", [(1.0, 0), (1.1, 1)])
def test_space_run_bound(tmp_path, run, expected_violations):
    shapes = lines(METAL["metal2"], 0.5, 0.22, 0.5, length=5.0, offset=5.0 - run)
    violations, _ = spacing(tmp_path, "metal2", shapes)
    assert violations == expected_violations


@pytest.mark.parametrize("space, width, run, expected_violations", [
    (0.4, 12.0, 20.0, 1),
    (0.6, 12.0, 20.0, 0),
    (0.4, 12.0, 9.0, 0),
    (0.4, 9.0, 20.0, 0),
])
def test_space_10um_tier(tmp_path, space, width, run, expected_violations):
    shapes = lines(METAL["metal3"], width, space, width, length=20.0, offset=20.0 - run)
    violations, worst = spacing(tmp_path, "metal3", shapes)
    assert violations == expected_violations
    assert worst == pytest.approx(space)


@pytest.mark.parametrize("width, space, expected_violations", [
    (0.31, 0.21, 1),
    (0.31, 0.22, 0),
    (0.3, 0.21, 0),
])
def test_space_metal1(tmp_path, width, space, expected_violations):
    violations, _ = spacing(tmp_path, "metal1", lines(METAL["metal1"], width, space, 0.16))
    assert violations == expected_violations


@pytest.mark.parametrize("width, space, run, expected_violations, expected_worst", [
    (6.0, 4.0, 60.0, 1, 4.0),
    (6.0, 5.0, 60.0, 0, 5.0),
    (6.0, 4.0, 50.0, 0, None),
    (5.0, 4.0, 60.0, 0, None),
])
def test_space_topmetal2(tmp_path, width, space, run, expected_violations, expected_worst):
    shapes = lines(METAL["topmetal2"], width, space, width, length=60.0, offset=60.0 - run)
    violations, worst = spacing(tmp_path, "topmetal2", shapes)
    assert violations == expected_violations
    assert worst == (None if expected_worst is None else pytest.approx(expected_worst))


def test_space_topmetal2_inductor_is_exempt(tmp_path):
    shapes = lines(METAL["topmetal2"], 6.0, 4.0, 6.0, length=60.0) + [(IND, (-10, -10, 30, 70))]
    violations, _ = spacing(tmp_path, "topmetal2", shapes)
    assert violations == 0


@pytest.mark.parametrize("name", ["metal2", "metal3", "metal4", "metal5"])
def test_space_only_on_its_own_layer(tmp_path, name):
    shapes = lines(METAL[name], 0.5, 0.2, 0.5)
    counts = {other: spacing(tmp_path, other, shapes)[0] for other in METAL}
    assert counts == {other: int(other == name) for other in METAL}


# files and command line

def clean_cell():
    return nplus(0, 0, 2, 2) + tie(10, 0, 12, 2) + lines(METAL["metal2"], 0.5, 0.3, 0.5)


def parse(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = value
    return figures


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, timeout=120)


def test_script_clean_cell(tmp_path):
    result = run_script(write_gds(tmp_path / "clean.gds", clean_cell()), "top")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["lu_b_violations"] == "0"
    assert float(figures["lu_b_worst_um"]) == pytest.approx(10.0, abs=0.005)
    assert figures["space_metal2_violations"] == "0"
    assert float(figures["space_metal2_worst_um"]) == pytest.approx(0.3)
    assert figures["space_metal1_worst_um"] == "none"
    assert len(figures) == 2 + 2 * len(METAL)


def test_script_fails_on_violation(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(25, 0, 26, 1) + lines(METAL["metal2"], 0.5, 0.2, 0.5)
    result = run_script(write_gds(tmp_path / "bad.gds", shapes))
    assert result.returncode == 1
    figures = parse(result.stdout)
    assert figures["lu_b_violations"] == "1"
    assert figures["space_metal2_violations"] == "1"


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_main_fails_on_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert rules.main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_garbled_file(capsys):
    assert rules.main([os.path.join(CASES, "garbled.gds")]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_other_stream_format(tmp_path, capsys):
    # KLayout reads OASIS as well, so the name alone must not let one through
    layout = db.Layout()
    top = layout.create_cell("top")
    for layer, box in clean_cell():
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "clean.oas"))
    os.rename(tmp_path / "clean.oas", tmp_path / "clean.gds")
    assert rules.main([str(tmp_path / "clean.gds")]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_truncated_file(tmp_path, capsys):
    path = write_gds(tmp_path / "whole.gds", clean_cell())
    data = open(path, "rb").read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    assert rules.main([str(truncated)]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_unknown_cell(tmp_path, capsys):
    assert rules.main([write_gds(tmp_path / "clean.gds", clean_cell()), "gm"]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_without_tie(tmp_path, capsys):
    shapes = nplus(0, 0, 1, 1) + lines(METAL["metal2"], 0.5, 0.3, 0.5)
    assert rules.main([write_gds(tmp_path / "notie.gds", shapes)]) != 0
    assert capsys.readouterr().out == ""
