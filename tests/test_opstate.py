"""opstate: each node of the core as a multiple of the supplies in each commanded state."""

import re

import pytest

import opstate
from wrdata import MeasureError

# Four operating points of a made-up core: a latch node at VDDH when on, a divider tap at 0.62 VDDH,
# a VDDL-level input, a driver's tap-regulator node (a threshold above VDDH's share), and nodes that
# must be left out (board, device-internal, branch, thermal).
POINTS = {
    (0, "a"): {"vddh_s": 3.3, "vddl_s": 1.2, "xc.n1": 0.0, "xc.vb": 0.62 * 3.3, "on_a": 0.0, "xc.xdra.pb": 3.3 - 1.03},
    (0, "b"): {"vddh_s": 3.0, "vddl_s": 1.32, "xc.n1": 0.0, "xc.vb": 0.62 * 3.0, "on_a": 0.0, "xc.xdra.pb": 3.0 - 1.03},
    (1, "a"): {"vddh_s": 3.3, "vddl_s": 1.2, "xc.n1": 3.3, "xc.vb": 0.62 * 3.3, "on_a": 1.2, "xc.xdra.pb": 3.3 - 1.03},
    (1, "b"): {"vddh_s": 3.0, "vddl_s": 1.32, "xc.n1": 3.0, "xc.vb": 0.62 * 3.0, "on_a": 1.32, "xc.xdra.pb": 3.0 - 1.03},
}
LEFT_OUT = {"xb.ha": 0.1, "n.xc.xm1.nsg13_hv_nmos#GP": 0.2, "l.xb.xh.l1#branch": 0.3, "xc.xrg1.dt": 0.0}


def write(folder, points=POINTS, extra=LEFT_OUT):
    for (state, point), values in points.items():
        names = ["src"] + list(values) + list(extra) + ["src"]  # ngspice writes the first vector twice
        numbers = [0.0] + list(values.values()) + list(extra.values()) + [0.0]
        (folder / f"opstate_{state}_{point}.txt").write_text(
            " ".join(names) + "\n" + " ".join(f"{x:.8e}" for x in numbers) + "\n")
    return folder


def evaluate(line, vdd, vddl, op_on):
    name, expression = re.match(r"\.nodeset v\((\S+)\)=\{(.*)\}$", line).groups()
    return name, eval(expression, {}, {"vdd": vdd, "vddl": vddl, "op_on": op_on})


def test_each_node_follows_its_supply_in_each_state(tmp_path):
    folder = write(tmp_path)
    out = tmp_path / "opstate.spice"
    assert opstate.main([str(folder), "--out", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if line.startswith(".nodeset")]
    assert [evaluate(line, 3.3, 1.2, 0)[0] for line in lines] == ["xc.n1", "xc.vb", "on_a", "xc.xdra.pb"]
    # at a supply pair that no run used: the latch node is VDDH when on and 0 off (not the swapped
    # state), the tap 0.62 VDDH in both, the input the logic supply when on, the regulator node
    # VDDH less its threshold whatever VDDL
    for op_on, expected in ((0, {"xc.n1": 0.0, "xc.vb": 0.62 * 3.6, "on_a": 0.0, "xc.xdra.pb": 2.57}),
                            (1, {"xc.n1": 3.6, "xc.vb": 0.62 * 3.6, "on_a": 1.08, "xc.xdra.pb": 2.57})):
        got = dict(evaluate(line, 3.6, 1.08, op_on) for line in lines)
        assert got == pytest.approx(expected, abs=2e-4)


def test_a_node_missing_from_one_point_fails(tmp_path):
    points = {key: dict(values) for key, values in POINTS.items()}
    del points[(1, "b")]["xc.vb"]
    with pytest.raises(MeasureError, match="xc.vb"):
        opstate.nodesets(*(opstate.read_op(write(tmp_path, points) / f"opstate_{s}_{p}.txt")
                           for s in (0, 1) for p in "ab"))


def test_equal_supply_points_fail(tmp_path):
    points = {key: dict(values, vddh_s=3.3, vddl_s=1.2) for key, values in POINTS.items()}
    assert opstate.main([str(write(tmp_path, points)), "--out", str(tmp_path / "x")]) == 2


@pytest.mark.parametrize("text, says", [
    ("xc.n1 vddh_s vddl_s\n0.0 3.3\n", "names but"),
    ("xc.n1 vddh_s vddl_s\n0.0 3.3 nan\n", "nan"),
    ("xc.n1 vddh_s vddl_s\n0.0 3.3 1.2x\n", "not a number"),
    ("xc.n1 vddl_s\n0.0 1.2\n", "no vddh_s"),
    ("xc.n1 vddh_s vddl_s\n", "found 1 lines"),
])
def test_garbled_operating_point_fails(tmp_path, text, says):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        opstate.read_op(path)


def test_missing_folder_fails(tmp_path):
    assert opstate.main([str(tmp_path / "none")]) == 2
