# ============================================================================
# test_offset_search.py  the offset bench's bisection on a known comparator
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def search(tmp_path, flip_current):
    """The bench's own search around an ideal comparator on RBL, which samples
    while the read is on and holds its decision on DOUT. The row gate and the
    probe half unit are ideal stand-ins under the bench's names: 2.5 uA out
    of OUT while SEL is high."""
    search_block = (ROOT / "benches" / "offset_search.inc").read_text()
    deck = tmp_path / "toy.sp"
    deck.write_text(
        "known comparator for the offset search\n"
        "vdd vdd 0 1.8\n"
        "vre xdut.re 0 pulse(0 1.8 20.2n 0.05n 0.05n 4.7n 10n)\n"
        "vbp xdut.vbp 0 1\n"
        "vbc xdut.vbc 0 0.5\n"
        ".subckt sky130_fd_sc_hd__and2_1 a b vgnd vnb vpb vpwr x\n"
        "bx x vgnd v = 1.8 * (v(a) > 0.9) * (v(b) > 0.9)\n"
        ".ends\n"
        ".subckt cim_half_cell sel out dump vbp vbc vdd vss\n"
        "bout vdd out i = 2.5u * (v(sel) > 0.9)\n"
        "bdump vdd dump i = 2.5u * (v(sel) < 0.9)\n"
        ".ends\n"
        "rsense xdut.rbl 0 1k\n"
        "bcompare compare 0 v = v(xdut.rbl) > %g ? 1.8 : 0\n"
        "vsample sample 0 pulse(0 1 20.5n 0.05n 0.05n 4n 10n)\n"
        "ssample compare dout sample 0 sampler\n"
        ".model sampler sw vt=0.5 ron=1 roff=1e12\n"
        "chold dout 0 1p\n%s\n.end\n"
        % (flip_current * 1e3, search_block))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^offset_units = (\S+)$", result.stdout, re.M)
    return [float(value) for value in found], result.stdout


@pytest.mark.parametrize("flip_current, offset", [(3.6e-6, 0.22), (1.0e-6, -0.30)])
def test_offset_known_answer(tmp_path, flip_current, offset):
    found, _ = search(tmp_path, flip_current)
    assert len(found) == 1
    assert found[0] == pytest.approx(offset, abs=0.01)


@pytest.mark.parametrize("flip_current, side", [(20e-6, "above"), (-5e-6, "below")])
def test_offset_outside_range_prints_no_figure(tmp_path, flip_current, side):
    found, output = search(tmp_path, flip_current)
    assert found == []
    assert "outside the search range " + side in output
