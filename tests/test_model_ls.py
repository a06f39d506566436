"""model_ls: the side's copy, the nodesets, the one-bin Gamma per step and the edge projection.

Compression: a synthetic port where the incident wave steps through the plan and the reflected wave
is Gamma_k times it, Gamma_k known and complex per step (its phase turning one way), sampled at
uneven steps as ngspice writes. Edges: the reflected wave of a Gamma moving along raised cosines of
known 10-90% times and delays between two states, plus a carrier-independent pulse at each edge,
run twice with the carrier inverted; the readings are held to the same one-period average applied to
the known baseband projection (a reference that needs no carrier), within 0.2 ns: the average also
leaks the 2 f0 image of a moving envelope, which moves an edge by up to about 0.16 ns (as
modulate's own tests find for the same method); the two edges differ by 1.5 ns, so a swap shows.
"""

import os

import numpy as np
import pytest

import model_ls
from conftest import ROOT
from wrdata import MeasureError

F0 = 1e9


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


# ---------------------------------------------------------------- the side and its operating point

def test_side_copies_side_a():
    side = model_ls.side_subckt(read("ip/lira_core.spice"))
    lines = [line for line in side.splitlines() if line and not line.startswith("*")]
    assert lines[0].split()[:2] == [".subckt", "lira_side"]
    assert lines[0].split()[2:14] == model_ls.SIDE_PORTS
    assert "xds=-1" in lines[0]
    assert [line.split()[0] for line in lines[1:-1]] == model_ls.SIDE_A
    assert not any(net in side.split() for net in ("RFB", "LB", "BB", "ON_B", "TAP_B"))


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("XCcA RFA LA", "XCcA RFA LA cap_cmim w=1u l=1u m=1\nXCcA RFA LA"), "XCcA"),
    (lambda t: t.replace("XtpA ", "XtpQ "), "XtpA"),
    (lambda t: t.replace("cw_pLA LA VSS", "cw_pLA LB VSS"), "side B"),
])
def test_side_copy_fails(edit, match):
    with pytest.raises(MeasureError, match=match):
        model_ls.side_subckt(edit(read("ip/lira_core.spice")))


def test_nodesets_map_side_a_only():
    side = model_ls.side_subckt(read("ip/lira_core.spice"))
    nodes = model_ls.nodesets(read("benches/opstate.spice"), side)
    assert "xc.gga1" in nodes and "la" in nodes and "ba" in nodes
    assert any(n.startswith("xc.xsta.") for n in nodes) and any(n.startswith("xc.xdra.") for n in nodes)
    assert any(n.startswith("xc.xbia.") for n in nodes) and any(n.startswith("xc.xlona.") for n in nodes)
    assert not any(n.startswith(("xc.xstb.", "xc.xdrb.", "xc.xbib.", "xc.ggb", "xc.onb")) for n in nodes)
    assert "rfb" not in nodes and "on_b" not in nodes


def test_nodesets_missing_fails():
    side = model_ls.side_subckt(read("ip/lira_core.spice"))
    text = "\n".join(line for line in read("benches/opstate.spice").splitlines() if "xc.gga2)" not in line)
    with pytest.raises(MeasureError, match="xc.gga2"):
        model_ls.nodesets(text, side)


def test_evaluate_and_check():
    assert model_ls.evaluate("0.5329*vdd+0.0002+op_on*(0.4670*vdd-0.0002)", 3.3, 1.2) == pytest.approx(1.75877)
    assert model_ls.evaluate("0.5329*vdd+0.0002+op_on*(0.4670*vdd-0.0002)", 3.3, 1.2, 1) == pytest.approx(0.9999 * 3.3)
    with pytest.raises(MeasureError):
        model_ls.evaluate("__import__('os')", 3.3, 1.2)
    model_ls.check_op({"la": 3.29, "xc.gga1": 1.70}, {"la": 3.3, "xc.gga1": 1.759}, 3.3)
    with pytest.raises(MeasureError, match="la"):
        model_ls.check_op({"la": 0.1, "xc.gga1": 1.759}, {"la": 3.3, "xc.gga1": 1.759}, 3.3)


# ---------------------------------------------------------------- compression

def uneven_times(t_stop, seed=3):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(3e-12, 10e-12, int(t_stop / 3e-12) + 10))])
    return t[t <= t_stop + 10e-12]


