"""Holder loop judgement and loop break, with known answers"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import holder  # noqa: E402


def single_pole_pair(frequency, gain, first, second):
    """Loop gain of two poles, in dB and continuous phase in deg."""
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_two_pole_loop_gives_its_analytic_margin():
    frequency = np.logspace(2, 9, 1401)
    gain_db, phase = single_pole_pair(frequency, 1e4, 1e3, 1e8)
    found = holder.crossings(frequency, gain_db, phase)
    assert len(found) == 1 and found[0].direction == "falling"

    # |T| = 1 where (f/1e3)^2 (1 + (f/1e8)^2) = 1e8, close to 1e7 Hz
    where = found[0].frequency
    assert abs(1e4 / np.sqrt((1 + (where / 1e3) ** 2) * (1 + (where / 1e8) ** 2)) - 1) < 2e-3
    expected = 180 - np.degrees(np.arctan(where / 1e3) + np.arctan(where / 1e8))
    assert found[0].margin == pytest.approx(expected, abs=0.05)


def test_short_case_interpolates_in_frequency():
    found = holder.crossings(*holder.read_loop(CASES / "holder_loop_short.txt"))
    assert len(found) == 1
    assert found[0].frequency == pytest.approx(1.5e6)
    assert found[0].margin == pytest.approx(180 - 110)


def hovering_loop(dips):
    """Gain that falls through 0 dB, comes back above it and falls again, with set phases there."""
    frequency = np.array([1e3, 1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    gain_db = np.array([40.0, 1.0, -1.0, -1.0, 1.0, 1.0, -1.0])
    phase = np.array([-90.0, dips[0], dips[0], dips[1], dips[1], dips[2], dips[2]])
    return frequency, gain_db, phase


@pytest.mark.parametrize("phases, worst", [((-150.0, -100.0, -90.0), 30.0), ((-90.0, -100.0, -150.0), 30.0)])
def test_every_crossing_is_judged_in_either_order(phases, worst):
    found = holder.crossings(*hovering_loop(phases))
    assert [crossing.direction for crossing in found] == ["falling", "rising", "falling"]
    assert [crossing.frequency for crossing in found] == pytest.approx([1.5e6, 3.5e6, 5.5e6])
    assert min(crossing.margin for crossing in found) == pytest.approx(worst)


def test_margin_wraps_a_phase_counted_from_plus_360():
    frequency, gain_db, phase = hovering_loop((-150.0, -100.0, -90.0))
    found = holder.crossings(frequency, gain_db, phase + 360)
    assert [crossing.margin for crossing in found] == pytest.approx([30.0, 80.0, 90.0])


@pytest.mark.parametrize("gain_db, message", [
    ([-1.0, -5.0, -10.0], "no loop gain"),
    ([10.0, 5.0, 1.0], "still at or above 0 dB"),
    ([10.0, float("nan"), -1.0], "not finite"),
])
def test_loops_that_cannot_be_judged_are_refused(gain_db, message):
    with pytest.raises(holder.BenchError, match=message):
        holder.crossings([1e3, 1e4, 1e5], gain_db, [-90.0, -100.0, -120.0])


def test_frequencies_must_rise():
    with pytest.raises(holder.BenchError, match="do not rise"):
        holder.crossings([1e3, 1e5, 1e4], [10.0, 1.0, -1.0], [-90.0, -100.0, -120.0])


@pytest.mark.parametrize("case, message", [
    ("holder_loop_garbled.txt", "line 3"),
    ("holder_loop_unnamed.txt", "does not start with the names"),
    ("holder_loop_absent.txt", "missing"),
])
def test_garbled_or_missing_loop_files_are_refused(case, message):
    with pytest.raises(holder.BenchError, match=message):
        holder.read_loop(CASES / case)


def test_loop_break_renames_the_follower_gate_alone():
    text, gate, followers = holder.open_out_stage(CASES / "out_stage_holder.spice")
    assert (gate, followers) == ("G2", 1)
    lines = text.splitlines()
    assert "XMF VDD HOLDER_LOAD DUMP VSS sg13_hv_nmos w=60u l=1u ng=6 m=1" in lines
    assert "XMP2 G2 VBP VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1" in lines
    assert "Vholder_probe HOLDER_LOAD G2 dc 0 ac 0" in lines
    assert "Iholder_probe 0 G2 dc 0 ac 0" in lines

    # the probe sits inside out_stage, and the other subcircuit keeps its own follower
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    assert lines.index("Iholder_probe 0 G2 dc 0 ac 0") < ends[0]
    assert "XMF VDD G2 DUMP VSS sg13_hv_nmos w=60u l=1u ng=6 m=1" in lines[ends[0]:]


def test_loop_break_finds_an_extracted_follower():
    text, gate, followers = holder.open_out_stage(CASES / "out_stage_extracted.spice")
    assert (gate, followers) == ("a_12_40#", 2)
    assert text.count("VDD HOLDER_LOAD DUMP VSS") == 2
    assert "X2 a_12_40# O1 VSS VSS sg13_hv_nmos w=8u l=16u" in text


def test_loop_break_without_a_follower_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "out_stage_holder.spice").read_text().replace("XMF VDD G2 DUMP", "XMF VDD G2 NODE", 1))
    with pytest.raises(holder.BenchError, match="no NMOS follower"):
        holder.open_out_stage(netlist)


def test_loop_break_without_out_stage_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt opamp VDD VSS\n.ends\n")
    with pytest.raises(holder.BenchError, match="found 0"):
        holder.open_out_stage(netlist)
