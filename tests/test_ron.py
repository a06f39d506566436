"""ron: Re Z of each stack's 1 GHz on-state reflection against its four-wire DC value."""

import numpy as np
import pytest

import ron
from conftest import write_wrdata
from wrdata import MeasureError

FREQ = np.linspace(0.9e9, 1.1e9, 21)


def gamma(z, z0=50.0):
    return (z - z0) / (z + z0)


def stack_z(r, f=FREQ, l=0.1e-9):
    """An on-state stack: R in series with its ground bond's inductance."""
    return r + 1j * 2 * np.pi * f * l


def test_re_z_from_gamma_and_from_v_i():
    assert ron.rez_from_gamma(gamma(1.3 + 0.6j), 50) == pytest.approx(1.3, rel=1e-12)
    assert ron.rez_from_gamma(gamma(1.3 + 0.6j, 25), 25) == pytest.approx(1.3, rel=1e-12)
    assert ron.rez_from_gamma(gamma(1.3 + 0.6j, 25), 50) != pytest.approx(1.3, rel=0.1)
    assert ron.rez_from_vi(0.013 + 0.02j, 0.01 + 0j) == pytest.approx(1.3)
    assert ron.rez_from_vi((1.3 + 0.6j) * (0.004 - 0.003j), 0.004 - 0.003j) == pytest.approx(1.3)
    with pytest.raises(MeasureError, match="open"):
        ron.rez_from_gamma(1.0 + 0j)
    with pytest.raises(MeasureError, match="zero current"):
        ron.rez_from_vi(1.0, 0.0)


def test_error_is_of_the_four_wire_value_over_re_z():
    assert ron.ron_err_pct(1.2, 1.5) == pytest.approx(20.0)  # not 25: the ratio's order shows
    assert ron.ron_err_pct(1.8, 1.5) == pytest.approx(20.0)
    assert ron.ron_err_pct(1.5, 1.2) == pytest.approx(25.0)
    with pytest.raises(MeasureError, match="not positive"):
        ron.ron_err_pct(1.2, -0.3)
    with pytest.raises(MeasureError, match="not positive"):
        ron.ron_err_pct(0.0, 1.2)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_each_stack_its_own_figure(tmp_path, tool, worse):
    # A: Re Z 1.5, R4 1.2 (20%); B: Re Z 1.0, R4 1.05 (5%); then the other way round.
    za, zb, r4a, r4b = (1.5, 1.0, 1.2, 1.05) if worse == "a" else (1.0, 1.5, 1.05, 1.2)
    path = write_wrdata(tmp_path / "ron.txt", "frequency", FREQ,
                        {"gamma_a": gamma(stack_z(za)), "gamma_b": gamma(stack_z(zb))})
    code, figures, err = tool("ron", path, "--r4a", r4a, "--r4b", r4b)
    assert code == 0, err
    big, small = 20.0, 5.0
    expected = {"rez_a_ohm": za, "rez_b_ohm": zb, "ron_err_a_pct": big if worse == "a" else small,
                "ron_err_b_pct": small if worse == "a" else big}
    assert figures == pytest.approx(expected, abs=1e-4)


def test_v_and_i_columns(tmp_path, tool):
    ia, ib = 0.01 * np.exp(0.3j) * np.ones_like(FREQ), 0.012 * np.exp(-0.2j) * np.ones_like(FREQ)
    path = write_wrdata(tmp_path / "vi.txt", "frequency", FREQ,
                        {"v(xa)": stack_z(1.25) * ia, "i(va)": ia, "v(xb)": stack_z(1.4) * ib, "i(vb)": ib})
    code, figures, err = tool("ron", path, "--r4a", 1.0, "--r4b", 1.4,
                              "--va", "v(xa)", "--ia", "i(va)", "--vb", "v(xb)", "--ib", "i(vb)")
    assert code == 0, err
    assert figures == pytest.approx({"rez_a_ohm": 1.25, "rez_b_ohm": 1.4, "ron_err_a_pct": 20.0,
                                     "ron_err_b_pct": 0.0}, abs=1e-4)
    code, _, err = tool("ron", path, "--r4a", 1.0, "--r4b", 1.4, "--va", "v(xa)", "--ia", "i(va)")
    assert code == 2 and "all four" in err


