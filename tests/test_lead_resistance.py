"""Lead resistance script against small drawn layouts with known answers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "lead_resistance.py"
CASES = ROOT / "tests" / "cases"
KIT_ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

METAL1, VIA1, METAL2, POLYRES = (8, 0), (19, 0), (10, 0), (128, 0)
METAL1_SHEET, METAL2_SHEET, VIA1_CUT = 0.110, 0.088, 9.0


def write(folder, shapes, labels, name="case.gds"):
    """Write one top cell of (layer, (left, bottom, right, top)) rectangles and (text, layer, x, y) labels in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(layer[0], 25)).insert(db.DText(text, db.DTrans(x, y)))
    path = folder / name
    layout.write(str(path))
    return path


def run(path, *options, itf=KIT_ITF):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--itf", str(itf), *options],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def leads(result):
    return [float(value) for value in re.findall(r"^lead to \S+ from .*: ([\d.]+) ohm$", result.stdout, re.M)]


def resistor(y, tail_to=30.0):
    """A 20 um body along x at height y, with its contact heads and a wide tail wire to x = tail_to."""
    return [(POLYRES, (0, y, 20, y + 2)),
            (METAL1, (-0.4, y + 0.1, -0.1, y + 1.9)),
            (METAL1, (20.1, y + 0.1, 20.4, y + 1.9)),
            (METAL1, (20.4, y + 0.1, tail_to, y + 1.9))]


def metal1_lead(y, length, width=1.0):
    """A first-metal lead of length / width squares from the head, ending on its label's point."""
    middle = y + 1.0
    return [(METAL1, (-0.4 - length, middle - width / 2, -0.4, middle + width / 2))]


# known answers

def test_straight_wire_reads_its_squares(tmp_path):
    shapes = resistor(0) + metal1_lead(0, 40)
    path = write(tmp_path, shapes, [("S1", METAL1, -40.3, 1.0), ("VSS", METAL1, 29.9, 1.0)])
    result = run(path)
    assert result.returncode == 0
    expected = 39.9 * METAL1_SHEET
    assert leads(result) == [pytest.approx(expected, rel=0.05)]


def test_half_width_wire_reads_twice(tmp_path):
    shapes = resistor(0) + metal1_lead(0, 40, width=0.5)
    path = write(tmp_path, shapes, [("S1", METAL1, -40.3, 1.0), ("VSS", METAL1, 29.9, 1.0)])
    result = run(path)
    assert leads(result) == [pytest.approx(2 * 39.9 * METAL1_SHEET, rel=0.05)]


def via_lead(y, cuts):
    """A short first-metal pad, a row of via cuts and a 40-square second-metal wire to the label."""
    middle = y + 1.0
    shapes = [(METAL1, (-2.4, y + 0.1, -0.4, y + 1.9)), (METAL2, (-2.4, y + 0.1, -0.4, y + 1.9)),
              (METAL2, (-22.4, middle - 0.25, -2.4, middle + 0.25))]
    for index in range(cuts):
        left = -2.2 + 0.41 * index
        shapes.append((VIA1, (left, middle - 0.095, left + 0.19, middle + 0.095)))
    return shapes


@pytest.mark.parametrize("cuts", [1, 4])
def test_wire_with_vias(tmp_path, cuts):
    shapes = resistor(0) + via_lead(0, cuts)
    path = write(tmp_path, shapes, [("S1", METAL2, -22.3, 1.0), ("VSS", METAL1, 29.9, 1.0)])
    result = run(path)
    assert result.returncode == 0
    wire = 39.8 * METAL2_SHEET
    [lead] = leads(result)
    assert lead == pytest.approx(wire + VIA1_CUT / cuts, abs=0.6)


def test_via_count_moves_the_lead_by_its_cuts(tmp_path):
    values = []
    for cuts in (1, 4):
        shapes = resistor(0) + via_lead(0, cuts)
        path = write(tmp_path, shapes, [("S1", METAL2, -22.3, 1.0), ("VSS", METAL1, 29.9, 1.0)], f"via{cuts}.gds")
        values += leads(run(path))
    assert values[0] - values[1] == pytest.approx(VIA1_CUT - VIA1_CUT / 4, rel=0.05)


# limits

def two_resistors(second_length, tail_bar_width):
    """Two resistors on their own spines, tails joined by a first-metal bar with VSS at its lower end."""
    shapes = resistor(0) + resistor(20) + metal1_lead(0, 40) + metal1_lead(20, second_length)
    shapes.append((METAL1, (30, 1.0, 30 + tail_bar_width, 21.0)))
    labels = [("S1", METAL1, -40.3, 1.0), ("S2", METAL1, -0.3 - second_length, 21.0),
              ("VSS", METAL1, 30 + tail_bar_width / 2, 1.1)]
    return shapes, labels


def test_equal_leads_and_a_wide_bar_pass(tmp_path):
    result = run(write(tmp_path, *two_resistors(40, 5.0)))
    assert result.returncode == 0
    assert "pass leads" in result.stdout
    assert "pass tails" in result.stdout


def test_unequal_leads_fail(tmp_path):
    result = run(write(tmp_path, *two_resistors(80, 5.0)))
    assert result.returncode != 0
    assert "fail leads" in result.stdout


def test_narrow_tail_bar_fails(tmp_path):
    # 20 um of 0.3 um first metal carries one branch's 12.8 uA, about 0.09 mV
    result = run(write(tmp_path, *two_resistors(40, 0.3)))
    assert result.returncode != 0
    assert "fail tails" in result.stdout


# inputs that must fail

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_layout_fails(tmp_path):
    damaged = tmp_path / "damaged.gds"
    damaged.write_text("not a layout, written as text to stand for a damaged stream file\n")
    result = run(damaged)
    assert result.returncode != 0
    assert "cannot read it as a layout" in result.stderr


def test_garbled_kit_file_fails(tmp_path):
    path = write(tmp_path, resistor(0) + metal1_lead(0, 40), [("S1", METAL1, -40.3, 1.0), ("VSS", METAL1, 29.9, 1.0)])
    result = run(path, itf=CASES / "lead_resistance_garbled.itf")
    assert result.returncode != 0
    assert "Metal3" in result.stderr


def test_kit_file_without_a_via_fails(tmp_path):
    itf = tmp_path / "short.itf"
    itf.write_text("".join(line for line in KIT_ITF.read_text().splitlines(keepends=True) if "VIA Via2" not in line))
    path = write(tmp_path, resistor(0) + metal1_lead(0, 40), [("S1", METAL1, -40.3, 1.0), ("VSS", METAL1, 29.9, 1.0)])
    result = run(path, itf=itf)
    assert result.returncode != 0
    assert "no entry for Via2" in result.stderr


def test_layout_without_resistors_fails(tmp_path):
    result = run(write(tmp_path, metal1_lead(0, 40), [("VSS", METAL1, -20, 1.0)]))
    assert result.returncode != 0
    assert "no resistor body" in result.stderr


def test_lead_without_a_spine_label_fails(tmp_path):
    result = run(write(tmp_path, resistor(0) + metal1_lead(0, 40), [("VSS", METAL1, 29.9, 1.0)]))
    assert result.returncode != 0
    assert "expected exactly one" in result.stderr


def test_layout_without_ground_fails(tmp_path):
    result = run(write(tmp_path, resistor(0) + metal1_lead(0, 40), [("S1", METAL1, -40.3, 1.0)]))
    assert result.returncode != 0
    assert "no VSS label" in result.stderr
