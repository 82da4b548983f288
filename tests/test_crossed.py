"""Tests of the crossed-corner runner (benches/crossed.py) and ngrun's corner tables."""
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossed  # noqa: E402
import ngrun    # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EDGE = crossed.Check("clkbuf", "d", "edge_ps", "edge", high=15.0)
OVERLAP = crossed.Check("clkbuf", "d", "gap_min_ps", "overlap", low=-3.0)
CYCLES = crossed.Check("clkdiv", "d", "cycles", "cycles", low=3, high=3)
SPAN = crossed.Check("mux41", "d", "duty", "duty", low=-1.24, high=1.24)
DUTY = crossed.Check("mux41", "d", "duty", "duty", reference="abs")
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold")


def ok(**figures):
    return {"ok": True, "error": "", "figures": figures}


def test_committed_crossings_lie_inside_the_ranges_and_off_the_locked_corners():
    table = crossed.crossings()
    assert len(table) >= 5
    locked = {(c["process"], c["vdd"], c["temp"]) + tuple(c["params"].values()) for c in ngrun.corners().values()}
    for c in table.values():
        assert c["process"] in ("tt", "ss", "ff")
        assert 0.665 <= c["vdd"] <= 0.735 and -40 <= c["temp"] <= 125
        assert (c["process"], c["vdd"], c["temp"], c["params"]["rscale"], c["params"]["cscale"]) not in locked
        assert c["why"]
    assert table["ff_hot_lv"]["vdd"] == 0.665 and table["ff_hot_lv"]["temp"] == 125


@pytest.mark.parametrize("case, message", [("crossed_bad_vdd.toml", "vdd = 0.8 is outside"),
                                           ("crossed_no_why.toml", "without why"),
                                           ("crossed_locked.toml", "locked corner ss_hot"),
                                           ("crossed_garbled.toml", "crossed_garbled.toml"),
                                           ("no_such_file.toml", "no_such_file")])
def test_a_bad_crossing_table_fails(case, message):
    with pytest.raises(crossed.CrossedError, match=message):
        crossed.crossings(CASES / case)


def test_header_of_a_crossing_carries_its_own_process_supply_and_spread():
    c = crossed.crossings()["ff_hot_lv"]
    text = ngrun.header_text(c)
    assert "7nm_FF.pm" in text and ".temp 125\n" in text and ".param vdd=0.665\n" in text
    assert ".param rscale=0.9\n" in text and ".param cscale=0.9\n" in text
    assert text.startswith("* corner ff_hot_lv\n")


def test_header_by_name_is_unchanged_and_a_short_table_fails():
    assert ".param vdd=0.665\n" in ngrun.header_text("ss_cold") and ".temp -40\n" in ngrun.header_text("ss_cold")
    with pytest.raises(ngrun.SpiceError, match="temp"):
        ngrun.header_text({"name": "x", "process": "ss", "vdd": 0.7})


def test_judge_an_upper_budget():
    assert crossed.judge(EDGE, ok(edge_ps=14.9)) == ("pass", 14.9)
    assert crossed.judge(EDGE, ok(edge_ps=7.5))[0] == "pass"
    assert crossed.judge(EDGE, ok(edge_ps=15.1))[0] == "fail"
    assert crossed.judge(EDGE, ok(edge_ps=30.0))[0] == "fail"
    assert crossed.judge(EDGE, ok(edge_ps=-30.0))[0] == "pass"


def test_judge_a_lower_budget_and_an_exact_count():
    assert crossed.judge(OVERLAP, ok(gap_min_ps=-2.9))[0] == "pass"
    assert crossed.judge(OVERLAP, ok(gap_min_ps=-6.0))[0] == "fail"
    assert crossed.judge(OVERLAP, ok(gap_min_ps=2.9))[0] == "pass"
    assert [crossed.judge(CYCLES, ok(cycles=n))[0] for n in (2, 3, 4)] == ["fail", "pass", "fail"]


def test_judge_never_passes_what_did_not_run_or_print():
    assert crossed.judge(EDGE, None) == ("not run", None)
    assert crossed.judge(EDGE, {"ok": False, "error": "aborted", "figures": {}})[0] == "fail (run)"
    assert crossed.judge(EDGE, ok(other=1.0))[0] == "fail (no figure)"
    assert crossed.judge(EDGE, ok(edge_ps=math.nan))[0] == "fail (no figure)"
    assert crossed.judge(EDGE, ok(edge_ps="12"))[0] == "fail (no figure)"


def test_reference_rows_take_the_locked_corners_and_report_but_do_not_fail():
    held = crossed.referenced(DUTY, [-0.9, 0.4, 0.2, -0.1])
    assert (held.low, held.high) == (-0.9, 0.9)
    assert crossed.judge(held, ok(duty=-0.5))[0] == "within"
    assert crossed.judge(held, ok(duty=1.8))[0] == "beyond"
    assert crossed.judge(held, ok(duty=-1.8))[0] == "beyond"
    upper = crossed.referenced(crossed.Check("b", "d", "f", "f", reference="upper"), [1.0, 2.0, 0.5, 1.5])
    assert (upper.low, upper.high) == (-math.inf, 2.0)
    lower = crossed.referenced(crossed.Check("b", "d", "f", "f", reference="lower"), [-0.5, 0.2, -1.5, 0.4])
    assert (lower.low, lower.high) == (-1.5, math.inf)
    span = crossed.referenced(crossed.Check("b", "d", "f", "f", reference="span"), [12.0, 6.0, 9.0, 15.0])
    assert (span.low, span.high) == (6.0, 15.0)
    assert crossed.referenced(DUTY, [0.1, 0.2, 0.3]) is None
    assert crossed.referenced(DUTY, [0.1, None, 0.2, 0.3]) is None
    assert crossed.referenced(EDGE, []) is EDGE


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_value_nearest_or_past_the_budget_in_either_order(order):
    items = list({"a": 9.0, "b": 16.0, "c": None}.items())[::order]
    assert crossed.worst(EDGE, dict(items)) == ("b", 16.0)
    items = list({"a": -1.0, "b": -2.5}.items())[::order]
    assert crossed.worst(OVERLAP, dict(items)) == ("b", -2.5)
    items = list({"a": 1.0, "b": -1.2}.items())[::order]
    assert crossed.worst(SPAN, dict(items)) == ("b", -1.2)
    assert crossed.worst(EDGE, {"a": None}) is None