def port_run(plan, gammas, ncyc=10):
    step = ncyc / F0
    t = uneven_times(len(plan) * step)
    k = np.minimum((t // step).astype(int), len(plan) - 1)
    amp = np.array([model_ls.port_amplitude(p) for p in plan])[k]
    g = np.asarray(gammas)[k]
    a = amp * np.sin(2 * np.pi * F0 * t)
    b = np.real(g * amp * np.exp(1j * (2 * np.pi * F0 * t - np.pi / 2)))  # Gamma times a, as phasors
    return t, a + b, 2 * a  # v(port) = a + b; v(src) = 2 a


def test_compression_known():
    plan = [-3.0, 5.0, 12.0, 17.0, 20.0]
    g0 = 0.94 - 0.11j
    rel = np.array([1.0, 0.999, 0.98 * np.exp(-0.02j), 0.85 * np.exp(-0.1j), 0.6 * np.exp(-0.35j)])
    t, port, src = port_run(plan, g0 * rel)
    amps, gams = model_ls.gammas(t, port, src, F0, 0.0, 10, 5, len(plan))
    assert amps == pytest.approx([model_ls.port_amplitude(p) for p in plan], rel=2e-3)
    assert gams == pytest.approx(g0 * rel, abs=2e-3)
    a_v, g = model_ls.compression_table(amps, gams)
    assert a_v[0] == 0 and g[0] == 1 and len(g) == len(plan) + 1
    assert g[1:] == pytest.approx(rel, abs=2e-3)
    assert np.angle(g[-1]) == pytest.approx(-0.35, abs=3e-3)  # the phase's sign kept


def test_compression_table_fails():
    with pytest.raises(MeasureError):
        model_ls.compression_table([0.2, 0.1, 0.3], [1, 1, 1])  # amplitude not rising
    with pytest.raises(MeasureError):
        model_ls.compression_table([0.1, 0.2], [1, 1])  # too few steps
    with pytest.raises(MeasureError):
        model_ls.compression_table([0.1, 0.2, 0.3], [0, 1, 1])  # nothing reflected at the smallest
    with pytest.raises(MeasureError):
        model_ls.compression_table([0.1, 0.2, 0.3], [1, np.nan, 1])


def test_one_db_point():
    a = np.array([0.0, 1.0, 2.0, 3.0])
    g = 10 ** (np.array([0.0, -0.2, -0.6, -1.4]) / 20)
    assert model_ls.one_db_point(a, g) == (pytest.approx(2.5), 1)
    assert model_ls.one_db_point(a, 10 ** (np.array([0, 0, -0.1, -0.5]) / 20)) == (3.0, 0)


def test_gammas_window_outside_fails():
    plan = [-3.0, 5.0, 12.0]
    t, port, src = port_run(plan, [0.9, 0.9, 0.9])
    with pytest.raises(MeasureError):
        model_ls.gammas(t, port, src, F0, 0.0, 10, 5, len(plan) + 1)


# ---------------------------------------------------------------- edges

CODE, RATE, T_START, RAMP = "0011100", 100e6, 10e-9, 0.1e-9
LEAK = 0.2e-9  # the one-period average's 2 f0 image (see above)
G_OFF, G_ON = 0.9 * np.exp(-0.2j), -0.85 * np.exp(0.15j)


def raised(x, e):
    span = e / 0.5903
    return np.clip(np.where(x < -span / 2, 0.0, np.where(x > span / 2, 1.0,
                                                          0.5 - 0.5 * np.cos(np.pi * (x + span / 2) / span))), 0, 1)


def on_weight(t, e_on, e_off, d_on, d_off):
    """0 off, 1 on: the code's changes, each 50% point delayed from the pin's (ramp's midpoint)."""
    w = np.zeros_like(t)
    chips = [int(c) for c in CODE]
    for k in range(1, len(chips)):
        if chips[k] != chips[k - 1]:
            pin = T_START + k / RATE + RAMP / 2
            if chips[k]:
                w += raised(t - pin - d_on, e_on)
            else:
                w -= raised(t - pin - d_off, e_off)
    return w


def edge_runs(e_on, e_off, d_on, d_off, amp=0.7, seed=5):
    out = []
    for n, sign in ((1, 1.0), (2, -1.0)):
        t = uneven_times(T_START + len(CODE) / RATE + 2e-9, seed + n)
        w = on_weight(t, e_on, e_off, d_on, d_off)
        g = G_OFF + w * (G_ON - G_OFF)
        pulse = 0.8 * np.exp(-((t - T_START - 2 / RATE - 2e-9) / 1e-9) ** 2)  # what does not follow the carrier
        b = sign * np.real(g * amp * np.exp(1j * 2 * np.pi * F0 * t)) + pulse
        out += [t, b]
    return out


def reference(e_on, e_off, d_on, d_off):
    """(on 10-90%, off 10-90%, on delay, off delay) of the known projection after a one-period average."""
    dt = 1e-13
    readings = []
    for kind, e, d, k in (("on", e_on, d_on, 2), ("off", e_off, d_off, 5)):
        pin = T_START + k / RATE + RAMP / 2
        t = pin + d + np.arange(-5e-9, 5e-9, dt)
        s = raised(t - pin - d, e)
        n = int(round(1 / F0 / dt))
        avg = np.convolve(s, np.ones(n) / n, mode="valid")
        tc = t[:len(avg)] + (n - 1) * dt / 2
        readings.append((np.interp(0.9, avg, tc) - np.interp(0.1, avg, tc), np.interp(0.5, avg, tc) - pin))
    return readings[0][0], readings[1][0], readings[0][1], readings[1][1]


@pytest.mark.parametrize("e_on, e_off, d_on, d_off", [
    (1.5e-9, 3.0e-9, 1.0e-9, 2.5e-9),
    (3.0e-9, 1.5e-9, 2.5e-9, 1.0e-9),  # both swapped: the readings must swap
])
def test_edges_known(e_on, e_off, d_on, d_off):
    t1, b1, t2, b2 = edge_runs(e_on, e_off, d_on, d_off)
    got = model_ls.edges(t1, b1, t2, b2, CODE, T_START, RATE, RAMP, 0.1)
    r_on, r_off, r_don, r_doff = reference(e_on, e_off, d_on, d_off)
    assert got["edge_on_s"] == pytest.approx(r_on, abs=LEAK)
    assert got["edge_off_s"] == pytest.approx(r_off, abs=LEAK)
    assert got["delay_on_s"] == pytest.approx(r_don, abs=LEAK)
    assert got["delay_off_s"] == pytest.approx(r_doff, abs=LEAK)
    assert got["delay_on_s"] == pytest.approx(d_on, abs=LEAK)  # a symmetric edge's 50% point is its own
    assert got["settled_amp_v"] == pytest.approx(abs(G_ON - G_OFF) * 0.7 / 2, rel=1e-3)


def test_edge_unfinished_fails():
    t1, b1, t2, b2 = edge_runs(1.0e-9, 1.0e-9, 1.0e-9, 9.8e-9)  # the off edge's 90% point beyond its chip
    with pytest.raises(MeasureError):
        model_ls.edges(t1, b1, t2, b2, CODE, T_START, RATE, RAMP, 0.1)


def test_edges_code_must_start_off():
    t1, b1, t2, b2 = edge_runs(1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9)
    with pytest.raises(MeasureError):
        model_ls.edges(t1, b1, t2, b2, "1100011", T_START, RATE, RAMP, 0.1)


def test_pwl_and_envelope():
    pwl = model_ls.pin_pwl("0011100", 100e6, 10e-9, 0.1e-9)
    assert pwl == "Von onr 0 PWL(0 0 3e-08 0 3.01e-08 {vddl} 6e-08 {vddl} 6.01e-08 0)"
    env = model_ls.envelope([-3.0, 20.0], 10e-9).split("(")[1].rstrip(")").split()
    values = [float(v) for v in env]
    assert values[1] == pytest.approx(2 * model_ls.port_amplitude(-3.0))
    assert values[-1] == pytest.approx(2 * 3.16228, rel=1e-5)


def test_deck_holds_the_side_and_the_board():
    side = model_ls.side_subckt(read("ip/lira_core.spice"))
    nodes = model_ls.nodesets(read("benches/opstate.spice"), side)
    text = model_ls.deck("t", ["h.spice"], side, nodes, "2.8n", "15n", "Brf src 0 V = 0", "Von onr 0 0", ["op"])
    lines = text.splitlines()
    assert lines.count("Xba HA RFA board_ind l=2.8n") == 1 and lines.count("Xfa LA BA board_ind l=15n") == 1
    assert lines.count("Xc RFA LA BA ON_A HIZ TAP_A FORCE SENSEP SENSEN VDDH VDDL VSS lira_side") == 1
    assert sum(line.startswith(".nodeset v(") for line in lines) == len(nodes)
    assert ".param op_on=0" in lines  # the commanded state is stacks off
    assert text.index(".control") > text.index("Xc RFA")
