"""Placement table against its generator."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "placement.py"
TABLE = ROOT / "layout" / "placement.csv"


def check(path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(path), "--check"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_generator_reproduces_the_committed_table():
    assert check(TABLE).returncode == 0


def test_edited_table_is_refused(tmp_path):
    edited = tmp_path / "placement.csv"
    edited.write_text(TABLE.read_text().replace("R4A,resistor,4,101.500,17.000,R90", "R4A,resistor,4,101.500,318.000,R90"))
    result = check(edited)
    assert result.returncode != 0
    assert "differs" in result.stderr


def test_written_table_matches(tmp_path):
    written = tmp_path / "placement.csv"
    subprocess.run([sys.executable, str(GENERATOR), str(written)], check=True)
    assert written.read_text() == TABLE.read_text()
