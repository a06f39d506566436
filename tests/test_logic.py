"""tools/logic.py: the logic bench's parsing of its runs, the gate netlist's size, and the reset test in Icarus."""

import pytest

import logic
from wrdata import MeasureError

LOGIC_LOG = """\
FAIL t=114535.000 ns : ON_A changed twice in one instant (a glitch)
FAIL t=114535.000 ns : ON_B changed twice in one instant (a glitch)
LOGIC_RESULT checks=29564 failures=2 min_on_to_hiz_ns=50.000 steps=290 reset_rings=1
LOGIC_END
../../benches/logic_tb.sv:386: $finish called at 193650000000 (1fs)
"""

RESET_LOG = """\
FAIL t=17.001 ns : HIZ is x after the inputs were driven
RESET_RESULT unknown_outputs=1 low_failures=3 samples=66
RESET_END
"""


def test_logic_known_log():
    values = logic.parse_logic(LOGIC_LOG)
    assert values == {"checks": 29564, "failures": 2, "min_on_to_hiz_ns": 50.0, "steps": 290, "reset_rings": 1}


def test_reset_known_log():
    assert logic.parse_reset(RESET_LOG) == {"unknown_outputs": 1, "low_failures": 3, "samples": 66}


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("LOGIC_END\n", ""),                                   # ended early
    lambda t: t.replace("LOGIC_RESULT checks=29564 failures=2 min_on_to_hiz_ns=50.000 steps=290 reset_rings=1\n", ""),
    lambda t: t.replace("failures=2", "failures=two"),                        # garbled number
    lambda t: t.replace("failures=2", "failures 2"),                          # garbled pair
    lambda t: t.replace(" reset_rings=1", ""),                                # a key missing
    lambda t: t.replace("steps=290", "steps=290 steps=290"),                  # a key twice
    lambda t: t.replace("failures=2", "failures=3"),                          # FAIL lines disagree
    lambda t: t.replace("checks=29564", "checks=0"),                          # nothing checked
    lambda t: t + "LOGIC_RESULT checks=1 failures=0 min_on_to_hiz_ns=50.000 steps=1 reset_rings=0\nLOGIC_END\n",
    lambda t: t.replace("failures=2", "failures=-2"),
])
def test_logic_garbled_fails(edit):
    with pytest.raises(MeasureError):
        logic.parse_logic(edit(LOGIC_LOG))


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("RESET_END\n", ""),
    lambda t: t.replace("unknown_outputs=1", "unknown_outputs=x"),
    lambda t: t.replace("unknown_outputs=1", "unknown_outputs=6"),            # more than five outputs
    lambda t: t.replace("samples=66", "samples=0"),
    lambda t: t.replace(" low_failures=3", ""),
    lambda t: "",
])
def test_reset_garbled_fails(edit):
    with pytest.raises(MeasureError):
        logic.parse_reset(edit(RESET_LOG))


SPICE = """\
* two cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 a b VSS VSS sg13_lv_nmos w=420n l=130n ng=1 m=2
XN1 a c VSS VSS sg13_lv_nmos w=420n l=130n ng=1
XP0 a b VDD VDD sg13_lv_pmos w=420n l=130n ng=1 m=1
.ends
"""

VERILOG = """\
module top(A, Y);
  sg13g2_inv_1 _1_ (
    .A(A),
    .Y(n1)
  );
  sg13g2_inv_1 _2_ (.A(n1), .Y(n2));
  sg13g2_dfrbpq_1 \\q$_DFF_ (
    .CLK(A), .D(n2), .Q(Y), .RESET_B(A));
endmodule
"""


def test_size_known_netlist():
    assert logic.cell_devices(SPICE) == {"sg13g2_inv_1": 2, "sg13g2_dfrbpq_1": 4}
    assert logic.netlist_cells(VERILOG) == {"sg13g2_inv_1": 2, "sg13g2_dfrbpq_1": 1}
    assert logic.size(VERILOG, SPICE) == (3, 8)


def test_size_missing_cell_fails():
    with pytest.raises(MeasureError):
        logic.size(VERILOG.replace("sg13g2_inv_1 _2_", "sg13g2_nand2_1 _2_"), SPICE)


