#!/usr/bin/env python3
# ============================================================================
# stability.py  loop gain of the read-out's feedback loops
# ============================================================================
"""Command bench of the stability row. Each feedback loop is broken at the
gate of one device: a large inductor keeps the operating point closed and a
large capacitor injects the test signal. The return ratio is T = -v(return) /
v(inject), and the phase margin is 180 degrees plus the phase of T where |T|
first falls through 1. The loops are

  vr_idle    VR follower with HZ and VS equalized onto VR (CLK low)
  vr_read    VR follower with the equalize switches open (a read)
  rbl_clamp  RBL excursion clamp in a read of 18 units against an idle
             level of 10.5 units, where it pulls RBL down

The HZ window clamps are single followers on HZ with no loop of their own.
The bench prints each loop's margin and DC loop gain, and phase_margin_deg,
the least margin of all."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNIT = 5e-6
BREAK_L = "1e9"
BREAK_C = "1e3"


class StabilityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------


def unwrapped_phase(values):
    """Phase in degrees, continuous from the first point."""
    phases, offset, last = [], 0.0, None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            while phase + offset - last > 180:
                offset -= 360
            while phase + offset - last < -180:
                offset += 360
        last = phase + offset
        phases.append(last)
    return phases


def phase_margin(frequency, loop):
    """Margin of a negative-feedback loop T(f), with T real and positive at the
    lowest frequency. Returns (margin_deg, crossover_hz, dc_gain); a loop whose
    gain never reaches 1 returns a margin of 180 degrees and no crossover."""
    if len(frequency) != len(loop) or len(frequency) < 3:
        raise StabilityError("the loop gain has %d points for %d frequencies"
                             % (len(loop), len(frequency)))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise StabilityError("the frequencies do not increase")
    dc_gain = abs(loop[0])
    if loop[0].real <= 0 or abs(loop[0].imag) > 0.1 * abs(loop[0]):
        raise StabilityError("the loop gain at %.3g Hz is %s, not positive real: "
                             "the loop is not negative feedback there"
                             % (frequency[0], loop[0]))
    if dc_gain <= 1:
        return 180.0, None, dc_gain
    phases = unwrapped_phase(loop)
    for index in range(1, len(loop)):
        if abs(loop[index]) < 1 <= abs(loop[index - 1]):
            g0, g1 = math.log(abs(loop[index - 1])), math.log(abs(loop[index]))
            share = g0 / (g0 - g1)
            f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
            crossover = math.exp(f0 + share * (f1 - f0))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180.0 + phase, crossover, dc_gain
    raise StabilityError("the loop gain is still above 1 at %.3g Hz" % frequency[-1])


def least_margin(margins):
    """The loop with the smallest margin, from (name, margin) pairs."""
    if not margins:
        raise StabilityError("no loop was measured")
    return min(margins, key=lambda item: item[1])


def read_ac(path):
    """Frequencies and T from a wrdata table of v(inject) and v(return)."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise StabilityError("cannot read %s: %s" % (path, error))
    if len(lines) < 3:
        raise StabilityError("%s holds no AC sweep" % path)
    frequency, loop = [], []
    for number, fields in enumerate(lines, start=1):
        # wrdata of two complex vectors on one scale: f, re, im, re, im
        if len(fields) != 5:
            raise StabilityError("%s line %d has %d fields, expected 5" % (path, number, len(fields)))
        try:
            f, inject_re, inject_im, return_re, return_im = (float(x) for x in fields)
        except ValueError:
            raise StabilityError("%s line %d is not numeric" % (path, number))
        inject = complex(inject_re, inject_im)
        if inject == 0:
            raise StabilityError("%s line %d has no injected signal" % (path, number))
        frequency.append(f)
        loop.append(-complex(return_re, return_im) / inject)
    return frequency, loop


# ----------------------------------------------------------------------------
# Netlists with a broken loop
# ----------------------------------------------------------------------------


