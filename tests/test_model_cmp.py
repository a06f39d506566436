"""model_cmp and model_vs_circuit: the model's and the circuit's compression and edge on known signals."""

import numpy as np
import pytest

import model_cmp
import model_vs_circuit
from conftest import write_wrdata
from wrdata import MeasureError

F0 = 1e9


def comp_file(path, gains_db, phases_deg, plan=range(0, 23)):
    lines = ["p_dbm a_re a_im b_re b_im"]
    for p, g, ph in zip(plan, gains_db, phases_deg):
        a = np.sqrt(2 * 50 * 1e-3 * 10 ** (p / 10))
        b = a * 10 ** (g / 20) * np.exp(1j * np.radians(ph))
        lines.append(f"{p} {a:.12e} 0 {b.real:.12e} {b.imag:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_model_compression_known(tmp_path):
    gains = np.concatenate([np.full(18, -0.6), [-0.7, -0.9, -1.6, -2.5, -3.3]])
    phases = np.linspace(-3.4, -15.0, 23)
    p, g, ph = model_cmp.compression(model_cmp.read_table(comp_file(tmp_path / "c.txt", gains, phases),
                                                          ["p_dbm", "a_re", "a_im", "b_re", "b_im"]))
    assert g == pytest.approx(gains, abs=1e-9)
    assert ph == pytest.approx(phases, abs=1e-9)  # the sign of the phase kept


def test_model_compression_wrong_plan(tmp_path):
    path = comp_file(tmp_path / "c.txt", np.zeros(22), np.zeros(22), plan=range(0, 22))
    with pytest.raises(MeasureError):
        model_cmp.compression(model_cmp.read_table(path, ["p_dbm", "a_re", "a_im", "b_re", "b_im"]))


@pytest.mark.parametrize("text", ["", "p a b\n1 2 3\n", "p_dbm a_re a_im b_re b_im\n0 1 0 x 0\n"])
def test_read_table_garbled(tmp_path, text):
    (tmp_path / "c.txt").write_text(text)
    with pytest.raises(MeasureError):
        model_cmp.read_table(str(tmp_path / "c.txt"), ["p_dbm", "a_re", "a_im", "b_re", "b_im"])


def envelope_run(e_rise, e_fall, step=10e-12):
    """The model's envelope under modulate's code: -0.45 off, +0.47 - 0.05j on, raised cosines of
    10-90% e_rise (on) and e_fall (off) starting at each chip boundary."""
    code = [int(c) for c in model_cmp.CODE]
    t = np.arange(0, model_cmp.T_START + 16 / model_cmp.RATE + 5e-9, step)
    w = np.zeros_like(t)
    for k in range(1, 16):
        if code[k] != code[k - 1]:
            e = e_rise if code[k] else e_fall
            span = e / 0.5903
            x = np.clip((t - model_cmp.T_START - k / model_cmp.RATE) / span, 0, 1)
            w += (1 if code[k] else -1) * (0.5 - 0.5 * np.cos(np.pi * x))
    off, on = -0.45 + 0.02j, 0.47 - 0.05j
    x = off + w * (on - off)
    return np.column_stack([t, x.real, x.imag])


@pytest.mark.parametrize("e_rise, e_fall", [(1.5e-9, 3.0e-9), (3.0e-9, 1.5e-9)])
def test_edge_of_envelope(e_rise, e_fall):
    figures, complete = model_cmp.edge_of_envelope(envelope_run(e_rise, e_fall))
    assert complete and figures["chip_errors"] == 0
    # modulate's one-period average lengthens a raised cosine's 10-90% a little (by under 0.1 ns
    # here); its 2 f0 image moves an edge by up to about 0.16 ns
    assert figures["edge_rise_ns"] == pytest.approx(e_rise * 1e9, abs=0.25)
    assert figures["edge_fall_ns"] == pytest.approx(e_fall * 1e9, abs=0.25)
    assert figures["edge_ns"] == pytest.approx(max(e_rise, e_fall) * 1e9, abs=0.25)


def p1db_file(path, gains_db, phases_deg):
    """A p1db.txt as the deck writes it: each step's output a sine of the gain and phase given, the
    source being sin(w t) of open-circuit amplitude 2 sqrt(2 * 50 * P)."""
    t = np.arange(0, 230e-9 + 2.5e-12, 5e-12)
    k = np.minimum((t // 10e-9).astype(int), 22)
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.arange(23) / 10))[k]
    g = 10 ** (np.asarray(gains_db)[k] / 20)
    ph = np.radians(np.asarray(phases_deg))[k]
    return write_wrdata(path, "time", t, {"v(rfout)": a * g * np.sin(2 * np.pi * F0 * t + ph)})


def test_circuit_compression_known(tmp_path):
    gains = np.concatenate([np.full(19, -0.6), [-0.8, -1.5, -2.4, -3.1]])
    phases = np.concatenate([np.full(19, 40.0), [38.0, 33.0, 25.0, 18.0]])
    g, ph = model_vs_circuit.circuit_compression(p1db_file(tmp_path / "p1db.txt", gains, phases))
    assert g == pytest.approx(gains, abs=1e-3)
    assert ph == pytest.approx(phases, abs=0.05)  # the phase against the incident wave, its sign kept


def test_circuit_compression_missing(tmp_path):
    with pytest.raises(MeasureError):
        model_vs_circuit.circuit_compression(str(tmp_path / "none.txt"))


def test_model_compression_file(tmp_path):
    path = tmp_path / "m.txt"
    path.write_text("# x\np_dbm gain_db phase_deg\n" + "".join(f"{p}.0 -0.6 -3.4\n" for p in range(23)))
    g, ph = model_vs_circuit.model_compression(str(path))
    assert len(g) == 23 and g[0] == -0.6
    path.write_text("# x\np_dbm gain_db phase_deg\n" + "".join(f"{p}.0 -0.6 -3.4\n" for p in range(22)))
    with pytest.raises(MeasureError):
        model_vs_circuit.model_compression(str(path))


@pytest.mark.parametrize("e_rise, e_fall", [(1.5e-9, 3.0e-9), (3.0e-9, 1.5e-9)])
def test_delays(e_rise, e_fall):
    # each raised cosine starts at its boundary: its 50% point is half its span later
    data = envelope_run(e_rise, e_fall)
    t = data[:, 0]
    v = np.real((data[:, 1] + 1j * data[:, 2]) * np.exp(2j * np.pi * F0 * t))
    result = model_vs_circuit.modulate.analyse(t, v, t, -v, model_cmp.CODE, model_cmp.T_START, 0.25)
    on, off = model_vs_circuit.delays(result, 0.0)
    assert on == pytest.approx(e_rise / 0.5903 / 2 * 1e9, abs=0.2)
    assert off == pytest.approx(e_fall / 0.5903 / 2 * 1e9, abs=0.2)
    on2, off2 = model_vs_circuit.delays(result, 0.5e-9)  # a later pin change: shorter delays
    assert on2 == pytest.approx(on - 0.5, abs=1e-9) and off2 == pytest.approx(off - 0.5, abs=1e-9)
