# ============================================================================
# test_measure.py  known answers for the bench post script
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------


def ramp(start, stop, low, high, width=0.1e-9):
    return [(start, low), (start + width, high), (stop, high)]


def write_wave(path, clock, dout, stop=50e-9, step=10e-12):
    """Clock and DOUT from lists of (time, level) steps with 100 ps edges."""
    def level(steps, when):
        value = steps[0][1]
        for (t0, v0), (t1, v1) in zip(steps, steps[1:]):
            if t0 <= when < t1:
                return v0 + (v1 - v0) * min(1.0, (when - t0) / max(t1 - t0, 1e-15))
            if when >= t1:
                value = v1
        return value
    lines = ["time v(clk) v(dout)"]
    count = int(stop / step)
    for index in range(count + 1):
        when = index * step
        lines.append("%.6e %.6e %.6e" % (when, level(clock, when), level(dout, when)))
    path.write_text("\n".join(lines) + "\n")


def clock_steps(edges, high=5e-9):
    steps = [(0.0, 0.0)]
    for edge in edges:
        steps += [(edge - 0.05e-9, 0.0), (edge + 0.05e-9, VDD),
                  (edge + high - 0.05e-9, VDD), (edge + high + 0.05e-9, 0.0)]
    return steps


def dout_steps(changes):
    """DOUT from (time, level) changes, each a 100 ps edge."""
    steps = [(0.0, changes[0][1])]
    for when, level in changes[1:]:
        steps += [(when, steps[-1][1]), (when + 0.1e-9, level)]
    return steps


def run(args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py")] + args,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# ----------------------------------------------------------------------------
# Decision delay
# ----------------------------------------------------------------------------


def test_delay_known_answer(tmp_path):
    wave = tmp_path / "wave.txt"
    # read at 20 ns decides 0 after 3.2 ns, read at 30 ns decides 1 after 2.5 ns
    dout = dout_steps([(0, VDD), (23.2e-9, 0.0), (32.5e-9, VDD), (43e-9, 0.0)])
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout)
    result = run(["delay", str(wave), str(CASES / "two_cases.csv"), "--vdd", "1.8"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # settled band is 10 % of the supply, reached 10 ps into the 100 ps edge
    assert values["code0_sum0_ns"] == pytest.approx(3.29, abs=0.02)
    assert values["code0_sum1_ns"] == pytest.approx(2.59, abs=0.02)


def test_delay_swapped_decision_gives_no_value(tmp_path):
    wave = tmp_path / "wave.txt"
    # DOUT goes the wrong way at 20 ns: that case must print no figure
    dout = dout_steps([(0, 0.0), (23.2e-9, VDD), (32.5e-9, VDD)])
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout)
    result = run(["delay", str(wave), str(CASES / "two_cases.csv"), "--vdd", "1.8"])
    values = figures(result.stdout)
    assert "code0_sum0_ns" not in values
    assert "miss: code0_sum0" in result.stdout


def test_delay_from_the_same_level_gives_no_value(tmp_path):
    wave = tmp_path / "wave.txt"
    # the read at 10 ns decides 0 in error, so the read at 20 ns starts at 0
    dout = dout_steps([(0, 0.0), (32.5e-9, VDD), (43e-9, 0.0)])
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout)
    result = run(["delay", str(wave), str(CASES / "two_cases.csv"), "--vdd", "1.8"])
    values = figures(result.stdout)
    assert "code0_sum0_ns" not in values
    assert "miss: code0_sum0: DOUT not at the opposite level" in result.stdout
    assert values["code0_sum1_ns"] == pytest.approx(2.59, abs=0.02)


def test_delay_measures_from_rising_clock_edge(tmp_path):
    wave = tmp_path / "wave.txt"
    # a falling clock edge at 25 ns must not serve as the reference
    dout = dout_steps([(0, VDD), (26.0e-9, 0.0), (32.5e-9, VDD), (43e-9, 0.0)])
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout)
    values = figures(run(["delay", str(wave), str(CASES / "two_cases.csv"),
                          "--vdd", "1.8"]).stdout)
    assert values["code0_sum0_ns"] == pytest.approx(6.09, abs=0.02)


# ----------------------------------------------------------------------------
# Decision errors
# ----------------------------------------------------------------------------


def test_errors_counts_wrong_and_slow_decisions(tmp_path):
    wave = tmp_path / "wave.txt"
    # cycle 1 right, cycle 2 settles after the valid time, cycle 3 wrong
    dout = dout_steps([(0, VDD), (22e-9, 0.0), (36e-9, VDD), (42e-9, VDD)])
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout)
    values = figures(run(["errors", str(wave), str(CASES / "two_cases.csv"),
                          "--vdd", "1.8"]).stdout)
    assert values == {"errors": 2, "decisions": 3, "sums": 2}


def test_errors_all_right(tmp_path):
    wave = tmp_path / "wave.txt"
    dout = dout_steps([(0, VDD), (22e-9, 0.0), (32e-9, VDD), (42e-9, 0.0)])
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout)
    values = figures(run(["errors", str(wave), str(CASES / "two_cases.csv"),
                          "--vdd", "1.8"]).stdout)
    assert values["errors"] == 0


# ----------------------------------------------------------------------------
# Averages and AC figures
# ----------------------------------------------------------------------------


def step_wave(path, first, second):
    rows = ["time i(vdd)"]
    for index in range(201):
        when = index * 0.1e-9
        rows.append("%.6e %.6e" % (when, first if when < 10e-9 else second))
    path.write_text("\n".join(rows) + "\n")


