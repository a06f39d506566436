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


def test_set_core_params_replaces_both_and_keeps_order():
    core = ".subckt lira_core A B VSS xds=-1 xg=1\nXst A lira_stack xds={xds} xg={xg}\n"
    out = st.set_core_params(core, -2, 0)
    assert out.splitlines()[0] == ".subckt lira_core A B VSS xds=-2 xg=0"
    assert out.splitlines()[1] == "Xst A lira_stack xds={xds} xg={xg}"


def test_set_core_params_missing_fails():
    with pytest.raises(st.SweepError):
        st.set_core_params(".subckt lira_core A B VSS\n", -1, 1)


def test_first_error_names_the_simulator_failure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nNote: fine\ndoAnalyses: TRAN:  Timestep too small; time = 3e-14\nError: later\n")
    assert st.first_error(str(log)) == "; ngspice: doAnalyses: TRAN:  Timestep too small; time = 3e-14"
    assert st.first_error(str(tmp_path / "missing.log")) == ""