def subckt(text, name):
    match = re.search(r"^\.subckt %s\b.*?^\.ends\b[^\n]*\n" % re.escape(name), text,
                      re.M | re.S | re.I)
    if not match:
        raise StabilityError("no subcircuit %s" % name)
    return match.group(0)


def break_gate(block, device, net, new_net, new_name, extra_port):
    """Copy of a subcircuit with one device's gate moved from net to new_net,
    which becomes a port."""
    lines = block.split("\n")
    header = lines[0].split()
    header[1] = new_name
    lines[0] = " ".join(header)
    lines = add_port(lines, extra_port)
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == device.lower():
            if fields[2] != net:
                raise StabilityError("%s has its gate on %s, not %s" % (device, fields[2], net))
            fields[2] = new_net
            lines[index] = " ".join(fields)
            found += 1
    if found != 1:
        raise StabilityError("%d devices named %s" % (found, device))
    return "\n".join(lines)


def add_port(lines, port):
    """Append a port to a subcircuit header that may run over + lines."""
    end = 0
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    lines = list(lines)
    lines[end] += " " + port
    return lines


def kit_cells(names):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    return "".join(subckt(text, name) for name in names)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SWEEP = """
.control
op
{ops}
ac dec 40 1e3 1e10
set wr_singlescale
wrdata {name}.txt v({inject}) v({ret})
.endc
.end
"""


def follower_deck(header, netlist, equalized):
    fold = break_gate(subckt(Path(netlist).read_text(), "cim_fold"), "XMB", "VR", "VRB",
                      "cim_fold_open", "VRB")
    eq, eqb = ("{vdd}", "0") if equalized else ("0", "{vdd}")
    name = "vr_idle" if equalized else "vr_read"
    return name, """stability of the VR follower
.include "%s"
.include "%s"
%s
vdd vdd 0 {vdd}
veq eq 0 %s
veqb eqb 0 %s
vstb stb 0 0
ibias ibias 0 10u
xbias ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias
* code 16 on both bitlines at idle, 18.5 units each
irblr 0 rblr %g
irbl 0 rbl %g
xreference rblr vgp vcasr vcasr vcasr 0 cim_mirror_reference
xcolumn rbl hz vcasc vcasc vcasc 0 cim_mirror
xfold vgp hz vs vr eq eqb vbn vbp vdd 0 vrb cim_fold_open
xlatch hz vs vr eq eqb stb vbn dout vdd 0 cim_latch
lbreak vr vrb %s
cbreak vrb inject %s
vinject inject 0 dc 0 ac 1
""" % (header, netlist, fold, eq, eqb, 18.5 * UNIT, 18.5 * UNIT,
       BREAK_L, BREAK_C) + SWEEP.format(ops="print v(vr) v(vgp)", name=name, inject="vrb", ret="vr")