def test_average_of_known_signal(tmp_path):
    wave = tmp_path / "wave.txt"
    # supply current flows into the source, so it is negative: -1 mA then -3 mA
    for first, second in ((-1e-3, -3e-3), (-3e-3, -1e-3)):
        step_wave(wave, first, second)
        values = figures(run(["average", str(wave), "power_mw=i(vdd)*-1e3*vdd",
                              "--vdd", "1.8", "--window", "0:20e-9"]).stdout)
        assert values["power_mw"] == pytest.approx(3.6, rel=0.01)


def test_average_picks_the_larger_window_in_either_order(tmp_path):
    wave = tmp_path / "wave.txt"
    for first, second in ((0.2e-6, 0.45e-6), (0.45e-6, 0.2e-6)):
        step_wave(wave, first, second)
        values = figures(run(["average", str(wave), "column_ua=i(vdd)*1e6",
                              "--window", "0:10e-9", "--window", "10e-9:20e-9"]).stdout)
        assert values["column_ua"] == pytest.approx(0.45, rel=0.01)


def test_average_bad_window_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    step_wave(wave, 1e-6, 1e-6)
    for window in ("0-10e-9", "0:40e-9"):
        result = run(["average", str(wave), "column_ua=i(vdd)*1e6", "--window", window])
        assert result.returncode != 0


def device_wave(path, first, second):
    """Two p-well currents: `first` steps from 0.1 uA to its value at 10 ns,
    `second` holds its value throughout."""
    rows = ["time col3 col4"]
    for index in range(201):
        when = index * 0.1e-9
        rows.append("%.6e %.6e %.6e" % (when, 0.1e-6 if when < 10e-9 else first, second))
    path.write_text("\n".join(rows) + "\n")


def test_largest_device_in_either_order(tmp_path):
    wave = tmp_path / "wave.txt"
    for first, second in ((0.6e-6, 0.25e-6), (0.25e-6, 0.6e-6)):
        device_wave(wave, first, second)
        values = figures(run(["average", str(wave), "column_ua=max(col3,col4)*1e6",
                              "--window", "0:10e-9", "--window", "10e-9:20e-9"]).stdout)
        assert values["column_ua"] == pytest.approx(0.6, rel=0.01)


def test_largest_device_keeps_the_sign(tmp_path):
    wave = tmp_path / "wave.txt"
    # a reverse current of 0.9 uA is larger in size but is no forward current
    device_wave(wave, -0.9e-6, 0.3e-6)
    values = figures(run(["average", str(wave), "column_ua=max(col3,col4)*1e6",
                          "--window", "10e-9:20e-9"]).stdout)
    assert values["column_ua"] == pytest.approx(0.3, rel=0.01)


@pytest.mark.parametrize("item", ["column_ua=max(col3)*1e6", "column_ua=max(col3,)*1e6",
                                  "column_ua=min(col3,col4)*1e6", "column_ua=max(col3,col9)*1e6"])
def test_largest_device_bad_item_fails(tmp_path, item):
    wave = tmp_path / "wave.txt"
    device_wave(wave, 0.6e-6, 0.25e-6)
    result = run(["average", str(wave), item, "--window", "0:10e-9"])
    assert result.returncode != 0
    assert "column_ua" not in result.stdout


def ac_table(path, poles):
    """Body-biased: two poles with the given Q; conventional: one pole."""
    f0, quality, f1 = poles
    rows = ["frequency body conventional"]
    for index in range(401):
        frequency = 1e6 * 10 ** (index / 100)
        s = 1j * frequency / f0
        body = abs(1 / (1 + s / quality + s * s))
        conventional = abs(1 / (1 + 1j * frequency / f1))
        rows.append("%.6e %.6e %.6e" % (frequency, body, conventional))
    path.write_text("\n".join(rows) + "\n")


def test_ac_first_order_and_peaking(tmp_path):
    table = tmp_path / "ac.txt"
    ac_table(table, (500e6, 1.0, 200e6))
    values = figures(run(["ac", str(table)]).stdout)
    assert values["bw_conventional_mhz"] == pytest.approx(200, rel=0.01)
    # Q = 1: peak 1.25 dB at 0.707 f0, -3 dB at 1.272 f0
    assert values["peaking_db"] == pytest.approx(1.25, abs=0.02)
    assert values["bw_mhz"] == pytest.approx(636, rel=0.01)


def test_ac_butterworth_has_no_peaking(tmp_path):
    table = tmp_path / "ac.txt"
    ac_table(table, (300e6, 1 / math.sqrt(2), 300e6))
    values = figures(run(["ac", str(table)]).stdout)
    assert values["bw_mhz"] == pytest.approx(300, rel=0.01)
    assert values["peaking_db"] == pytest.approx(0.0, abs=0.01)


# ----------------------------------------------------------------------------
# Bad input must fail
# ----------------------------------------------------------------------------


def test_garbled_wave_fails():
    result = run(["errors", str(CASES / "garbled_wave.txt"), str(CASES / "two_cases.csv"),
                  "--vdd", "1.8"])
    assert result.returncode != 0
    assert result.stdout.strip() == ""


def test_missing_wave_fails(tmp_path):
    result = run(["delay", str(tmp_path / "none.txt"), str(CASES / "two_cases.csv"),
                  "--vdd", "1.8"])
    assert result.returncode != 0


def test_missing_supply_fails(tmp_path, monkeypatch):
    wave = tmp_path / "wave.txt"
    write_wave(wave, clock_steps([10e-9, 20e-9, 30e-9, 40e-9]), dout_steps([(0, 0.0)]))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    result = run(["errors", str(wave), str(CASES / "two_cases.csv")])
    assert result.returncode != 0


def test_ac_without_3db_point_fails(tmp_path):
    table = tmp_path / "ac.txt"
    table.write_text("frequency body conventional\n1e6 1 1\n1e7 1 1\n1e8 1 1\n")
    assert run(["ac", str(table)]).returncode != 0
