"""Tests of the wire-load study's table and margin arithmetic (benches/wireload.py): no simulation."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wireload  # noqa: E402


def test_margin_of_a_min_limit_and_its_sign():
    assert wireload.margin_pct(45.0, 30, None) == pytest.approx(50.0)
    assert wireload.margin_pct(15.0, 30, None) == pytest.approx(-50.0)        # below a min: broken
    assert wireload.margin_pct(60.0, 30, None) == pytest.approx(100.0)        # not 50 (a factor of 2)


def test_margin_of_a_max_limit_and_its_sign():
    assert wireload.margin_pct(15.0, None, 20) == pytest.approx(25.0)
    assert wireload.margin_pct(25.0, None, 20) == pytest.approx(-25.0)        # above a max: broken
    assert wireload.margin_pct(0.3, None, 0.6) == pytest.approx(50.0)


def test_margin_of_a_band_is_the_nearer_side():
    assert wireload.margin_pct(250.0, 225, 275) == pytest.approx(25 / 275 * 100)
    assert wireload.margin_pct(230.0, 225, 275) == pytest.approx(5 / 225 * 100)
    assert wireload.margin_pct(280.0, 225, 275) == pytest.approx(-5 / 275 * 100)


def test_a_count_held_to_zero_has_no_relative_margin():
    assert wireload.margin_pct(0, None, 0) is None
    assert wireload.margin_pct(3.0, None, None) is None
    assert wireload.passes(0, None, 0) and not wireload.passes(2, None, 0)


def test_change_in_mv_or_percent():
    assert wireload.change(40.27, 38.27, "mV") == (pytest.approx(-2.0), "mV")
    assert wireload.change(0.080, 0.088, "pJ/b") == (pytest.approx(10.0), "%")
    assert wireload.change(0.088, 0.080, "pJ/b")[0] == pytest.approx(-100 * 0.008 / 0.088)
    assert wireload.change(0, 4, "bits") == (4, "bits")


def test_limits_come_from_the_locked_file():
    table = wireload.limits()
    assert table["eye_middle"][:2] == (30, None)
    assert table["swing"][:2] == (225, 275)
    assert "energy_stretch" not in table                     # stretch rows are no limit
    assert wireload.row_limit("energy", "tt", "lane", table) == (None, 0.6)
    assert wireload.row_limit("energy", "ff_cold", "lane", table) == (None, None)   # tt only
    assert wireload.row_limit(None, "tt", "model", table) == (None, None)
    with pytest.raises(wireload.WireloadError, match="not a figure of the model bench"):
        wireload.row_limit("eye_middle", "tt", "model", table)
    with pytest.raises(wireload.WireloadError, match="no spec"):
        wireload.row_limit("eye_sideways", "tt", "lane", table)


def test_unreadable_limits_fail(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[spec]\nname = ")
    with pytest.raises(wireload.WireloadError, match="can't read the limits"):
        wireload.limits(bad)


def figures(**changes):
    """A case's figures: every row's figure at a passing value, with changes."""
    base = {"swing_mvppd": 250.0, "rlm_pretrim": 0.97, "rlm": 0.99, "eye_model_lower_mv": 48.0,
            "eye_model_middle_mv": 45.0, "eye_model_upper_mv": 46.0, "eye_width_ui": 0.5, "train_us": 4.5,
            "bit_errors": 0, "bits_compared": 254, "eye_lower_mv": 44.0, "eye_middle_mv": 40.0, "eye_upper_mv": 44.0,
            "handoff_margin_ui": 0.8, "energy_pj_per_bit": 0.09, "eye_error_pct": 14.0, "cpu_s": 10.0}
    base.update({f"zout_{s}_c{c}_ohm": 50.0 for c in (0, 8, 15) for s in ("pu", "pd")})
    base.update(changes)
    model = {k: base[k] for b, k, _, _ in wireload.ROWS if b == "model"}
    lane = {k: base[k] for b, k, _, _ in wireload.ROWS if b == "lane"}
    return {"model": {**model, "cpu_s": 1.0}, "lane": {**lane, "cpu_s": 2.0}}


def test_table_marks_a_row_a_doubled_load_breaks():
    table = wireload.limits()
    rows = wireload.table_rows("ff_cold", {1: figures(eye_middle_mv=33.31), 2: figures(eye_middle_mv=29.0,
                                                                                       bit_errors=2)}, table)
    by_key = {r["key"]: r for r in rows}
    middle = by_key["eye_middle_mv"]
    assert middle["mark"] == "broken at 2"
    assert middle["m1"] == pytest.approx((33.31 - 30) / 30 * 100)
    assert middle["m2"] == pytest.approx(-10 / 3)
    assert middle["change"] == (pytest.approx(-4.31), "mV")
    assert by_key["bit_errors"]["mark"] == "broken at 2" and by_key["bit_errors"]["m2"] is None
    assert by_key["energy_pj_per_bit"]["lo"] is None and by_key["energy_pj_per_bit"]["hi"] is None  # tt only
    assert by_key["rlm_pretrim"]["mark"] == ""
    assert sum(r["mark"] != "" for r in rows) == 2


def test_table_marks_a_max_row_and_a_row_failing_at_both():
    table = wireload.limits()
    rows = wireload.table_rows("tt", {1: figures(energy_pj_per_bit=0.5, zout_pd_c15_ohm=56.0),
                                      2: figures(energy_pj_per_bit=0.7, zout_pd_c15_ohm=57.0)}, table)
    by_key = {r["key"]: r for r in rows}
    assert by_key["energy_pj_per_bit"]["mark"] == "broken at 2"
    assert by_key["energy_pj_per_bit"]["m2"] == pytest.approx(-0.1 / 0.6 * 100)
    assert by_key["zout_pd_c15_ohm"]["mark"] == "fails at 1"
    text = wireload.markdown({"tt": rows}, {("tt", 1): (1, 2), ("tt", 2): (1, 2)}, ["abc1234", "abc1234"], "`make wireload`")
    assert text.splitlines()[0].startswith("# Wire load: generated by `make wireload` from commit abc1234")
    assert "energy_pj_per_bit at tt" in text and "**broken at 2**" in text


def write_case(folder, model_text, lane_text, rc=(0, 0)):
    folder.mkdir(parents=True)
    for bench, text, code in (("model", model_text, rc[0]), ("lane", lane_text, rc[1])):
        (folder / f"{bench}.out").write_text(text)
        (folder / f"{bench}.err").write_text(f"{bench}: something failed\n" if code else "")
        (folder / f"{bench}.rc").write_text(f"{code}\n")


def printed(bench, wscale=2, drop=()):
    values = figures()[bench]
    lines = [f"{k} = {v}" for k, v in values.items() if k not in drop]
    return "\n".join(lines + ([f"wscale = {wscale}"] if wscale != 1 else [])) + "\n"


def test_case_figures_reads_both_benches(tmp_path):
    write_case(tmp_path / "tt_w2", printed("model"), printed("lane"))
    got = wireload.case_figures("tt", 2, tmp_path)
    assert got["lane"]["eye_middle_mv"] == 40.0 and got["model"]["zout_pd_c15_ohm"] == 50.0


def test_a_missing_figure_fails(tmp_path):
    write_case(tmp_path / "tt_w2", printed("model"), printed("lane", drop=("handoff_margin_ui",)))
    with pytest.raises(wireload.WireloadError, match="printed no handoff_margin_ui"):
        wireload.case_figures("tt", 2, tmp_path)


def test_a_failed_or_unfinished_run_fails(tmp_path):
    write_case(tmp_path / "tt_w2", printed("model"), printed("lane"), rc=(0, 1))
    with pytest.raises(wireload.WireloadError, match="lane exited 1: lane: something failed"):
        wireload.case_figures("tt", 2, tmp_path)
    (tmp_path / "tt_w2" / "model.rc").unlink()
    with pytest.raises(wireload.WireloadError, match="model did not finish"):
        wireload.case_figures("tt", 2, tmp_path)


def test_a_run_at_another_wscale_fails(tmp_path):
    write_case(tmp_path / "tt_w2", printed("model", wscale=1), printed("lane"))
    with pytest.raises(wireload.WireloadError, match="another wscale"):
        wireload.case_figures("tt", 2, tmp_path)


def test_script_fails_without_runs_and_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(wireload, "RUNS", tmp_path / "none")
    doc = tmp_path / "wireload.md"
    with pytest.raises(SystemExit, match="no table written"):
        wireload.main(["--reuse", "--write", str(doc), "--plot", str(tmp_path / "p.png")])
    assert not doc.exists()


def model_bench():
    import importlib.util
    sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("model_bench_w", ROOT / "benches" / "model.py")
    mb = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mb)
    return mb


def test_model_bench_block_decks_take_the_runs_wscale(monkeypatch, tmp_path):
    mb = model_bench()
    for name in mb.BLOCK_DECKS:
        assert ".param wscale=1\n" in mb.adapted_deck(name)
    monkeypatch.setattr(mb, "WSCALE", 2.0)
    for name in mb.BLOCK_DECKS:
        text = mb.adapted_deck(name)
        assert ".param wscale=2\n" in text and ".param wscale=1\n" not in text
    assert mb.wscale_param() == ".param wscale=2"
    blocks = tmp_path / "benches" / "blocks"
    blocks.mkdir(parents=True)
    (blocks / "sacmp_offset.sp").write_text("sacmp offset\n.include header.spice\n.end\n")
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    with pytest.raises(mb.BenchError, match="sets wscale 0 times"):
        mb.adapted_deck("sacmp_offset")
