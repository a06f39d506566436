"""opstate: each node of the core as a multiple of the supplies in each commanded state."""

import re

import pytest

import opstate
from wrdata import MeasureError

# Six operating points of a made-up core (two states, three supply points): a latch node at VDDH when
# on, a divider tap at 0.62 VDDH, a VDDL-level input, a driver's tap-regulator node (a threshold below
# VDDH, whatever VDDL), a node set by VDDL less a threshold, and nodes that must be left out (board,
# device-internal, branch, thermal).
SUPPLY_POINTS = {"a": (3.3, 1.2), "b": (3.0, 1.32), "c": (3.6, 1.32)}


def core(state, vddh, vddl):
    return {"vddh_s": vddh, "vddl_s": vddl, "xc.n1": state * vddh, "xc.vb": 0.62 * vddh,
            "on_a": state * vddl, "xc.xdra.pb": vddh - 1.03, "xc.nl": vddl - 0.45 + state * 0.2}


POINTS = {(s, p): core(s, *SUPPLY_POINTS[p]) for s in (0, 1) for p in "abc"}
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
    assert [evaluate(line, 3.3, 1.2, 0)[0] for line in lines] == ["xc.n1", "xc.vb", "on_a", "xc.xdra.pb", "xc.nl"]
    # at a supply pair that no run used: the latch node is VDDH when on and 0 off (not the swapped
    # state), the tap 0.62 VDDH in both, the input the logic supply when on, the regulator node
    # VDDH less its threshold whatever VDDL, the VDDL-side node VDDL less its threshold (0.2 V more on)
    for op_on, expected in ((0, {"xc.n1": 0.0, "xc.vb": 0.62 * 3.6, "on_a": 0.0, "xc.xdra.pb": 2.57,
                                 "xc.nl": 0.63}),
                            (1, {"xc.n1": 3.6, "xc.vb": 0.62 * 3.6, "on_a": 1.08, "xc.xdra.pb": 2.57,
                                 "xc.nl": 0.83})):
        got = dict(evaluate(line, 3.6, 1.08, op_on) for line in lines)
        assert got == pytest.approx(expected, abs=3e-4)


def test_a_threshold_is_a_constant_not_a_share(tmp_path):
    lines = opstate.nodesets(*([opstate.read_op(write(tmp_path) / f"opstate_{s}_{p}.txt") for p in "abc"]
                               for s in (0, 1)))
    line = next(line for line in lines if "xdra.pb" in line)
    assert line == ".nodeset v(xc.xdra.pb)={1.0000*vdd-1.0300}"


def test_a_node_missing_from_one_point_fails(tmp_path):
    points = {key: dict(values) for key, values in POINTS.items()}
    del points[(1, "c")]["xc.vb"]
    folder = write(tmp_path, points)
    with pytest.raises(MeasureError, match="xc.vb"):
        opstate.nodesets(*([opstate.read_op(folder / f"opstate_{s}_{p}.txt") for p in "abc"] for s in (0, 1)))


def test_supply_points_on_one_line_fail(tmp_path):
    # the corner's point halfway between the other two: no constant can be told from the shares
    points = {(s, p): core(s, *v) for s in (0, 1) for p, v in {"a": (3.3, 1.32), "b": (3.0, 1.32),
                                                                   "c": (3.6, 1.32)}.items()}
    assert opstate.main([str(write(tmp_path, points)), "--out", str(tmp_path / "x")]) == 2


def test_a_missing_point_file_fails(tmp_path):
    folder = write(tmp_path)
    (folder / "opstate_1_c.txt").unlink()
    assert opstate.main([str(folder), "--out", str(tmp_path / "x")]) == 2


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


def test_side_a_renames_side_a_and_leaves_the_rest_out():
    nets = {"on_a": "0", "xc.ona": "1", "xc.onab": "2", "la": "3", "vddh": "4", "vddl": "5",
            **{f"xc.gra{k}": f"1{k}" for k in (1, 2, 3)}, **{f"xc.gga{k}": f"2{k}" for k in (1, 2, 3)}}
    inner = {"xc.xlona.n1": "30", "xc.xdra.t1": "31", "xc.xsta.n2": "32", "xc.xdrb.t1": "99", "xc.xbia.pg": "98",
             "lb": "97", "xc.grb1": "96"}
    lines = [f".nodeset v({n})={{{v}}}" for n, v in {**nets, **inner}.items()]
    got = dict(line[len(".nodeset v("):].split(")=") for line in opstate.side_a(lines))
    assert got["in"] == "{0}" and got["on"] == "{1}" and got["onb"] == "{2}" and got["x"] == "{3}"
    assert got["gr2"] == "{12}" and got["gg3"] == "{23}"
    assert got["xl.n1"] == "{30}" and got["xd.t1"] == "{31}" and got["xs.n2"] == "{32}"
    assert not any(v in ("{99}", "{98}", "{97}", "{96}") for v in got.values())   # side B and the bias left out


def test_side_a_fails_without_a_net_or_an_instance():
    lines = [".nodeset v(on_a)={0}", ".nodeset v(xc.xdra.t1)={1}"]
    with pytest.raises(MeasureError, match="side A"):
        opstate.side_a(lines)