def test_deck_cells_follow_instances_continuations_and_files():
    cells = crossed.deck_cells((CASES / "crossed_deck.sp").read_text())
    assert cells == ["BUFx2_ASAP7_75t_L", "clkbuf", "retime", "INVx2_ASAP7_75t_L"]   # drvx's buffer too
    with pytest.raises(crossed.CrossedError, match="nosuchcell"):
        crossed.deck_cells((CASES / "crossed_deck_unknown.sp").read_text())


def test_deck_cells_of_a_block_deck_include_the_children_of_a_wiring_level():
    cells = crossed.deck_cells((crossed.DECKS / "txdrv_levels.sp").read_text())
    assert {"txdrv", "drvin", "predrv", "drv", "pad", "channel"} <= set(cells)


def test_stored_results_load_and_garbled_ones_fail(tmp_path):
    (tmp_path / "x" / "d").mkdir(parents=True)
    assert crossed.load("d", "y", tmp_path) is None
    (tmp_path / "x" / "d" / "result.json").write_text(json.dumps(ok(edge_ps=9.0)))
    assert crossed.load("d", "x", tmp_path)["figures"] == {"edge_ps": 9.0}
    (tmp_path / "x" / "d" / "result.json").write_text('{"ok": true, "figures": {')
    with pytest.raises(crossed.CrossedError, match="garbled"):
        crossed.load("d", "x", tmp_path)
    (tmp_path / "x" / "d" / "result.json").write_text('{"ok": true}')
    with pytest.raises(crossed.CrossedError, match="garbled"):
        crossed.load("d", "x", tmp_path)


def test_document_names_each_failure_and_says_it_is_generated(tmp_path):
    table = crossed.crossings()
    names = list(table)[:2]
    for n, value in zip(names, (9.0, 16.5)):
        (tmp_path / n / "d").mkdir(parents=True)
        (tmp_path / n / "d" / "result.json").write_text(json.dumps(dict(ok(edge_ps=value), cpu_s=3.0)))
    text = crossed.table_text([], names, table, runs=tmp_path, checks=[EDGE])
    assert text.splitlines()[0].startswith("# ") and "generated by `python3 benches/crossed.py --write" in text
    row = next(line for line in text.splitlines() if line.startswith("| clkbuf | d |"))
    assert f"| 9 | 16.5 (fail) | 16.5 ({names[1]}) | fail at {names[1]} |" in row
    text = crossed.table_text([], list(table)[:3], table, runs=tmp_path, checks=[EDGE])
    row = next(line for line in text.splitlines() if line.startswith("| clkbuf | d |"))
    assert row.endswith(f"| fail at {names[1]}; not run at {list(table)[2]} |")


def test_document_holds_a_reference_row_to_the_locked_runs(tmp_path):
    table = {**crossed.locked(), **crossed.crossings()}
    names = ["ss_cold_hv", "ff_hot_lv"]
    for n, value in zip(LOCKED + tuple(names), (0.1, -0.9, 0.2, 0.4, 0.5, 1.8)):
        (tmp_path / n / "d").mkdir(parents=True)
        (tmp_path / n / "d" / "result.json").write_text(json.dumps(dict(ok(duty=value), cpu_s=1.0)))
    text = crossed.table_text(list(LOCKED), names, table, runs=tmp_path, checks=[DUTY])
    row = next(line for line in text.splitlines() if line.startswith("| mux41 | d |"))
    assert "| locked corners: -0.9 .. 0.9 |" in row
    assert row.endswith("| 0.5 | 1.8 (beyond) | 1.8 (ff_hot_lv) | beyond at ff_hot_lv |")
    (tmp_path / "ff_cold" / "d" / "result.json").write_text(json.dumps({"ok": False, "error": "aborted", "figures": {}}))
    text = crossed.table_text(list(LOCKED), names, table, runs=tmp_path, checks=[DUTY])
    assert "no reference (the locked corners not all run)" in text
    assert "- d at ff_cold: aborted" in text


def test_committed_files_are_read_from_git_and_an_uncommitted_one_fails():
    read = crossed.reader(True)
    assert read("benches/blocks/mux41_edge.sp").startswith("* mux41_edge")
    assert "mux41" in crossed.deck_cells(read("benches/blocks/mux41_edge.sp"), read=read)
    with pytest.raises(crossed.CrossedError, match="not committed"):
        read("benches/blocks/no_such_deck.sp")


def test_a_run_of_an_uncommitted_deck_is_a_failed_result(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    r = crossed.run_one("no_such_deck", crossed.crossings()["ff_hot_lv"], head=True)
    assert not r["ok"] and "not committed" in r["error"]
    assert crossed.load("no_such_deck", "ff_hot_lv", tmp_path)["ok"] is False


def test_a_scaled_row_shows_its_budget_in_display_units():
    step = crossed.Check("vrefdac", "d", "step_v", "step (mV)", high=1e-3, scale=1e3)
    assert step.budget() == "<= 1"
    assert crossed.judge(step, ok(step_v=0.0009))[0] == "pass"
    assert crossed.judge(step, ok(step_v=0.002))[0] == "fail"
