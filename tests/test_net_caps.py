# ============================================================================
# test_net_caps.py  known answers for the extracted net capacitance
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import net_caps  # noqa: E402

NETLIST = """\
.subckt core A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 12.5f
C1 A B 0.02p
C2 B VSS 3f
.ends
"""


def test_known_sums():
    totals = net_caps.net_caps(NETLIST.splitlines(), ["A", "B"])
    assert totals["A"] == pytest.approx(32.5)
    assert totals["B"] == pytest.approx(23.0)


def test_order_of_nets_does_not_change_values():
    first = net_caps.net_caps(NETLIST.splitlines(), ["A", "B"])
    second = net_caps.net_caps(NETLIST.splitlines(), ["B", "A"])
    assert first == second


def test_missing_net_fails():
    with pytest.raises(net_caps.NetError):
        net_caps.net_caps(NETLIST.splitlines(), ["HZ"])


def test_garbled_value_fails():
    with pytest.raises(net_caps.NetError):
        net_caps.net_caps(["C0 A VSS twelve"], ["A"])


def test_short_line_fails():
    with pytest.raises(net_caps.NetError):
        net_caps.net_caps(["C0 A 1f"], ["A"])


def test_command_line_prints_and_fails(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    assert net_caps.main([str(netlist), "A"]) == 0
    assert "A_ff = 32.50" in capsys.readouterr().out
    assert net_caps.main([str(tmp_path / "none.spice"), "A"]) == 1
