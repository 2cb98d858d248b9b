"""Linearity code against synthetic ladders with known answers."""

import math

import numpy as np
import pytest

from emeladder import linearity
from emeladder.linearity import SweepError

UNIT = 100e-9
MSB_CARRIES = [128, 256, 384, 512, 640, 768, 896]


def ladder(step_errors=None):
    """Ideal DAC, with extra current (in LSB) added from each named code upward."""
    currents = np.arange(1024) * UNIT
    for code, extra in (step_errors or {}).items():
        currents[code:] += extra * UNIT
    return {code: float(current) for code, current in enumerate(currents)}


def expected_dnl(extra):
    # one step of 'extra' LSB also stretches the end-point LSB by extra / 1023
    return (1 + extra) * 1023 / (1023 + extra) - 1


def test_known_step_gives_its_dnl():
    values, worst = linearity.carry_dnl(ladder({384: 0.3}), MSB_CARRIES)
    assert worst == 384
    assert values[384] == pytest.approx(expected_dnl(0.3), abs=1e-9)
    assert values[384] == pytest.approx(0.2996, abs=2e-4)
    assert values[128] == pytest.approx(1023 / 1023.3 - 1, abs=1e-9)


def test_negative_step_keeps_its_sign():
    values, worst = linearity.carry_dnl(ladder({512: -0.4}), MSB_CARRIES)
    assert worst == 512
    assert values[512] == pytest.approx(expected_dnl(-0.4), abs=1e-9)
    assert values[512] < -0.39


def test_ideal_ladder_is_flat():
    dnl, inl = linearity.dnl_inl(ladder())
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_known_step_gives_its_inl():
    dnl, inl = linearity.dnl_inl(ladder({384: 0.3}))
    scale = 1023 / 1023.3
    assert inl[383] == pytest.approx(383 * scale - 383, abs=1e-9)
    assert inl[384] == pytest.approx(384.3 * scale - 384, abs=1e-9)
    assert inl[0] == 0 and inl[1023] == pytest.approx(0, abs=1e-9)
    assert dnl[383] == pytest.approx(expected_dnl(0.3), abs=1e-9)


def test_reversed_step_order_gives_the_same_answer():
    forward = ladder({384: 0.3, 640: -0.1})
    reverse = list(reversed(list(forward.items())))
    dnl_forward, inl_forward = linearity.dnl_inl(forward)
    dnl_reverse, inl_reverse = linearity.dnl_inl(reverse)
    assert np.array_equal(dnl_forward, dnl_reverse)
    assert np.array_equal(inl_forward, inl_reverse)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2), (0.4, -0.2), (-0.2, 0.4)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    sweep = ladder({256: first, 768: second})
    larger = 256 if abs(first) > abs(second) else 768
    for carries in (MSB_CARRIES, list(reversed(MSB_CARRIES))):
        for points in (sweep, list(reversed(list(sweep.items())))):
            values, worst = linearity.carry_dnl(points, carries)
            assert worst == larger
            assert math.copysign(1, values[worst]) == math.copysign(1, first if larger == 256 else second)


def test_parse_reads_code_current_lines():
    text = "# code current\n0 0\n1 1.0e-7\n1023 1.023e-4\n"
    assert linearity.parse_sweep(text) == {0: 0.0, 1: 1e-7, 1023: 1.023e-4}


@pytest.mark.parametrize("text", [
    "",
    "0 0\n1 abc\n",
    "0 0\n1\n",
    "0 0 5\n",
    "0 0\n0 1e-7\n",
    "0 0\n1.5 1e-7\n",
    "0 nan\n",
    "0 0\n2000 1e-7\n",
])
def test_garbled_sweep_is_refused(text):
    with pytest.raises(SweepError):
        linearity.parse_sweep(text)


def test_truncated_sweep_is_refused():
    points = ladder()
    del points[700]
    with pytest.raises(SweepError, match="missing"):
        linearity.dnl_inl(points)


def test_carry_without_end_points_is_refused():
    points = ladder()
    del points[1023]
    with pytest.raises(SweepError, match="1023"):
        linearity.carry_dnl(points, MSB_CARRIES)


def test_carry_without_its_codes_is_refused():
    points = {0: 0.0, 1023: 1.023e-4, 128: 1.28e-5}
    with pytest.raises(SweepError, match="127"):
        linearity.carry_dnl(points, [128])


def test_flat_sweep_is_refused():
    with pytest.raises(SweepError):
        linearity.carry_dnl({0: 1e-6, 1023: 1e-6, 127: 1e-6, 128: 1e-6}, [128])
