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
