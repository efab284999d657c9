# ============================================================================
# test_control_timing.py  the control bench's figures on known edges
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
EDGES = [10e-9, 20e-9, 30e-9, 40e-9]
HIGH = 5e-9
RISE = 0.1e-9

# CLK, EQ and STB from sources, and a resistor that draws a known current
DECK = """known edges for the control bench
vctl vctl 0 %g
rload vctl 0 %g
vclk clk 0 pwl(%s)
veq eq 0 pwl(%s)
vstb stb 0 pwl(%s)
.tran 10p 41n
%s
.end
"""


def pwl(steps):
    return " ".join("%.4fn %g" % (when * 1e9, level) for when, level in steps)


def pulses(starts, width, rest, active):
    """Pulses of the given width from each start, edges of RISE centred there."""
    steps = [(0.0, rest)]
    for start in starts:
        steps += [(start - RISE / 2, rest), (start + RISE / 2, active),
                  (start + width - RISE / 2, active), (start + width + RISE / 2, rest)]
    return steps


def control():
    text = (ROOT / "benches" / "control.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def figures(tmp_path, release, strobe, load=100e3, first_strobe=None, block=None,
            eq=True, stb=True):
    """Figures of the bench's control block, with release and strobe delays from each edge."""
    clock = pulses(EDGES, HIGH, 0.0, VDD)
    equalize = [(0.0, VDD)]
    if eq:
        equalize = pulses([edge + release for edge in EDGES], HIGH, VDD, 0.0)
    strobe_edges = [edge + strobe for edge in EDGES]
    if first_strobe is not None:
        strobe_edges[0] = EDGES[0] + first_strobe

    # each strobe falls with its clock
    strobes = [(0.0, 0.0)]
    if stb:
        for edge, start in zip(EDGES, strobe_edges):
            strobes += [(start - RISE / 2, 0.0), (start + RISE / 2, VDD),
                        (edge + HIGH - RISE / 2, VDD), (edge + HIGH + RISE / 2, 0.0)]

    deck = tmp_path / "edges.sp"
    deck.write_text(DECK % (VDD, load, pwl(clock), pwl(equalize), pwl(strobes),
                            block or control()))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    found = dict(re.findall(r"^(release_ns|strobe_ns|window_ns|strobe_shift_ps|supply_ua) = (\S+)$",
                            result.stdout, re.M))
    return {name: float(value) for name, value in found.items()}, result.stdout


def test_known_edges(tmp_path):
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9)
    assert found["release_ns"] == pytest.approx(0.4, abs=0.002), output
    assert found["strobe_ns"] == pytest.approx(2.5, abs=0.002), output
    assert found["window_ns"] == pytest.approx(2.1, abs=0.002), output
    assert found["strobe_shift_ps"] == pytest.approx(0, abs=2), output


def test_supply_current_of_a_known_load(tmp_path):
    # 1.8 V on 100 kOhm and on 50 kOhm
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9, load=100e3)
    assert found["supply_ua"] == pytest.approx(18.0, rel=1e-3), output
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9, load=50e3)
    assert found["supply_ua"] == pytest.approx(36.0, rel=1e-3), output


def test_window_follows_both_edges(tmp_path):
    found, output = figures(tmp_path, release=0.7e-9, strobe=2.2e-9)
    assert found["release_ns"] == pytest.approx(0.7, abs=0.002), output
    assert found["window_ns"] == pytest.approx(1.5, abs=0.002), output


@pytest.mark.parametrize("first, shift", [(2.7e-9, -200), (2.3e-9, 200)])
def test_first_read_against_the_judged_read(tmp_path, first, shift):
    # the judged read strobes at 2.5 ns, and a slower first read gives a negative shift
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9, first_strobe=first)
    assert found["strobe_ns"] == pytest.approx(2.5, abs=0.002), output
    assert found["strobe_shift_ps"] == pytest.approx(shift, abs=2), output


def test_missing_strobe_prints_no_figure(tmp_path):
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9, stb=False)
    assert found == {}
    assert "control incomplete" in output


def test_missing_release_prints_no_figure(tmp_path):
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9, eq=False)
    assert found == {}
    assert "control incomplete" in output


def test_unknown_supply_vector_prints_no_figure(tmp_path):
    block = control().replace("i(vctl)", "i(vnone)")
    found, output = figures(tmp_path, release=0.4e-9, strobe=2.5e-9, block=block)
    assert found == {}
    assert "control incomplete" in output
