"""Layout rule script against small drawn layouts with known answers."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(folder, shapes, name="case.gds"):
    """Write one top cell holding (layer, (left, bottom, right, top)) rectangles in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def tie(x, y):
    """A contacted substrate tie centred on a point."""
    return [(ACTIV, (x - 0.5, y - 0.5, x + 0.5, y + 0.5)), (PSD, (x - 0.7, y - 0.7, x + 0.7, y + 0.7)),
            (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def line_pair(layer, width, space, run, neighbour_width=0.2):
    """A wide line and a narrow one beside it, facing over the given run."""
    return [(layer, (0, 0, 100, width)), (layer, (10, width + space, 10 + run, width + space + neighbour_width))]


# latch-up tie distance

def test_n_plus_near_a_tie_passes(tmp_path):
    result = run(write(tmp_path, [(ACTIV, (0, 0, 5, 5))] + tie(20, 2.5)))
    assert result.returncode == 0
    assert "pass LU.b" in result.stdout


def test_n_plus_far_from_a_tie_fails(tmp_path):
    result = run(write(tmp_path, [(ACTIV, (0, 0, 5, 5))] + tie(30, 2.5)))
    assert result.returncode == 1
    assert "FAIL LU.b: 1 N+ part" in result.stdout


def test_far_end_of_a_long_n_plus_strip_fails(tmp_path):
    # the strip touches the tie's reach, but its left end lies 35 um away
    result = run(write(tmp_path, [(ACTIV, (0, 0, 40, 1))] + tie(45, 0.5)))
    assert result.returncode == 1
    assert "FAIL LU.b" in result.stdout


def test_uncontacted_tie_does_not_count(tmp_path):
    shapes = [(ACTIV, (0, 0, 5, 5)), (ACTIV, (10, 0, 11, 1)), (PSD, (9.8, -0.2, 11.2, 1.2))]
    assert run(write(tmp_path, shapes)).returncode == 1


def test_n_plus_in_an_nwell_is_not_judged(tmp_path):
    shapes = [(ACTIV, (0, 0, 5, 5)), (NWELL, (-1, -1, 6, 6))]
    assert run(write(tmp_path, shapes)).returncode == 0


# wide-line spacing

def test_metal1_beside_a_wide_line_fails(tmp_path):
    result = run(write(tmp_path, line_pair(METAL1, 0.4, 0.2, 0.5)))
    assert result.returncode == 1
    assert "FAIL M1 wide: 1 place" in result.stdout


def test_metal1_at_the_wide_space_passes(tmp_path):
    assert run(write(tmp_path, line_pair(METAL1, 0.4, 0.22, 0.5))).returncode == 0


def test_metal1_beside_a_line_of_exactly_the_width_passes(tmp_path):
    assert run(write(tmp_path, line_pair(METAL1, 0.3, 0.2, 5))).returncode == 0


def test_metal1_notch_in_a_wide_line_fails(tmp_path):
    shapes = [(METAL1, (0, 0, 0.4, 3)), (METAL1, (0, 0, 2, 0.4)), (METAL1, (0.6, 0.4, 1.0, 3))]
    result = run(write(tmp_path, shapes))
    assert result.returncode == 1
    assert "FAIL M1 wide" in result.stdout


def test_metal2_over_a_long_run_fails(tmp_path):
    result = run(write(tmp_path, line_pair(METAL2, 0.4, 0.23, 2)))
    assert result.returncode == 1
    assert "FAIL M2 wide: 1 place" in result.stdout


def test_metal2_over_a_short_run_passes(tmp_path):
    assert run(write(tmp_path, line_pair(METAL2, 0.4, 0.23, 0.9))).returncode == 0


def test_metal2_at_the_wide_space_passes(tmp_path):
    assert run(write(tmp_path, line_pair(METAL2, 0.4, 0.24, 2))).returncode == 0


def test_metal3_beside_a_very_wide_line_fails(tmp_path):
    result = run(write(tmp_path, line_pair(METAL3, 11, 0.5, 11)))
    assert result.returncode == 1
    assert "FAIL M3 wide 10: 1 place" in result.stdout


def test_metal3_beside_a_very_wide_line_over_a_short_run_passes(tmp_path):
    assert run(write(tmp_path, line_pair(METAL3, 11, 0.5, 9))).returncode == 0


def test_topmetal2_over_a_long_run_fails(tmp_path):
    result = run(write(tmp_path, line_pair(TOPMETAL2, 6, 4, 60, neighbour_width=2)))
    assert result.returncode == 1
    assert "FAIL TM2 wide: 1 place" in result.stdout


def test_topmetal2_over_a_short_run_passes(tmp_path):
    assert run(write(tmp_path, line_pair(TOPMETAL2, 6, 4, 40, neighbour_width=2))).returncode == 0


# inputs that can't be judged

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "can't read" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no stream file")
    assert run(path).returncode == 2


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr

