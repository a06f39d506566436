import pytest

from tools import sweep_taper as st


def test_parse_figures_reads_name_value_lines():
    text = "Circuit: x\np1db_dbm = 19.5\nnoise line = not a figure here\nstress15_max_v = 3.26\n"
    f = st.parse_figures(text, "run")
    assert f == {"p1db_dbm": 19.5, "stress15_max_v": 3.26}


def test_parse_figures_garbled_value_fails():
    with pytest.raises(st.SweepError):
        st.parse_figures("p1db_dbm = abc\n", "run")


def test_parse_figures_conflicting_values_fail():
    with pytest.raises(st.SweepError):
        st.parse_figures("edge_ns = 1.2\nedge_ns = 2.4\n", "run")


def test_read_run_needs_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("edge_ns = 1.36\n")
    with pytest.raises(st.SweepError):
        st.read_run(str(tmp_path))
    (tmp_path / "post.log").write_text("chip_errors = 0\n")
    assert st.read_run(str(tmp_path)) == {"edge_ns": 1.36, "chip_errors": 0.0}


def test_set_core_xds_replaces_the_default_only():
    core = ".subckt lira_core A B VSS xds=-1\nXdr A lira_drv xds={xds}\n"
    out = st.set_core_xds(core, -2)
    assert out.splitlines()[0] == ".subckt lira_core A B VSS xds=-2"
    assert out.splitlines()[1] == "Xdr A lira_drv xds={xds}"


def test_set_core_xds_missing_fails():
    with pytest.raises(st.SweepError):
        st.set_core_xds(".subckt lira_core A B VSS\n", -1)


STACK = """.subckt lira_stack X S
XRG1 GR1 GG1 VSS rppd w=2u l=45.8u b=0
XRG2 GR2 GG2 VSS rppd w=2u l=22.9u b=0
XRG3 GR3 GG3 VSS rppd w=2u l=15.27u b=0
XRD1 X  N1 VSS rppd w=1u l=114.5u b=0
XRD2 N1 N2 VSS rppd w=1u l=229u b=0
XRD3 N2 S  VSS rppd w=1u l=343.5u b=0
.ends
"""


def lengths(text):
    import re
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(XR\w\d) .* l=(\S+)u", text, re.M)}


def test_set_stack_sizes_tapers_both_families():
    # xds = -2: R_ds 30k, 120k, 270k at w = 1u; xg = 0: R_g 6k each at w = 2u (262 ohm/sq)
    out = lengths(st.set_stack_sizes(STACK, -2, 0))
    assert out["XRD1"] == pytest.approx(114.50, abs=0.01)
    assert out["XRD2"] == pytest.approx(458.02, abs=0.01)
    assert out["XRD3"] == pytest.approx(1030.53, abs=0.01)
    assert out["XRG1"] == out["XRG2"] == out["XRG3"] == pytest.approx(45.80, abs=0.01)
    # the other sign: xds = +1 shortens the lower devices' resistors
    out = lengths(st.set_stack_sizes(STACK, 1, 1))
    assert out["XRD3"] == pytest.approx(38.17, abs=0.01)
    assert out["XRG2"] == pytest.approx(22.90, abs=0.01)


def test_set_stack_sizes_reproduces_the_committed_stack():
    import os
    path = os.path.join(os.path.dirname(__file__), "..", "ip", "lira_stack.spice")
    text = open(path).read()
    assert lengths(st.set_stack_sizes(text, -1, 1)) == pytest.approx(lengths(text), abs=0.01)


def test_set_stack_sizes_missing_line_fails():
    with pytest.raises(st.SweepError):
        st.set_stack_sizes(STACK.replace("XRD2", "XRX2"), -1, 1)


def test_first_error_names_the_simulator_failure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nNote: fine\ndoAnalyses: TRAN:  Timestep too small; time = 3e-14\nError: later\n")
    assert st.first_error(str(log)) == "; ngspice: doAnalyses: TRAN:  Timestep too small; time = 3e-14"
    assert st.first_error(str(tmp_path / "missing.log")) == ""
