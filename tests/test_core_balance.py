# ============================================================================
# test_core_balance.py  known answers for the core balance post script
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import core_balance  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(path, crossing, slope=-0.05e6, vr=0.8):
    """HZ falls (or rises) linearly through VR at the given current."""
    lines = ["i-sweep hz vr"]
    for step in range(161):
        current = 72e-6 + step * 0.1e-6
        lines.append("%.6e %.6e %.6e" % (current, vr + slope * (current - crossing), vr))
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_known_crossing(tmp_path, capsys):
    table = tmp_path / "core_balance.txt"
    sweep(table, 82.5e-6)
    assert core_balance.main([str(table)]) == 0
    values = figures(capsys)
    assert values["balance_ua"] == pytest.approx(82.5, abs=1e-3)
    assert values["error_units"] == pytest.approx(0.5, abs=1e-3)


def test_rising_and_falling_give_the_same_current(tmp_path):
    falling, rising = tmp_path / "falling.txt", tmp_path / "rising.txt"
    sweep(falling, 78.2e-6, slope=-0.05e6)
    sweep(rising, 78.2e-6, slope=0.05e6)
    for table in (falling, rising):
        columns, scale = core_balance.read_table(str(table))
        current = core_balance.balance_current(columns[scale], columns["hz"], columns["vr"])
        assert current == pytest.approx(78.2e-6, abs=1e-9)


def test_low_current_gives_a_negative_error(tmp_path, capsys):
    table = tmp_path / "core_balance.txt"
    sweep(table, 77.5e-6)
    assert core_balance.main([str(table)]) == 0
    assert figures(capsys)["error_units"] == pytest.approx(-0.5, abs=1e-3)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        core_balance.balance_current([1.0, 2.0, 3.0], [0.9, 0.8, 0.7], [0.5, 0.5, 0.5])


def test_two_crossings_fail():
    with pytest.raises(MeasureError):
        core_balance.balance_current([1.0, 2.0, 3.0, 4.0], [0.4, 0.6, 0.4, 0.3], [0.5] * 4)


def test_garbled_or_missing_table_fails(tmp_path):
    assert core_balance.main([str(CASES / "garbled_wave.txt")]) == 1
    assert core_balance.main([str(tmp_path / "none.txt")]) == 1
