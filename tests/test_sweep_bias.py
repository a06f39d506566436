import os
import re

import pytest

import sweep_bias as sb
from sweep_taper import SweepError

BIAS = """.subckt lira_bias ON B VDDH VSS
xpgn pg p1 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4     $ make
xngp ng n2 VDDH VDDH sg13_hv_pmos w=150u l=0.45u ng=15   $ make
xngn ng n2 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20     $ break
.ends
"""


def widths(text):
    return {m.group(1): (float(m.group(2)), int(m.group(3)))
            for m in re.finditer(r"^(x\w+) .* w=(\S+)u l=\S+ ng=(\d+)", text, re.M)}


def test_scale_make_scales_the_make_side_only():
    w = widths(sb.scale_make(BIAS, 0.5))
    assert w["xpgn"] == (20.0, 2)
    assert w["xngp"] == (80.0, 8)  # 75 um rounds to eight fingers (round half to even)
    assert w["xngn"] == (200.0, 20)  # the break side stays
    w = widths(sb.scale_make(BIAS, 8))
    assert w["xpgn"] == (320.0, 32) and w["xngp"] == (1200.0, 120)


def test_scale_make_rounds_to_whole_fingers_and_keeps_one():
    w = widths(sb.scale_make(BIAS, 2.5))
    assert w["xpgn"] == (100.0, 10)
    assert w["xngp"] == (380.0, 38)  # 37.5 fingers round to 38
    w = widths(sb.scale_make(BIAS, 0.375))
    assert w["xpgn"] == (20.0, 2)  # 15 um rounds to two 10 um fingers (round half to even)
    assert w["xngp"] == (60.0, 6)
    w = widths(sb.scale_make(BIAS, 0.001))
    assert w["xpgn"] == (10.0, 1) and w["xngp"] == (10.0, 1)


def test_scale_make_fails_on_a_changed_or_missing_device():
    with pytest.raises(SweepError):
        sb.scale_make(BIAS.replace("w=40u", "w=30u"), 1)
    with pytest.raises(SweepError):
        sb.scale_make(BIAS.replace("xngp", "xngq"), 1)


def test_scale_make_finds_the_committed_bias_at_factor_one():
    path = os.path.join(os.path.dirname(__file__), "..", "ip", "lira_bias.spice")
    text = open(path).read()
    assert widths(sb.scale_make(text, 1)) == widths(text)