# ---- the top cell lira (--seq, --lira): the core's nodesets under xl., the sequencer's from its run

def seq_state(chip, vddl=1.2, rst=1.0):
    """The last line of a made-up sequencer run: a flop output, a clock buffer that follows CHIP, an
    inner node between two series devices, the logic inputs; node names as ngspice writes them."""
    return {"time": 1e-7, "vddl": vddl, "chip": chip * vddl, "test": 0.0, "step": 0.0, "rst_n": vddl,
            "xs.rst_s2": rst * vddl, "xs.x1.clkneg": (1 - chip) * vddl, "xs.x1.net9": 0.064,
            "on_a": chip * vddl, "n.xs.x1.xn0.nsg13_lv_nmos#GP": 0.3, "vdl#branch": -1e-8}


def write_seq(folder, states=(seq_state(0), seq_state(1))):
    """Each state as a transient's wrdata file: names (time first, then again among all), two rows."""
    for state, values in enumerate(states):
        names = ["time"] + list(values)
        first = [0.0] * len(names)
        last = [values["time"]] + list(values.values())
        (folder / f"opstate_seq_{state}.txt").write_text(
            "\n".join(" ".join(str(x) for x in row) for row in (names, first, last)) + "\n")
    return folder


def test_sequencer_nodes_are_shares_of_vddl_in_each_state(tmp_path):
    folder = write_seq(tmp_path)
    lines = opstate.seq_nodesets(*(opstate.read_last(folder / f"opstate_seq_{s}.txt") for s in (0, 1)))
    names = [evaluate(line, 3.3, 1.2, 0)[0] for line in lines]
    assert names == ["chip", "test", "step", "rst_n", "xl.xs.rst_s2", "xl.xs.x1.clkneg", "xl.xs.x1.net9"]
    for op_on in (0, 1):
        got = dict(evaluate(line, 3.6, 1.08, op_on) for line in lines)
        # at another VDDL: the clock buffer is VDDL when CHIP is low and 0 when high (not swapped), the
        # reset release VDDL in both, the inner node the same share of VDDL
        assert got == pytest.approx({"chip": op_on * 1.08, "test": 0.0, "step": 0.0, "rst_n": 1.08,
                                     "xl.xs.rst_s2": 1.08, "xl.xs.x1.clkneg": (1 - op_on) * 1.08,
                                     "xl.xs.x1.net9": 0.064 * 1.08 / 1.2}, abs=2e-4)


def test_lira_renames_the_core_and_adds_the_sequencer(tmp_path):
    (tmp_path / "core").mkdir()
    (tmp_path / "seq").mkdir()
    folder, seq = write(tmp_path / "core"), write_seq(tmp_path / "seq")
    out = tmp_path / "opstate_lira.spice"
    assert opstate.main([str(folder), "--out", str(tmp_path / "core.spice"), "--seq", str(seq),
                         "--lira", str(out)]) == 0
    names = [evaluate(line, 3.3, 1.2, 0)[0] for line in out.read_text().splitlines() if line.startswith(".nodeset")]
    assert names[:5] == ["xl.xc.n1", "xl.xc.vb", "xl.on_a", "xl.xc.xdra.pb", "xl.xc.nl"]
    assert "xl.xs.rst_s2" in names and "chip" in names and "on_a" not in names
    # the core's own file is unchanged by --seq
    plain = tmp_path / "plain.spice"
    assert opstate.main([str(folder), "--out", str(plain)]) == 0
    assert plain.read_text() == (tmp_path / "core.spice").read_text()


@pytest.mark.parametrize("states, says", [
    ((seq_state(0, rst=0.0), seq_state(1)), "still in reset"),
    ((seq_state(0, vddl=0.0), seq_state(1)), "no VDDL"),
    ((seq_state(0), {k: v for k, v in seq_state(1).items() if k != "xs.x1.net9"}), "xs.x1.net9"),
])
def test_a_sequencer_run_that_cannot_give_the_state_fails(tmp_path, states, says):
    folder = write_seq(tmp_path, states)
    with pytest.raises(MeasureError, match=says):
        opstate.seq_nodesets(*(opstate.read_last(folder / f"opstate_seq_{s}.txt") for s in (0, 1)))


def test_garbled_or_missing_sequencer_run_fails(tmp_path):
    (tmp_path / "opstate_seq_0.txt").write_text("time xs.a\n0 0\n1e-7 1.2x\n")
    with pytest.raises(MeasureError, match="not a number"):
        opstate.read_last(tmp_path / "opstate_seq_0.txt")
    (tmp_path / "opstate_seq_0.txt").write_text("time xs.a time\n1e-7 1.2 2e-7\n")
    with pytest.raises(MeasureError, match="two values"):
        opstate.read_last(tmp_path / "opstate_seq_0.txt")
    core = write(tmp_path)
    assert opstate.main([str(core), "--out", str(tmp_path / "x"), "--seq", str(tmp_path / "none"),
                         "--lira", str(tmp_path / "y")]) == 2
    assert opstate.main([str(core), "--out", str(tmp_path / "x"), "--seq", str(tmp_path)]) == 2
