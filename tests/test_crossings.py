import crossings as cx


def runs_with(value, fig="ron_dc_ohm", bench="blk_stack", corner="x_ss_bcs"):
    runs = {(b, c): {} for b, *_ in cx.BUDGETS for c in [corner]}
    for b, f, *_ in cx.BUDGETS:
        runs[(b, corner)][f] = 0.0 if _sense(f) == "max" else 1e9
    runs[(bench, corner)][fig] = value
    return runs


def _sense(fig):
    return next(s for _, f, s, *_ in cx.BUDGETS if f == fig)


def test_judge_both_senses():
    assert cx.judge(2.4, "max", 2.5) and not cx.judge(2.6, "max", 2.5)
    assert cx.judge(6.1, "min", 6.0) and not cx.judge(5.9, "min", 6.0)


def test_a_miss_is_marked_and_listed():
    body, misses = cx.table(runs_with(3.0), ["x_ss_bcs"])
    assert "**3 missed**" in body
    assert misses == ["blk_stack.ron_dc_ohm = 3 at x_ss_bcs (at most 2.5)"]
    body, misses = cx.table(runs_with(2.0), ["x_ss_bcs"])
    assert misses == [] and "| 2 |" in body


def test_a_min_budget_missed_from_below():
    body, misses = cx.table(runs_with(5.0, fig="stack_shunt_kohm"), ["x_ss_bcs"])
    assert misses == ["blk_stack.stack_shunt_kohm = 5 at x_ss_bcs (at least 6)"]


def test_missing_figure_and_failed_run_are_failures():
    runs = runs_with(2.0)
    del runs[("blk_drv", "x_ss_bcs")]["gate_rise_ns"]
    runs[("blk_tap", "x_ss_bcs")] = "no figures: no run.log"
    body, misses = cx.table(runs, ["x_ss_bcs"])
    assert "not printed" in body and "failed" in body
    assert any("gate_rise_ns" in m for m in misses)
    assert sum("blk_tap" in m for m in misses) == sum(b == "blk_tap" for b, *_ in cx.BUDGETS)


def test_collect_without_run_folders_fails_each(tmp_path, monkeypatch):
    monkeypatch.setattr(cx, "OUT", str(tmp_path))
    runs = cx.collect(["x_ss_bcs"])
    assert all(isinstance(v, str) and v.startswith("no figures") for v in runs.values())


def test_block_run_reads_run_log_alone_and_fails_without_it(tmp_path):
    import pytest
    from sweep_taper import SweepError
    with pytest.raises(SweepError):
        cx.read_block_run(str(tmp_path))
    (tmp_path / "run.log").write_text("ls_wrong_states = 0\nnoise\n")
    assert cx.read_block_run(str(tmp_path)) == {"ls_wrong_states": 0.0}
    (tmp_path / "post.log").write_text("ls_delay_rise_ns = 0.7\n")
    assert cx.read_block_run(str(tmp_path)) == {"ls_wrong_states": 0.0, "ls_delay_rise_ns": 0.7}


def test_block_run_with_no_operating_point_fails(tmp_path):
    import pytest
    from sweep_taper import SweepError
    (tmp_path / "run.log").write_text("Error: The operating point could not be simulated successfully.\n"
                                      "bias_cb_pf = 0.0065\n")
    with pytest.raises(SweepError):
        cx.read_block_run(str(tmp_path))
