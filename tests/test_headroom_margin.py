# ============================================================================
# test_headroom_margin.py  the headroom bench's margin on known devices
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# level-1 stand-ins under the kit's device names, |Vt| = 0.5 V
TOY = """known devices for the headroom margin
.param code=0
.global dn dm dw gn gp vhigh
.model toyn nmos level=1 vto=0.5 kp=100u
.model toyp pmos level=1 vto=-0.5 kp=50u
%s.subckt unit
xmu gp gp vhigh vhigh sky130_fd_pr__pfet_01v8
xmc gp gp vhigh vhigh sky130_fd_pr__pfet_01v8_lvt
.ends
.subckt mirror
xm1 dn gn 0 0 sky130_fd_pr__nfet_01v8
xm2 dn gn 0 0 sky130_fd_pr__nfet_01v8
xm3 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt
xm4 %s gn 0 0 sky130_fd_pr__nfet_01v8_lvt
.ends
.subckt fold
xmp1 gp gp vhigh vhigh sky130_fd_pr__pfet_01v8_lvt
xmp2 gp gp vhigh vhigh sky130_fd_pr__pfet_01v8_lvt
xmt dn gn 0 0 sky130_fd_pr__nfet_01v8
xma dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt
xmb dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt
xml1 gp gp vhigh vhigh sky130_fd_pr__pfet_01v8_lvt
xml2 gp gp vhigh vhigh sky130_fd_pr__pfet_01v8_lvt
.ends
.subckt latch
xmat dn gn 0 0 sky130_fd_pr__nfet_01v8
xma1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt
xma2 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt
.ends
.subckt column
xcell15 unit
xhalf unit
xpedestal0 unit
.ends
.subckt reference
xcell15 unit
xhalf unit
.ends
.subckt core
xcolumn mirror_column
xreference mirror
xfold fold
xlatch latch
.ends
.subckt mirror_column
xm1 dn gn 0 0 sky130_fd_pr__nfet_01v8
xm2 dn gn 0 0 sky130_fd_pr__nfet_01v8
xm3 %s gn 0 0 sky130_fd_pr__nfet_01v8_lvt
xm4 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt
.ends
.subckt readout
xcolumn column
xreference reference
xcore core
.ends
xdut readout
vhigh vhigh 0 1.8
vgp gp 0 0.8
vgn gn 0 0.9
vdn dn 0 1.0
* Vdsat 0.4 V: dm gives 100 mV at code 0 and 200 mV at code 16, dw 250 mV
* at code 0 and 150 mV at code 16
vdm dm 0 {0.5 + 0.1 * code / 16}
vdw dw 0 {0.65 - 0.1 * code / 16}
%s
.end
"""


KIT = "".join(".subckt sky130_fd_pr__%s d g s b\nmsky130_fd_pr__%s d g s b %s w=1u l=1u\n.ends\n"
              % (device, device, model) for device, model in [
                  ("nfet_01v8", "toyn"), ("nfet_01v8_lvt", "toyn"),
                  ("pfet_01v8", "toyp"), ("pfet_01v8_lvt", "toyp")])


def control():
    text = (ROOT / "benches" / "headroom.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def margin(tmp_path, reference_drain, column_drain, block=None):
    deck = tmp_path / "toy.sp"
    deck.write_text(TOY % (KIT, reference_drain, column_drain, block or control()))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^margin_mv = (\S+)$", result.stdout, re.M)
    return [float(value) for value in found], result.stdout


def test_diode_connected_pmos_has_known_margin(tmp_path):
    # NMOS at Vds 1.0 V and Vdsat 0.4 V; a diode-connected PMOS keeps |Vt|
    found, output = margin(tmp_path, "dn", "dn")
    assert found == [pytest.approx(500, abs=1)]


@pytest.mark.parametrize("reference_drain, column_drain, least", [
    ("dm", "dw", 100),      # the worst sits at code 0 in the reference mirror
    ("dw", "dm", 100),      # the same worst, found in the column mirror
    ("dw", "dn", 150),      # the worst sits at code 16
])
def test_least_margin_over_both_codes(tmp_path, reference_drain, column_drain, least):
    found, output = margin(tmp_path, reference_drain, column_drain)
    assert found == [pytest.approx(least, abs=1)], output


def test_missing_device_prints_no_figure(tmp_path):
    block = control().replace("xcore.xfold.xmb.msky130_fd_pr__nfet_01v8_lvt",
                              "xcore.xfold.xmq.msky130_fd_pr__nfet_01v8_lvt")
    found, output = margin(tmp_path, "dn", "dn", block)
    assert found == []
    assert "headroom incomplete" in output


def test_hz_devices_judged_before_the_edge(tmp_path):
    found, output = margin(tmp_path, "dn", "dn")
    judged = re.findall(r"^code (\d+) (idle|read) (\S+) vds", output, re.M)
    idle = {device for _, state, device in judged if state == "idle"}
    assert idle == {"xcore.xcolumn.xm4.msky130_fd_pr__nfet_01v8_lvt",
                    "xcore.xfold.xmp2.msky130_fd_pr__pfet_01v8_lvt",
                    "xcore.xlatch.xmat.msky130_fd_pr__nfet_01v8",
                    "xcore.xlatch.xma1.msky130_fd_pr__nfet_01v8_lvt",
                    "xcore.xlatch.xma2.msky130_fd_pr__nfet_01v8_lvt"}
    assert len(judged) == 2 * 28