@pytest.mark.parametrize("text", ["module top(); endmodule\n"])
def test_size_no_cell_fails(text):
    with pytest.raises(MeasureError):
        logic.size(text, SPICE)


def test_cell_spice_garbled_fails():
    with pytest.raises(MeasureError):
        logic.cell_devices(SPICE.replace(".ends\n.subckt sg13g2_dfrbpq_1", ".subckt sg13g2_dfrbpq_1"))
    with pytest.raises(MeasureError):
        logic.cell_devices(SPICE.replace("m=2", "m=two"))


def test_missing_gate_netlist_fails(tool, tmp_path):
    code, figures, err = tool("logic", "--netlist", str(tmp_path / "none.v"), "--params", str(tmp_path / "p.par"))
    assert code == 2 and not figures and "make seq" in err


def _runs(fail_rtl, fail_gates, t_rtl, t_gates):
    logic_ = {"rtl": {"checks": 10, "failures": fail_rtl, "min_on_to_hiz_ns": t_rtl, "steps": 4, "reset_rings": 1},
              "gates": {"checks": 11, "failures": fail_gates, "min_on_to_hiz_ns": t_gates, "steps": 4, "reset_rings": 2}}
    reset = {"rtl": {"unknown_outputs": 0, "low_failures": 1, "samples": 66},
             "gates": {"unknown_outputs": 2, "low_failures": 0, "samples": 66}}
    return logic_, reset


@pytest.mark.parametrize("order", [(3, 5, 50.0, 25.0), (5, 3, 25.0, 50.0)])
def test_combine_both_orders(order):
    figures = logic.combine(*_runs(*order))
    assert figures["failures"] == 3 + 5 + 1
    assert figures["unknown_outputs"] == 2 and figures["unknown_outputs_gates"] == 2
    assert figures["bench_failures_rtl"] == order[0] and figures["bench_failures_gates"] == order[1]
    assert figures["min_on_to_hiz_ns"] == 25.0
    assert figures["reset_rings"] == 3


def test_combine_missing_run_fails():
    logic_, reset = _runs(0, 0, 50.0, 50.0)
    del reset["gates"]
    with pytest.raises(MeasureError):
        logic.combine(logic_, reset)


# the reset test in Icarus (which CI has): the RTL as it is, then with one register left out of reset,
# which the test must count as an unknown output (HIZ)


def test_reset_tb_rtl(tmp_path):
    text = logic.compile_run(str(tmp_path), "reset_rtl", "reset_tb", [logic.TB, logic.RTL])
    assert logic.parse_reset(text) == {"unknown_outputs": 0, "low_failures": 0, "samples": 66}


def test_reset_tb_catches_a_register_out_of_reset(tmp_path):
    with open(logic.RTL) as handle:
        rtl = handle.read()
    line = "      {on_a_q, on_b_q, hiz_q, tap_a_q, tap_b_q} <= '0;\n    end else if (!test_s2) begin"
    assert rtl.count(line) == 1
    bad = tmp_path / "lira_seq_bad.sv"
    bad.write_text(rtl.replace(line, line.replace("hiz_q, ", "")))
    values = logic.parse_reset(logic.compile_run(str(tmp_path), "reset_bad", "reset_tb", [logic.TB, str(bad)]))
    assert values["unknown_outputs"] == 1 and values["low_failures"] > 0   # HIZ unknown once released too


def test_compile_error_fails(tmp_path):
    bad = tmp_path / "broken.sv"
    bad.write_text("module lira_seq(input CHIP; endmodule\n")
    with pytest.raises(MeasureError):
        logic.compile_run(str(tmp_path), "broken", "reset_tb", [logic.TB, str(bad)])


def test_fatal_fails(tmp_path):
    bad = tmp_path / "fatal.sv"
    bad.write_text("module reset_tb; initial $fatal(1, \"stop\"); endmodule\n")
    with pytest.raises(MeasureError):
        logic.compile_run(str(tmp_path), "fatal", "reset_tb", [str(bad)])
