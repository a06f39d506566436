import pytest

from tools import sweep_taper as st


def test_parse_sim_reads_figures():
    text = "p1db tt: p1db_dbm=19.5, p1db_compressed=1, stress15_max_v=3.26\nNot a sign-off."
    f = st.parse_sim(text, "p1db", "tt")
    assert f == {"p1db_dbm": 19.5, "p1db_compressed": 1.0, "stress15_max_v": 3.26}


def test_parse_sim_missing_line_fails():
    with pytest.raises(st.SweepError):
        st.parse_sim("modulate tt: edge_ns=1.0", "p1db", "tt")


def test_parse_sim_garbled_fails():
    with pytest.raises(st.SweepError):
        st.parse_sim("p1db tt: p1db_dbm=abc", "p1db", "tt")
    with pytest.raises(st.SweepError):
        st.parse_sim("p1db tt: p1db_dbm 19.5", "p1db", "tt")


def test_set_core_params_replaces_both_and_keeps_order():
    core = ".subckt lira_core A B VSS xds=-1 xg=1\nXst A lira_stack xds={xds} xg={xg}\n"
    out = st.set_core_params(core, -2, 0)
    assert out.splitlines()[0] == ".subckt lira_core A B VSS xds=-2 xg=0"
    assert out.splitlines()[1] == "Xst A lira_stack xds={xds} xg={xg}"


def test_set_core_params_missing_fails():
    with pytest.raises(st.SweepError):
        st.set_core_params(".subckt lira_core A B VSS\n", -1, 1)
