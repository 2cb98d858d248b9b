"""Fallback counts and the dnl bench's summary, from logs with known answers"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import dnl_post  # noqa: E402
import fallbacks  # noqa: E402

from emeladder import linearity  # noqa: E402

UNIT = 100e-9
CORNER_CODES = [0, 1023, 31, 32, 63, 64, 127, 128, 255, 256, 383, 384, 511, 512, 639, 640, 767, 768, 895, 896,
                927, 928, 959, 960]
SAMPLE_CODES = CORNER_CODES


def read_case(name):
    return (CASES / name).read_text()


def test_clean_log_counts_every_mark():
    found = fallbacks.count(read_case("fallbacks_clean.log"), "stability")
    assert found == fallbacks.Count(start_points=2, start_fallbacks=0, points=3, fallbacks=0)


def test_start_point_fallback_is_counted_apart():
    found = fallbacks.count(read_case("fallbacks_start_point.log"), "compliance")
    assert found == fallbacks.Count(start_points=1, start_fallbacks=1, points=3, fallbacks=0)


def test_each_point_counts_once_however_many_notes():
    found = fallbacks.count(read_case("fallbacks_points.log"), "dnl")
    assert found == fallbacks.Count(start_points=2, start_fallbacks=0, points=4, fallbacks=2)


def test_marks_of_another_bench_do_not_count():
    with pytest.raises(fallbacks.LogError, match="no 'dnl: point' mark"):
        fallbacks.count(read_case("fallbacks_clean.log"), "dnl")
    with pytest.raises(fallbacks.LogError, match="above the first mark"):
        fallbacks.count(read_case("fallbacks_points.log"), "compliance")


@pytest.mark.parametrize("case, message", [
    ("fallbacks_truncated.log", "stopped before its end"),
    ("fallbacks_unmarked.log", "above the first mark"),
    ("fallbacks_no_point.log", "no measured analysis"),
    ("fallbacks_after_end.log", "after 'compliance: done'"),
])
def test_garbled_logs_are_refused(case, message):
    bench = "dnl" if "truncated" in case else "compliance"
    with pytest.raises(fallbacks.LogError, match=message):
        fallbacks.count(read_case(case), bench)


def test_empty_log_is_refused():
    with pytest.raises(fallbacks.LogError):
        fallbacks.count("", "dnl")


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(fallbacks.LogError, match="missing"):
        fallbacks.read(tmp_path, "dnl")


def test_post_script_fails_on_a_fallback(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read_case("fallbacks_points.log"))
    monkeypatch.setattr(sys, "argv", ["fallbacks.py", "dnl", "--folder", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        fallbacks.main()
    assert "2 measured analyses" in str(stop.value)
    assert "fallbacks = 2" in capsys.readouterr().out


def test_post_script_passes_a_clean_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read_case("fallbacks_start_point.log"))
    monkeypatch.setattr(sys, "argv", ["fallbacks.py", "compliance", "--folder", str(tmp_path)])
    fallbacks.main()
    assert "fallbacks = 0" in capsys.readouterr().out


def test_post_script_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["fallbacks.py", "dnl", "--folder", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        fallbacks.main()
    assert "missing" in str(stop.value)


# dnl summary over pin ends

def write_sweep(folder, side, codes, step_errors):
    """Ideal currents less code x 100 nA, with extra LSB added from each named code upward."""
    currents = np.arange(1024) * UNIT
    for code, extra in step_errors.items():
        currents[code:] += extra * UNIT
    lines = ["# code residual_from_code_x_100nA"]
    lines += [f"{code} {currents[code] - code * UNIT:.6e}" for code in codes]
    (folder / f"sweep_{side}.txt").write_text("\n".join(lines) + "\n")


def dnl_log(plan):
    """A clean dnl log that announces the given plan."""
    return read_case("fallbacks_clean.log").replace("stability:", "dnl:").replace(
        "dnl: start point, pin end 1", f"dnl: start point, pin end 1\n{plan}")


CORNER_PLAN = "dnl: corner run, code 0 at pin ends 0 1, carries at pin ends 0 1, ladder carries 32 64 928 960"
SAMPLE_PLAN = "dnl: mismatch sample, code 0 at pin ends 0 1, carries at pin ends 1, ladder carries 32 64 928 960"


def step_dnl(extra):
    # one step of 'extra' LSB also stretches the end-point LSB by extra / 1023
    return (1 + extra) * 1023 / (1023 + extra) - 1


@pytest.mark.parametrize("low, high, worst", [(0.3, -0.1, 0.3), (0.1, -0.4, -0.4)])
def test_worst_carry_of_either_pin_end(tmp_path, low, high, worst):
    (tmp_path / "run.log").write_text(dnl_log(CORNER_PLAN))
    write_sweep(tmp_path, 0, CORNER_CODES, {512: low})
    write_sweep(tmp_path, 1, CORNER_CODES, {640: high})
    result = dnl_post.evaluate(tmp_path)
    assert result.plan.kind == "corner run"
    assert [end.name for end in result.ends] == ["low", "high"]
    assert result.carry_dnl == pytest.approx(abs(step_dnl(worst)), abs=1e-6)


def write_zero_scale(folder, side, codes, zero):
    lines = ["# code residual_from_code_x_100nA"] + [f"{code} {zero if code == 0 else 0:.6e}" for code in codes]
    (folder / f"sweep_{side}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low, high", [(-2e-9, 5e-9), (-5e-9, 2e-9)])
def test_worst_zero_current_of_either_pin_end(tmp_path, low, high):
    (tmp_path / "run.log").write_text(dnl_log(CORNER_PLAN))
    write_zero_scale(tmp_path, 0, CORNER_CODES, low)
    write_zero_scale(tmp_path, 1, CORNER_CODES, high)
    result = dnl_post.evaluate(tmp_path)
    assert result.zero_currents == pytest.approx({"low": abs(low), "high": abs(high)})
    assert result.zero_current == pytest.approx(5e-9, rel=1e-6)


@pytest.mark.parametrize("low, high", [(-8e-9, 6e-9), (3e-9, -6e-9)])
def test_sample_reads_carries_at_one_end_and_code_0_at_both(tmp_path, low, high):
    (tmp_path / "run.log").write_text(dnl_log(SAMPLE_PLAN))
    write_zero_scale(tmp_path, 0, [0], low)
    write_sweep(tmp_path, 1, SAMPLE_CODES, {960: 0.2})
    result = dnl_post.evaluate(tmp_path)
    assert result.plan.kind == "mismatch sample"
    assert [end.name for end in result.ends] == ["high"]
    assert sorted(result.ends[0].carries) == sorted(dnl_post.MSB_CARRIES + [32, 64, 928, 960])
    assert result.carry_dnl == pytest.approx(step_dnl(0.2), abs=1e-6)

    # the high end's own code 0 is ideal here, so only the low end's sets the figure
    assert result.zero_current == pytest.approx(abs(low), rel=1e-6)


def test_sample_missing_a_top_carry_is_refused(tmp_path):
    (tmp_path / "run.log").write_text(dnl_log(SAMPLE_PLAN))
    write_zero_scale(tmp_path, 0, [0], 1e-9)
    write_sweep(tmp_path, 1, [code for code in SAMPLE_CODES if code != 959], {})
    with pytest.raises(linearity.SweepError, match="959"):
        dnl_post.evaluate(tmp_path)


def test_sample_missing_the_low_code_0_is_refused(tmp_path):
    (tmp_path / "run.log").write_text(dnl_log(SAMPLE_PLAN))
    (tmp_path / "sweep_0.txt").write_text("# code residual_from_code_x_100nA\n1 0\n")
    write_sweep(tmp_path, 1, SAMPLE_CODES, {})
    with pytest.raises(linearity.SweepError, match="code 0 is missing at the low pin end"):
        dnl_post.evaluate(tmp_path)


def test_missing_pin_end_is_refused(tmp_path):
    (tmp_path / "run.log").write_text(dnl_log(CORNER_PLAN))
    write_sweep(tmp_path, 0, CORNER_CODES, {})
    with pytest.raises(linearity.SweepError, match="sweep_1.txt is missing"):
        dnl_post.evaluate(tmp_path)


@pytest.mark.parametrize("plan, message", [
    ("", "found 0"),
    ("dnl: corner run, code 0 at pin ends 0 1, carries at pin ends 1, ladder carries 32 64 928 960", "both pin ends"),
    ("dnl: mismatch sample, code 0 at pin ends 1, carries at pin ends 1, ladder carries 32 64 928 960", "code 0 is read"),
    ("dnl: mismatch sample, code 0 at pin ends 0 1, carries at pin ends 1, ladder carries 64 960", "ladder carries"),
    ("dnl: mismatch sample, code 0 at pin ends 0 1, carries at pin ends 1 1, ladder carries 32 64 928 960", "distinct"),
    ("dnl: mismatch sample, code 0 at pin ends 0 1, carries at pin ends 2, ladder carries 32 64 928 960", "distinct"),
    ("dnl: mismatch sample, pin ends 1, ladder carries 64 960", "found 0"),
    (f"{CORNER_PLAN}\n{SAMPLE_PLAN}", "found 2"),
])
def test_unclear_plan_is_refused(plan, message):
    with pytest.raises(dnl_post.PlanError, match=message):
        dnl_post.read_plan(dnl_log(plan))


def test_dnl_post_fails_on_a_fallback(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(read_case("fallbacks_points.log"))
    write_sweep(tmp_path, 0, CORNER_CODES, {})
    write_sweep(tmp_path, 1, CORNER_CODES, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        dnl_post.main()
    assert "2 measured points" in str(stop.value)
    output = capsys.readouterr().out
    assert "fallbacks = 2" in output
    assert "carry_dnl_lsb = " in output