def test_four_wire_values_from_the_deck_log(tmp_path, tool):
    path = write_wrdata(tmp_path / "ron.txt", "frequency", FREQ,
                        {"gamma_a": gamma(stack_z(1.5)), "gamma_b": gamma(stack_z(1.0))})
    (tmp_path / "run.log").write_text("r4_a = 1.800000e+00\nr4_b               =  9.000000e-01\n")
    code, figures, err = tool("ron", "ron.txt", "--r4a", "run.log:r4_a", "--r4b", "run.log:r4_b",
                              "--dir", tmp_path)
    assert code == 0, err
    assert figures["ron_err_a_pct"] == pytest.approx(20.0, abs=1e-4)
    assert figures["ron_err_b_pct"] == pytest.approx(10.0, abs=1e-4)
    code, figures, err = tool("ron", "ron.txt", "--r4a", "run.log:r4_c", "--r4b", 1, "--dir", tmp_path)
    assert code == 2 and figures == {} and "no line 'r4_c = number'" in err


def test_failures(tmp_path, tool):
    good = {"gamma_a": gamma(stack_z(1.5)), "gamma_b": gamma(stack_z(1.0))}
    code, _, err = tool("ron", tmp_path / "none.txt", "--r4a", 1, "--r4b", 1)
    assert code == 2 and "none.txt" in err
    path = write_wrdata(tmp_path / "a.txt", "frequency", FREQ, {"gamma_a": good["gamma_a"]})
    code, _, err = tool("ron", path, "--r4a", 1, "--r4b", 1)
    assert code == 2 and "no column 'gamma_b'" in err
    path = write_wrdata(tmp_path / "r.txt", "frequency", FREQ, {"gamma_a": np.abs(good["gamma_a"]),
                                                               "gamma_b": good["gamma_b"]})
    code, _, err = tool("ron", path, "--r4a", 1, "--r4b", 1)
    assert code == 2 and "real where a complex" in err
    off_grid = FREQ + 1.5e6
    path = write_wrdata(tmp_path / "f.txt", "frequency", off_grid, good)
    code, _, err = tool("ron", path, "--r4a", 1, "--r4b", 1)
    assert code == 2 and "no frequency within" in err
    path = write_wrdata(tmp_path / "t.txt", "time", FREQ * 1e-18, {"x": FREQ})
    code, _, err = tool("ron", path, "--r4a", 1, "--r4b", 1)
    assert code == 2 and "needs 'frequency'" in err
    path = write_wrdata(tmp_path / "n.txt", "frequency", FREQ, {"gamma_a": gamma(-np.ones_like(FREQ) + 0j),
                                                               "gamma_b": good["gamma_b"]})
    code, figures, err = tool("ron", path, "--r4a", 1, "--r4b", 1)
    assert code == 2 and figures == {} and "not positive" in err


# ---- the sequencer's HIZ order in test mode (--test-mode)

VDDL = 1.2
T = np.arange(0.0, 800e-9, 0.05e-9)


def logic(edges, start=0.0, ramp=0.2e-9):
    """A VDDL-level pin with 0.2 ns ramps: edges are the times of its 50 % crossings, alternating."""
    v = np.full_like(T, start * VDDL)
    level = start
    for te in edges:
        level = 1 - level
        ramp_v = np.clip((T - te) / ramp + 0.5, 0, 1)
        v = np.where(T >= te - ramp / 2, (1 - level) * VDDL + (2 * level - 1) * VDDL * ramp_v, v)
    return v


def record(tmp_path, hiz, on_a, on_b, test=(10e-9,), vss=0.0, drop=None):
    columns = {"v(chip)": logic([]), "v(test)": logic(test), "v(step)": logic([]),
               "v(xl.hiz)": logic(hiz), "v(xl.on_a)": logic(on_a), "v(xl.on_b)": logic(on_b),
               "v(vss)": np.full_like(T, vss)}
    columns = {k: (v + vss if k != "v(vss)" else v) for k, v in columns.items()}
    if drop:
        del columns[drop]
    return write_wrdata(tmp_path / "ron_tm.txt", "time", T, columns)


def ac_file(tmp_path):
    return write_wrdata(tmp_path / "ron.txt", "frequency", FREQ,
                        {"gamma_a": gamma(stack_z(1.5)), "gamma_b": gamma(stack_z(1.0))})


def test_crossings_are_interpolated_with_their_direction():
    got = ron.crossings(T, logic([100e-9, 250.02e-9]), VDDL / 2)
    assert [d for _, d in got] == [1, -1]
    assert [tc for tc, _ in got] == pytest.approx([100e-9, 250.02e-9], abs=1e-12)


