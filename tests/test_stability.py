# ============================================================================
# test_stability.py  phase margin of the stability bench on known loops
# ============================================================================

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402


def sweep(loop, start=1e3, stop=1e10, points=561):
    frequency = [start * (stop / start) ** (index / (points - 1)) for index in range(points)]
    return frequency, [loop(2j * math.pi * f) for f in frequency]


def two_pole(gain, first, second):
    return lambda s: gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def expected_margin(gain, first, second):
    """Closed form of the two-pole loop: solve |T| = 1 by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = abs(two_pole(gain, first, second)(2j * math.pi * middle))
        low, high = (middle, high) if value > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second)), crossover


def test_single_pole_has_ninety_degrees():
    frequency, loop = sweep(lambda s: 100 / (1 + s / (2 * math.pi * 1e5)))
    margin, crossover, gain = stability.phase_margin(frequency, loop)
    assert margin == pytest.approx(90.6, abs=0.5)
    assert crossover == pytest.approx(1e7, rel=0.02)
    assert gain == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1e5, 2e7), (1e5, 5e8)])
def test_two_pole_margin_known_answer(first, second):
    frequency, loop = sweep(two_pole(100, first, second))
    margin, crossover, _ = stability.phase_margin(frequency, loop)
    want, want_crossover = expected_margin(100, first, second)
    assert margin == pytest.approx(want, abs=1.0)
    assert crossover == pytest.approx(want_crossover, rel=0.03)


def test_margin_below_forty_five_is_reported_as_such():
    # second pole near the unity crossing: about 28 degrees, not a pass
    frequency, loop = sweep(two_pole(1000, 1e5, 2e7))
    margin, _, _ = stability.phase_margin(frequency, loop)
    assert 20 < margin < 40


def test_loop_without_crossover_is_unconditionally_stable():
    frequency, loop = sweep(lambda s: 0.5 / (1 + s / (2 * math.pi * 1e6)))
    margin, crossover, gain = stability.phase_margin(frequency, loop)
    assert margin == 180 and crossover is None and gain == pytest.approx(0.5, rel=1e-3)


def test_positive_feedback_fails():
    frequency, loop = sweep(lambda s: -100 / (1 + s / (2 * math.pi * 1e5)))
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(frequency, loop)


def test_gain_still_above_one_at_the_end_fails():
    frequency, loop = sweep(lambda s: 1e9 / (1 + s / (2 * math.pi * 1e3)), stop=1e8)
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(frequency, loop)


def test_least_margin_in_either_order():
    loops = [("vr_idle", 110.0), ("rbl_clamp", 53.0)]
    assert stability.least_margin(loops) == ("rbl_clamp", 53.0)
    assert stability.least_margin(loops[::-1]) == ("rbl_clamp", 53.0)
    with pytest.raises(stability.StabilityError):
        stability.least_margin([])


def write_table(path, loop, frequency):
    rows = []
    for f, value in zip(frequency, loop):
        # inject 1 + 0j, return = -T
        ret = -value
        rows.append(" %.10e  1.0  0.0  %.10e  %.10e" % (f, ret.real, ret.imag))
    path.write_text("\n".join(rows) + "\n")


def test_table_round_trip(tmp_path):
    frequency, loop = sweep(two_pole(100, 1e5, 5e8), points=121)
    table = tmp_path / "loop.txt"
    write_table(table, loop, frequency)
    read_frequency, read_loop = stability.read_ac(table)
    assert read_frequency[0] == pytest.approx(1e3)
    assert read_loop[10] == pytest.approx(loop[10], rel=1e-6)


@pytest.mark.parametrize("text", ["", " 1e3 1 0 -5\n 2e3 1 0 -5\n 3e3 1 0 -5\n",
                                  " 1e3 1 0 -5 x\n 2e3 1 0 -5 0\n 3e3 1 0 -5 0\n",
                                  " 1e3 0 0 -5 0\n 2e3 0 0 -5 0\n 3e3 0 0 -5 0\n"])
def test_garbled_table_fails(tmp_path, text):
    table = tmp_path / "loop.txt"
    table.write_text(text)
    with pytest.raises(stability.StabilityError):
        stability.read_ac(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(stability.StabilityError):
        stability.read_ac(tmp_path / "absent.txt")