def clamp_deck(header, netlist_path, hold_level):
    text = (ROOT / "spice" / "cim_column.spice").read_text()
    column = break_gate(subckt(text, "cim_column"), "xclamp", "clamp_gate", "clamp_break",
                        "cim_column_open", "clamp_break")
    # the hold node gets the idle level through 100 MOhm, far above its
    # impedance at the loop crossover and below the off switches' leakage
    column = column.replace(".ends", "rhold hold hold_set 1e8\n.ends", 1)
    column = "\n".join(add_port(column.split("\n"), "hold_set"))
    clamp = re.search(r"^xclamp\s.*?(?=^\S)", subckt(text, "cim_column"), re.M | re.S).group(0)
    load = clamp.replace("xclamp ", "xclamp_load ", 1).replace("RBL clamp_gate", "rbl_load xcolumn.clamp_gate", 1)
    rows = " ".join("0" for _ in range(16))
    code8 = " ".join(["vdd"] * 8 + ["0"] * 8)
    topup = " ".join("0" for _ in range(8))
    return "rbl_clamp", """stability of the RBL excursion clamp
.include "%s"
.include "%s"
%s
%s
vdd vdd 0 {vdd}
vre re 0 {vdd}
vreb reb 0 0
vhold hold_set 0 %.6f
ibias ibias 0 10u
xbias ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias
* a read at code 8 that the clamp must limit: no row is read, and a test
* current of 16 units joins the 2-unit pedestal, so 18 units flow against an
* idle level of 10.5; the cells' steering switches still load RBL
xcolumn %s %s 0 0 re reb %s %s rbl vbp vbc vdd 0 clamp_break hold_set cim_column_open
iread 0 rbl %g
xmirror rbl hz vcasc vcasc vcasc 0 cim_mirror
vhz hz 0 {0.55*vdd}
* the clamp's gate load stays on the clamp node
%s
lload rbl_load rbl %s
lbreak xcolumn.clamp_gate clamp_break %s
cbreak clamp_break inject %s
vinject inject 0 dc 0 ac 1
""" % (header, netlist_path, kit_cells(["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_1",
                                          "sky130_fd_sc_hd__einvp_2"]),
         column, hold_level, rows, rows, code8, topup, 16 * UNIT, load.strip(), BREAK_L, BREAK_L,
         BREAK_C) + SWEEP.format(ops="print v(rbl) v(xcolumn.clamp_gate)", name="rbl_clamp",
                             inject="clamp_break", ret="xcolumn.clamp_gate")


def idle_level_deck(header, netlist_path):
    """RBL of the idle column at code 8, which the hold node samples."""
    rows = " ".join("0" for _ in range(16))
    code8 = " ".join(["vdd"] * 8 + ["0"] * 8)
    topup = " ".join("0" for _ in range(8))
    return """idle RBL level at code 8
.include "%s"
.include "%s"
%s
.include "%s"
vdd vdd 0 {vdd}
vre re 0 0
vreb reb 0 {vdd}
ibias ibias 0 10u
xbias ibias vbp vbc vcasc vcasr vbn vdd 0 cim_bias
xcolumn %s %s 0 0 re reb %s %s rbl vbp vbc vdd 0 cim_column
xmirror rbl hz vcasc vcasc vcasc 0 cim_mirror
vhz hz 0 {0.55*vdd}
.control
op
let idle = v(rbl)
echo idle_rbl = $&idle
.endc
.end
""" % (header, netlist_path, kit_cells(["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_1",
                                        "sky130_fd_sc_hd__einvp_2"]),
       ROOT / "spice" / "cim_column.spice", rows, rows, code8, topup)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def simulate(folder, name, deck):
    path = folder / ("%s.sp" % name)
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / ("%s.log" % name)).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", result.stdout, re.M):
        raise StabilityError("ngspice failed on %s, see %s.log" % (name, name))
    return result.stdout


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print("stability.py: %s is not set" % missing, file=sys.stderr)
        return 2
    try:
        output = simulate(folder, "idle_rbl", idle_level_deck(header, netlist))
        match = re.search(r"^idle_rbl = (\S+)$", output, re.M)
        if not match:
            raise StabilityError("the idle RBL level was not printed")
        hold = float(match.group(1))
        decks = [follower_deck(header, netlist, True), follower_deck(header, netlist, False),
                 clamp_deck(header, netlist, hold)]
        margins = []
        for name, deck in decks:
            simulate(folder, name, deck)
            margin, crossover, dc_gain = phase_margin(*read_ac(folder / ("%s.txt" % name)))
            print("%s_margin_deg = %.4g" % (name, margin))
            print("%s_dc_gain = %.4g" % (name, dc_gain))
            if crossover is not None:
                print("%s_crossover_mhz = %.4g" % (name, crossover / 1e6))
            margins.append((name, margin))
    except (StabilityError, OSError, subprocess.TimeoutExpired) as error:
        print("stability.py: %s" % error, file=sys.stderr)
        return 2
    name, margin = least_margin(margins)
    print("phase_margin_deg = %.4g" % margin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