@pytest.mark.parametrize("order", ["short_first", "short_last"])
def test_known_edges_give_known_lead_and_after(tmp_path, tool, order):
    # normal-mode chips at 30 and 60 ns and the entry's ON_A rise at 150 ns with HIZ low from the
    # start (no lead judged); HIZ rises at 200. Then two changes: one led by 53 ns and followed by
    # HIZ's rise 48 ns later, the other 55 and 55 (A off, then B on), in either order.
    short, long_ = (53e-9, 48e-9), (55e-9, 55e-9)
    first, second = (short, long_) if order == "short_first" else (long_, short)
    hiz = [200e-9, 300e-9, 300e-9 + first[0] + first[1], 500e-9, 500e-9 + second[0] + second[1]]
    on_a = [30e-9, 60e-9, 150e-9, 300e-9 + first[0]]
    on_b = [500e-9 + second[0]]
    path = record(tmp_path, hiz, on_a, on_b, vss=0.05)
    code, figures, err = tool("ron", ac_file(tmp_path), "--r4a", 1.2, "--r4b", 1.05,
                              "--test-mode", path, "--vddl", VDDL)
    assert code == 0, err
    assert figures["hiz_lead_ns"] == pytest.approx(53.0, abs=0.01)
    assert figures["hiz_after_on_ns"] == pytest.approx(48.0, abs=0.01)
    assert figures["hiz_changes"] == 5
    assert figures["ron_err_a_pct"] == pytest.approx(20.0, abs=1e-4)


def test_hiz_high_at_a_change_gives_a_negative_lead():
    # HIZ rises at 200 ns and ON_A changes at 230 ns with it still high: lead -30 ns
    lead, after, n = ron.hiz_order(T, logic([10e-9]), logic([200e-9, 400e-9, 500e-9]),
                                   logic([150e-9, 230e-9]), logic([]), VDDL / 2)
    assert lead == pytest.approx(-30e-9, abs=1e-11)
    assert after == pytest.approx(50e-9, abs=1e-11)  # 150 ns to the rise at 200
    assert n == 2


def test_changes_before_test_rises_are_not_judged():
    # a change at 30 ns led by HIZ's fall 5 ns before, but TEST rises only at 40 ns; the one judged
    # comes 50 ns after HIZ's fall at 300 ns and 60 ns before its rise at 410 ns
    lead, after, n = ron.hiz_order(T, logic([40e-9]), logic([20e-9, 25e-9, 200e-9, 300e-9, 410e-9]),
                                   logic([30e-9, 350e-9]), logic([]), VDDL / 2)
    assert (lead, n) == (pytest.approx(50e-9, abs=1e-11), 1)
    assert after == pytest.approx(60e-9, abs=1e-11)


@pytest.mark.parametrize("case, says", [
    ({"test": ()}, "TEST never rises"),
    ({"on_a": [], "on_b": []}, "no change of ON"),
    ({"hiz": []}, "led by a fall"),
    ({"hiz": [200e-9, 300e-9], "on_a": [350e-9]}, "never rises after"),
    ({"drop": "v(xl.hiz)"}, "v(xl.hiz)"),
])
def test_a_record_that_cannot_be_judged_fails(tmp_path, tool, case, says):
    args = {"hiz": [200e-9, 300e-9, 400e-9], "on_a": [150e-9, 350e-9], "on_b": [], **case}
    path = record(tmp_path, **args)
    code, _, err = tool("ron", ac_file(tmp_path), "--r4a", 1.2, "--r4b", 1.05, "--test-mode", path,
                        "--vddl", VDDL)
    assert code == 2 and says in err, err


def test_test_mode_needs_vddl_and_a_file(tmp_path, tool):
    code, _, err = tool("ron", ac_file(tmp_path), "--r4a", 1.2, "--r4b", 1.05, "--test-mode",
                        tmp_path / "ron_tm.txt", "--vddl", VDDL)
    assert code == 2 and "ron_tm.txt" in err
    path = record(tmp_path, [200e-9, 300e-9, 400e-9], [150e-9, 350e-9], [])
    code, _, err = tool("ron", ac_file(tmp_path), "--r4a", 1.2, "--r4b", 1.05, "--test-mode", path)
    assert code == 2 and "--vddl" in err
    (tmp_path / "bad.txt").write_text(" time v(test)\n 0.0 nan\n")
    code, _, err = tool("ron", ac_file(tmp_path), "--r4a", 1.2, "--r4b", 1.05, "--test-mode",
                        tmp_path / "bad.txt", "--vddl", VDDL)
    assert code == 2
