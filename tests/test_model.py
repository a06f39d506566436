"""lira_model (model/lira_model.sv, run in Icarus) and tools/model.py, against known answers.

The model's case (tests/cases/model_ideal.par): an ideal 3 dB quadrature hybrid with resistive ports,
off 150 ohm (Gamma +0.5) and on 50/3 ohm (Gamma -0.5), so S21 = j Gamma: +0.5j off, -0.5j on."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata

import model
from wrdata import MeasureError

IDEAL = os.path.join(CASES, "model_ideal.par")
MODEL_SV = os.path.join(ROOT, "model", "lira_model.sv")


def case(tmp_path, name="case.par", replace=None, drop=None, add=None):
    """The ideal case with lines replaced (key -> whole line), dropped (keys) or added."""
    out = []
    with open(IDEAL) as handle:
        for line in handle.read().splitlines():
            key = line.split()[0] if line.split() else ""
            if drop and key in drop:
                continue
            out.append(replace[key] if replace and key in replace else line)
    out += add or []
    path = tmp_path / name
    path.write_text("\n".join(out) + "\n")
    return str(path)


EDGES = {"edge_on_s": "edge_on_s 1 1e-9", "edge_off_s": "edge_off_s 1 0.6e-9",
         "delay_on_s": "delay_on_s 1 1.5e-9", "delay_off_s": "delay_off_s 1 1.2e-9"}

TB = """`timescale 1ps/1fs
module t;
  real o_re, o_im, in_re = 1.0, in_im = 0.0;
  logic on_a = %(on)s, on_b = %(on)s, hiz = 0, tap_a = 0, tap_b = 0;
  logic open_a, open_b;
  int rings, fd;
  lira_model #(.PARAMS(%(params)s), .FC(%(fc)s), .DT(1e-12)) u (.RFIN_RE(in_re), .RFIN_IM(in_im),
    .RFOUT_RE(o_re), .RFOUT_IM(o_im), .ON_A(on_a), .ON_B(on_b), .HIZ(hiz), .TAP_A(tap_a), .TAP_B(tap_b),
    .OPEN_A(open_a), .OPEN_B(open_b), .RINGS(rings));
  initial begin
    fd = $fopen("%(out)s", "w");
    forever begin #1; $fwrite(fd, "%%0.1f %%.12e %%.12e %%0d %%b %%b\\n", $realtime, o_re, o_im, rings, open_a, open_b); end
  end
  initial begin
%(script)s
    #2 $fclose(fd);
    $finish;
  end
endmodule
"""


def icarus(tmp_path, params, script="#10;", on="0", fc="1e9"):
    """Compile the model with a small bench and run it: (exit code, log, rows of time re im rings open_a open_b)."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus (iverilog, vvp) is not on the path: the model can't be checked")
    out = tmp_path / "out.txt"
    tb = tmp_path / "t.sv"
    tb.write_text(TB % {"on": on, "params": f'"{params}"', "fc": fc, "out": out, "script": script})
    binary = tmp_path / "t.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), MODEL_SV, str(tb)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr + done.stdout
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    rows = []
    if out.exists():
        for line in out.read_text().splitlines():
            w = line.split()
            rows.append((float(w[0]), float(w[1]), float(w[2]), int(w[3]), w[4], w[5]))
    return run.returncode, run.stdout + run.stderr, rows


# ---------------------------------------------------------------- the model in Icarus

def test_ideal_hybrid_through_the_testbench(tmp_path):
    """model_tb.sv at 21 carriers: S21 = +0.5j off, -0.5j on (a factor 2 or a sign would show)."""
    result = model.run_model(str(tmp_path), IDEAL)
    for state, want in ((0, 0.5j), (1, -0.5j)):
        freq, s = result[state]
        assert np.allclose(freq, model.TB_FREQ)
        assert np.allclose(s, want, atol=1e-9)
    fig = model.figures(result, (result[1][0], result[1][1]), (result[0][0], result[0][1]))
    assert fig["il_off_db"] == pytest.approx(6.0206, abs=1e-4)
    assert fig["phase_err_deg"] == pytest.approx(0.0, abs=1e-6)


def test_reference_agrees_with_the_model_on_a_lossy_case(tmp_path):
    """Every part of the composition and a ground bond, against the numpy reference of the same equations."""
    f = np.array([0.8e9, 1.0e9, 1.2e9])
    w = 2j * np.pi * f
    keys = model.read_params(IDEAL)
    keys.update({"z_x_off": 9e3 / (1 + w * 9e3 * 1.5e-12), "z_x_on": 1.2 + 0 * f,
                 "z_x_off_tap": 7e3 / (1 + w * 7e3 * 1.6e-12), "z_x_on_tap": 1.1 + 0 * f,
                 "z_b_off": 0.7 + 1 / (w * 50e-12), "z_b_on": 0.75 + 1 / (w * 50e-12),
                 "z_b_open_off": 1e3 + 0 * f, "z_b_open_on": 2e3 + 0 * f,
                 "z_cc": 1 / (w * 10.8e-12), "z_pad_rf": 1 / (w * 0.13e-12), "z_pad_x": 1 / (w * 0.21e-12),
                 "z_pad_b": 1 / (w * 0.13e-12), "z_lb": w * 2.8e-9 * (1 - 1j / 30), "z_lf": w * 15e-9 * (1 - 1j / 30),
                 "z_gnd": w * 0.1e-9 * (1 - 1j / 30)})
    # a hybrid with loss and mismatch: every entry nonzero
    s = np.array([[0.05, -0.69j, -0.70, 0.03j], [-0.69j, 0.04, 0.02j, -0.70], [-0.70, 0.02j, 0.06, -0.69j],
                  [0.03j, -0.70, -0.69j, 0.05]])
    for i in range(4):
        for j in range(4):
            keys[f"s{i + 1}{j + 1}"] = s[i, j] * np.exp(-1j * (f - 1e9) / 1e9)
    params = model.write_params(str(tmp_path / "lossy.par"), keys, "test")
    result = model.run_model(str(tmp_path), params)
    for state in (0, 1):
        freq, got = result[state]
        want = np.array([model.reference_s21(keys, x, state) for x in freq])
        assert np.allclose(got, want, rtol=1e-9, atol=1e-12)
    # the case exercises the ground bond: without it the on state's S21 moves
    keys0 = dict(keys, z_gnd=0 * f + 0j)
    assert abs(model.reference_s21(keys0, 1e9, 1) - model.reference_s21(keys, 1e9, 1)) > 1e-3


def test_edge_times_and_delays(tmp_path):
    """10-90% of the moving Gamma as given (1 ns on, 0.6 ns off), its 50% point the delay after the pin."""
    params = case(tmp_path, replace=EDGES)
    rc, log, rows = icarus(tmp_path, params, "#5000 on_a = 1; on_b = 1;\n#15000 on_a = 0; on_b = 0;\n#10000;")
    assert rc == 0, log
    t = np.array([r[0] for r in rows])
    y = np.array([r[2] for r in rows])   # Im S21: +0.5 off, -0.5 on
    assert y[0] == pytest.approx(0.5) and y[np.searchsorted(t, 19000)] == pytest.approx(-0.5)
    assert y[-1] == pytest.approx(0.5)

    def cross(level, start, falling):
        pick = t > start
        tt, yy = t[pick], y[pick]
        s = (yy - level) * (1 if falling else -1)
        i = int(np.argmax(s < 0))
        return tt[i - 1] + (tt[i] - tt[i - 1]) * (yy[i - 1] - level) / (yy[i - 1] - yy[i])

    on10, on50, on90 = (cross(0.5 - 1.0 * k, 5000, True) for k in (0.1, 0.5, 0.9))
    assert on90 - on10 == pytest.approx(1000, abs=3)
    assert on50 == pytest.approx(5000 + 1500, abs=2)
    off10, off50, off90 = (cross(-0.5 + 1.0 * k, 20000, False) for k in (0.1, 0.5, 0.9))
    assert off90 - off10 == pytest.approx(600, abs=3)
    assert off50 == pytest.approx(20000 + 1200, abs=2)


def test_compression_on_the_off_state_only(tmp_path):
    """g(A) = 1 - 0.5 A (complex table, A in volts): the ideal hybrid puts 1/sqrt2 V on each port."""
    table = {"comp_a_v": "comp_a_v 2 0 1", "comp_g": "comp_g 2 1 0 0.5 0"}
    a = 1 / np.sqrt(2)
    for on, want in (("0", 0.5j * (1 - 0.5 * a)), ("1", -0.5j)):
        rc, log, rows = icarus(tmp_path, case(tmp_path, replace=table), on=on)
        assert rc == 0, log
        assert rows[-1][1] + 1j * rows[-1][2] == pytest.approx(want, abs=1e-9)
    # 2 V in puts 1.41 V on each port, above the table's last 1 V: never extrapolated
    rc, log, _ = icarus(tmp_path, case(tmp_path, replace=table), script="#10 in_re = 2.0;\n#10;")
    assert rc != 0 and "above the compression table" in log


@pytest.mark.parametrize("how, message", [
    ({"drop": ["z_lf"]}, "no key z_lf"),
    ({"replace": {"z0": "z0 1 fifty"}}, "is not a number"),
    ({"replace": {"z_cc": "z_cc 3 0 0 0 0"}}, "needs 6 values"),
    ({"add": ["z_extra 1 0 0"]}, "unknown key"),
    ({"replace": {"comp_a_v": "comp_a_v 2 0 1"}}, "comp_g has 0 values"),
])
def test_a_bad_parameter_file_fails(tmp_path, how, message):
    rc, log, _ = icarus(tmp_path, case(tmp_path, **how))
    assert rc != 0 and message in log


def test_fc_outside_the_table_and_a_missing_file_fail(tmp_path):
    rc, log, _ = icarus(tmp_path, IDEAL, fc="1.3e9")
    assert rc != 0 and "outside" in log
    rc, log, _ = icarus(tmp_path, str(tmp_path / "none.par"))
    assert rc != 0 and "cannot open" in log


def test_an_on_change_without_measured_edges_fails(tmp_path):
    rc, log, _ = icarus(tmp_path, IDEAL, "#100 on_a = 1;\n#100;")
    assert rc != 0 and "no measured edge" in log


def test_rings_counts_on_changes_while_pad_b_is_open(tmp_path):
    params = case(tmp_path, replace=EDGES)
    script = """#100 hiz = 1; tap_a = 1;
    #100 on_a = 1;
    #5000 on_b = 1;
    #5000 hiz = 0;
    #100 on_a = 0;
    #5000 hiz = 1; tap_a = 0; tap_b = 1;
    #100 on_a = 1;
    #5000 on_b = 0;
    #5000;"""
    rc, log, rows = icarus(tmp_path, params, script)
    assert rc == 0, log
    rings = {int(r[0]): r[3] for r in rows}
    assert rings[150] == 0 and rings[250] == 1      # ON_A while A open
    assert rings[5250] == 1                          # ON_B while B driven: not counted
    assert rings[10400] == 1                         # ON_A after HIZ fell: not counted
    assert rings[15450] == 1                         # ON_A while only B is open: not counted
    assert rings[20500] == 2                         # ON_B while B open
    opens = {int(r[0]): (r[4], r[5]) for r in rows}
    assert opens[150] == ("1", "0") and opens[10300] == ("0", "0") and opens[15350] == ("0", "1")


# ---------------------------------------------------------------- tools/model.py

CORE = """* core
XCcA RFA LA cap_cmim w=30u l=30u m=8
XCcB RFB LB cap_cmim w=30u l=30u m=8
cw_pRFA RFA VSS 0.13p
cw_xA LA VSS 0.08p
"""


def test_only_line_takes_exactly_one():
    assert model.only_line(CORE, "xcca") == "XCcA RFA LA cap_cmim w=30u l=30u m=8".split()
    with pytest.raises(MeasureError, match="0 lines"):
        model.only_line(CORE, "cw_pLA")
    with pytest.raises(MeasureError, match="2 lines"):
        model.only_line(CORE + "cw_xA LA VSS 0.1p\n", "cw_xA")
    assert model.two_terminal(model.only_line(CORE, "XCcA"), "n", "0") == "XCcA n 0 cap_cmim w=30u l=30u m=8"
    with pytest.raises(MeasureError):
        model.two_terminal(["C1", "a"], "n", "0")


def test_board_values_from_the_board_file():
    with open(model.BOARD) as handle:
        text = handle.read()
    lb, lf, bonds = model.board_values(text)
    assert (lb, lf) == ("2.8n", "15n")
    assert bonds["Xgnd"] == "Xgnd VSS 0 board_ind l=0.1n".split()
    assert bonds["Xvh"][1:3] == ["VDDH_S", "VDDH"] and bonds["Xvl"][1:3] == ["VDDL_S", "VDDL"]
    with pytest.raises(MeasureError, match="Xgnd"):
        model.board_values(text.replace("Xgnd VSS 0 board_ind", "Xgnd VSS 0 other_ind"))
    with pytest.raises(MeasureError, match="lb"):
        model.board_values(text.replace(" lb=2.8n", ""))
    with open(model.CORE) as handle:
        core = handle.read()
    assert model.decoupling(core)["XCdl"][1:4] == ["VDDL", "VSS", "cap_cmim"]
    with pytest.raises(MeasureError, match="XCdh"):
        model.decoupling(core.replace("XCdh VDDH VSS", "XCdh VDDH X1"))


def test_nodesets_take_each_block_its_own_state():
    values = model.opstate_values("\n".join([
        ".nodeset v(la)={1.0000*vdd+op_on*(-1.0000*vdd)}", ".nodeset v(ba)={1.0000*vdd+op_on*(-1.0000*vdd)}",
        ".nodeset v(xc.gga1)={0.5*vdd+op_on*(0.5*vdd)}", ".nodeset v(xc.gga3)={0+op_on*(1.0000*vdd)}",
        ".nodeset v(xc.xdra.s1)={1}", ".nodeset v(xc.xdra.t1)={2}", ".nodeset v(xc.xsta.n1)={3}",
        ".nodeset v(xc.xlona.en)={4}", ".nodeset v(xc.xtpa.gsn)={0}", ".nodeset v(xc.xdrb.s1)={9}"]
        + [f".nodeset v(xc.xbia.{n})={{op_on*vdd}}" for n in model.BIAS_PSIDE + model.BIAS_NSIDE + ("openb", "x1")]
        + [".nodeset v(xc.xbia.xcb1.1)={vdd}"]))
    on = model.stack_nodesets(values, "xs", 1, 0)
    assert ".nodeset v(xsx)={1.0000*vdd+(1)*(-1.0000*vdd)}" in on
    assert ".nodeset v(xs.gg3)={0+(1)*(1.0000*vdd)}" in on
    assert ".nodeset v(xs.xt.gsn)={0}" in on and not any("9" in line for line in on)
    tap = model.stack_nodesets(values, "xs", 0, 1)
    assert ".nodeset v(xs.xt.gsn)={vdd}" in tap and ".nodeset v(xs.xt.vb)={0}" in tap
    assert ".nodeset v(xs.xt.bf2)={0.4*vdd*(1-0)}" in tap and ".nodeset v(xs.f)={vdd*(1-0)}" in tap
    driven = model.bias_nodesets(values, "xb", 1, 0)
    assert ".nodeset v(xb.x.pg)={(1)*vdd}" in driven and ".nodeset v(xb.x.ng)={(1)*vdd}" in driven
    assert not any(".x.x1)" in line for line in driven)
    opened = model.bias_nodesets(values, "xb", 1, 1)
    assert ".nodeset v(xb.x.pg)={(1)*vdd}" in opened and ".nodeset v(xb.x.ng)={(0)*vdd}" in opened
    assert ".nodeset v(xb.x.openb)={0}" in opened and ".nodeset v(xbb)={vdd*(1-1)}" in opened
    with pytest.raises(MeasureError, match="gg3"):
        model.stack_nodesets({k: v for k, v in values.items() if k != "xc.gga3"}, "xs", 0, 0)


def test_check_op_both_ways():
    vdd = 3.3
    assert model.check_op("opcheck a_X 3.2 1\nopcheck a_g 0.01 0\n", vdd) == 2
    with pytest.raises(MeasureError, match="a X at 2.9"):
        model.check_op("opcheck a_X 2.9 1\nopcheck a_g 0.01 0\n", vdd)
    with pytest.raises(MeasureError, match="a g at 0.4"):
        model.check_op("opcheck a_X 3.2 1\nopcheck a_g 0.4 0\n", vdd)
    with pytest.raises(MeasureError, match="no operating point"):
        model.check_op("nothing\n", vdd)
    with pytest.raises(MeasureError, match="not a number"):
        model.check_op("opcheck a_X nan? 1\n", vdd)


def test_block_keys_from_currents_and_ports(tmp_path):
    f = np.array([0.9e9, 1.0e9, 1.1e9])
    path = write_wrdata(tmp_path / "b.txt", "frequency", f, {"v(xz)": (10 + 5j) * np.ones(3),
                                                             "i(vz_cc)": -0.02j * np.ones(3),
                                                             "v(h1p1)": (1.1 + 0.1j) * np.ones(3),
                                                             "v(h1p2)": -0.7j * np.ones(3)})
    from wrdata import read
    keys = model.block_keys(read(path), [("z_x_off", "v(xz)", 1), ("z_cc", "i(vz_cc)", -1),
                                          ("s11", "v(h1p1)", 0), ("s21", "v(h1p2)", 0)])
    assert keys["z_x_off"][0] == pytest.approx(10 + 5j)
    assert keys["z_cc"][0] == pytest.approx(-50j)          # -1 / (-0.02j): a capacitor's reactance
    assert keys["s11"][0] == pytest.approx(0.1 + 0.1j)      # the incident 1 V taken off
    assert keys["s21"][0] == pytest.approx(-0.7j)
    assert len(keys["comp_g"]) == 0 and keys["z0"][0] == 50


def test_params_round_trip_and_faults(tmp_path):
    keys = model.read_params(IDEAL)
    path = model.write_params(str(tmp_path / "p.par"), keys, "tt")
    first = open(path).readline()
    assert first.startswith("# Generated by tools/model.py from block runs at corner tt")
    again = model.read_params(path)
    for key in model.ALL_KEYS:
        assert np.allclose(again[key], keys[key])
    with pytest.raises(MeasureError, match="no z_lf"):
        model.write_params(str(tmp_path / "q.par"), {k: v for k, v in keys.items() if k != "z_lf"}, "tt")
    with pytest.raises(MeasureError, match="garbled"):
        model.read_params(case(tmp_path, replace={"z0": "z0 1 fifty"}))
    with pytest.raises(MeasureError, match="no z_gnd"):
        model.read_params(case(tmp_path, drop=["z_gnd"]))


def test_reference_of_the_ideal_case():
    keys = model.read_params(IDEAL)
    assert model.reference_s21(keys, 1e9, 0) == pytest.approx(0.5j, abs=1e-9)
    assert model.reference_s21(keys, 1e9, 1) == pytest.approx(-0.5j, abs=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        model.reference_s21(keys, 1.3e9, 0)


def test_figures_take_the_worse_state_in_both_orders():
    f = model.TB_FREQ
    ones = np.ones(len(f))
    mdl = {0: (f, 0.9 * ones + 0j), 1: (f, -0.8 * ones + 0j)}
    # transistors: off 0.95 (model off 0.47 dB worse), on -0.79 (model on 0.11 dB worse)
    fig = model.figures(mdl, (f, -0.79 * ones + 0j), (f, 0.95 * ones + 0j))
    assert fig["il_off_err_db"] == pytest.approx(20 * np.log10(0.95 / 0.9))
    assert fig["il_on_err_db"] == pytest.approx(20 * np.log10(0.8 / 0.79))
    assert fig["il_err_db"] == pytest.approx(fig["il_off_err_db"])
    fig = model.figures({0: mdl[1], 1: mdl[0]}, (f, 0.95 * ones + 0j), (f, -0.79 * ones + 0j))
    assert fig["il_err_db"] == pytest.approx(fig["il_on_err_db"]) and fig["il_on_err_db"] > fig["il_off_err_db"]


def test_read_model_s21_needs_every_carrier(tmp_path):
    path = tmp_path / "s.txt"
    rows = ["state freq_hz re im"] + [f"{s} {f:.6f} 0.5 0" for s in (0, 1) for f in model.TB_FREQ]
    path.write_text("\n".join(rows) + "\n")
    result = model.read_model_s21(str(path))
    assert np.allclose(result[1][1], 0.5)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError, match="state 1 has 20"):
        model.read_model_s21(str(path))
    path.write_text("\n".join(rows[:5] + ["0 9.5e8 x 0"] + rows[5:]) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        model.read_model_s21(str(path))


def test_sparam_deck_made_absolute(tmp_path):
    with open(model.SPARAM) as handle:
        text = handle.read()
    deck = model.sparam_deck(text, ROOT, "/h/header.spice", "/n/cells.spice")
    lines = deck.splitlines()
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /n/cells.spice"
    assert f".include {os.path.join(ROOT, 'benches', 'board.spice')}" in lines
    assert any(line.strip() == f"source {os.path.join(ROOT, 'benches', 'opstate.ctl')}" for line in lines)
    assert not any(line.split()[:2] in ([".include", "benches/board.spice"], ["source", "benches/opstate.ctl"])
                   for line in lines if line.split())
    with pytest.raises(MeasureError, match="no such file"):
        model.sparam_deck(text.replace("benches/board.spice", "benches/none.spice"), ROOT, "/h", "/n")


def test_blocks_deck_takes_its_elements_from_the_lines():
    texts = []
    for path in (model.CORE, model.BOARD, model.OPSTATE):
        with open(path) as handle:
            texts.append(handle.read())
    deck, vectors = model.blocks_deck(*texts, "/h/header.spice", "/n/cells.spice")
    lines = deck.splitlines()
    for line in ("XCcA ncc 0 cap_cmim w=30u l=30u m=8", "cw_pRFA nprf 0 0.13p", "cw_pLA npx 0 0.13p", "cw_xA npx 0 0.08p",
                 "Xgnd ngnd 0 board_ind l=0.1n", "Xvl 0 nvl board_ind l=1n", "Xlb nlb 0 board_ind l=2.8n",
                 "Xlf nlf 0 board_ind l=15n", "cw_pFO f 0 0.13p", ".include /n/cells.spice"):
        assert line in lines, line
    assert any(line.startswith("XCdl nvl ngnd cap_cmim") for line in lines)
    assert sorted(k for k, _, _ in vectors) == sorted(model.Z_KEYS + model.S_KEYS)
    assert ".nodeset v(xz_x_on.gg3)={0+(1)*(1.0000*vdd)}" in lines
    assert ".nodeset v(xz_x_off.gg3)={0+(0)*(1.0000*vdd)}" in lines
    with pytest.raises(MeasureError, match="cw_xA"):
        model.blocks_deck(texts[0].replace("cw_xA LA", "cw_xQ LA"), texts[1], texts[2], "/h", "/n")


def test_a_second_path_to_the_operating_point_fails():
    model.one_path("Doing analysis at TEMP = 27\nopcheck a 1 1\n", "deck")
    with pytest.raises(MeasureError, match="second path"):
        model.one_path("Using SPARSE 1.3\nNote: Starting dynamic gmin stepping\n", "deck")
    with pytest.raises(MeasureError, match="second path"):
        model.one_path("Note: Starting source stepping\n", "deck")
