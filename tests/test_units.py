"""layout/units.py: Magic's per-finger netlist joined into the schematic's units."""

import os
import subprocess
import sys

from conftest import ROOT

UNITS = os.path.join(ROOT, "layout", "units.py")

SCHEMATIC = """* two devices of 2 units, 2 fingers each
.subckt st X S G1 G2 VSS
XM1 X  G1 N1 VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=2
XM2 N1 G2 S  VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=2
XR1 X N1 VSS rppd w=1u l=10u b=0
.ends st
"""

FINGER = "sg13_hv_nmos ad={} pd={} as={} ps={} w=10u l=0.45u pre_layout=0"
CENTRE, OUTER = ("1.9p", "10.38u"), ("3.4p", "20.68u")


def finger(name, d, g, s, dside_centre):
    a, b = (CENTRE, OUTER) if dside_centre else (OUTER, CENTRE)
    return f"{name} {d} {g} {s} VSS " + FINGER.format(a[0], a[1], b[0], b[1])


def extracted(fingers, extra=()):
    return "\n".join(["* st, extracted by Magic", ".subckt st X S G1 G2 VSS", *fingers,
                      "X9 X n1 VSS rppd l=10u w=1u", "Cw1 X n1 1e-15", *extra, ".ends", ""])


# the resistor's body as Magic leaves it: a node of capacitors only, held by signoff's 1e15 ohm
BODY = ["Cw2 net_5_n10 VSS 4e-15", "Cw3 X net_5_n10 6e-17", "Cw4 net_5_n10 n1 8e-17",
        "Cw5 net_5_n10 S 2e-17", "Rfloat0 net_5_n10 0 1e15"]


def run(tmp_path, fingers, *flags, extra=()):
    sch, ext, out = (tmp_path / n for n in ("sch.spice", "ext.spice", "out.spice"))
    sch.write_text(SCHEMATIC)
    ext.write_text(extracted(fingers, extra))
    res = subprocess.run([sys.executable, UNITS, str(sch), str(ext), str(out), *flags],
                         capture_output=True, text=True)
    return res, (out.read_text() if out.exists() else "")


# device 1: X on the centre stripes, written both ways round; device 2: N1 on the centre stripes
GOOD = [finger("X0", "X", "G1", "n1", True), finger("X1", "n1", "G1", "X", False),
        finger("X2", "X", "G1", "n1", True), finger("X3", "X", "G1", "n1", True),
        finger("X4", "n1", "G2", "S", True), finger("X5", "S", "G2", "n1", False),
        finger("X6", "n1", "G2", "S", True), finger("X7", "n1", "G2", "S", True)]


def test_fingers_become_units_with_their_areas(tmp_path):
    res, out = run(tmp_path, GOOD)
    assert res.returncode == 0, res.stderr
    lines = [l for l in out.splitlines() if "sg13_hv_nmos" in l]
    assert lines[0].startswith("XM1 X G1 n1 VSS sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p")
    assert "as=6.8p" in lines[0] and lines[0].endswith("m=2")
    assert lines[1].startswith("XM2 n1 G2 S VSS sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p")
    assert "X9 X n1 VSS rppd" in out and "Cw1 X n1" in out


def test_separate_writes_one_line_a_unit(tmp_path):
    res, out = run(tmp_path, GOOD, "--separate")
    assert res.returncode == 0, res.stderr
    assert sum("sg13_hv_nmos" in l for l in out.splitlines()) == 4
    assert "XM1_1 X G1 n1 VSS" in out


def test_a_missing_finger_stops_it(tmp_path):
    res, _ = run(tmp_path, GOOD[:-1])
    assert res.returncode != 0
    assert "XM2: 3 fingers" in res.stderr


def test_a_finger_of_the_wrong_width_stops_it(tmp_path):
    bad = GOOD[:-1] + [GOOD[-1].replace("w=10u", "w=20u")]
    res, _ = run(tmp_path, bad)
    assert res.returncode != 0
    assert "XM2: a finger of w=20u l=0.45u, not w=10u l=0.45u" in res.stderr


def test_a_resistor_body_is_folded_into_its_ends(tmp_path):
    res, out = run(tmp_path, GOOD, extra=BODY)
    assert res.returncode == 0, res.stderr
    assert "net_5_n10" not in out and "Rfloat" not in out
    caps = {tuple(sorted(l.split()[1:3])): float(l.split()[3])
            for l in out.splitlines() if l.startswith("Cr")}
    assert caps[("VSS", "X")] == caps[("VSS", "n1")] == 2e-15
    assert caps[("S", "X")] == caps[("S", "n1")] == 1e-17
    assert abs(caps[("X", "n1")] - 7e-17) < 1e-22  # half of each end's own share lies across it
    assert "Cw1 X n1 1e-15" in out


def test_a_floating_node_that_is_no_body_stops_it(tmp_path):
    res, _ = run(tmp_path, GOOD, extra=["Cw2 net_1_1 VSS 4e-15", "Cw3 net_1_1 S 1e-15"])
    assert res.returncode != 0
    assert "net_1_1 connects to nothing but capacitors" in res.stderr
