"""Tests of the model bench's own arithmetic and failure paths (benches/model.py): no simulation."""
import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

from model import eye, pulse, trim_plant   # noqa: E402


def unit_step(t, delay=0.35e-9):
    """A channel-like unit step: a fast part and a slow 1/sqrt tail."""
    x = np.clip(t - delay, 0, None)
    g = 1 - 0.8 * np.exp(-x / 30e-12) - 0.2 * np.sqrt(50e-12 / (x + 50e-12))
    return np.where(t > delay, g, 0.0)


def record(l0, l3, t_step=0.8e-9, t_end=2.4e-9):
    t = np.arange(0, t_end, 1e-12)
    return t, l0 * unit_step(t) + (l3 - l0) * unit_step(t - t_step)


def test_ramp_free_step_recovers_the_step():
    l0, l3 = -0.11, 0.11
    t, v = record(l0, l3)
    tau, s = mb.ramp_free_step(t, v, 0.8e-9, l0 / (l3 - l0), l3 - l0)
    want = (l3 - l0) * unit_step(tau)
    assert np.max(np.abs(s - want)) < 0.5e-3
    assert s[0] == pytest.approx(0.0, abs=0.1e-3)
    # the level at the step taken as the rest level instead: off by several times more
    naive = np.interp(0.8e-9 + tau, t, v) - np.interp(0.8e-9, t, v)
    assert np.max(np.abs(naive - want)) > 5 * np.max(np.abs(s - want))


def test_causal_step_holds_out_the_echo_before_arrival():
    """A step arriving at 0.4 ns with a 0.7 mV echo 2 UI earlier: the echo is held out, the step kept; an
    echo the other way reads the same size; a record whose step arrives within a UI of its start fails."""
    t = np.arange(-0.1e-9, 1.6e-9, 0.5e-12)
    swing = 0.25
    step = swing * np.clip((t - 0.4e-9) / 20e-12, 0, 1)
    for sign in (1, -1):
        echo = sign * 0.7e-3 * np.exp(-0.5 * ((t - (0.4e-9 - 2 * mb.UI_S)) / 5e-12) ** 2)
        out, t_w, removed = mb.causal_step(t, step + echo, swing)
        assert t_w == pytest.approx(0.4e-9 + 0.02 * 20e-12 - mb.UI_S, abs=1e-12)
        assert removed == pytest.approx(0.7e-3, rel=0.01)
        assert np.abs(out[t < t_w]).max() < 1e-6 and np.array_equal(out[t >= t_w], (step + echo)[t >= t_w])
    with pytest.raises(mb.BenchError, match="arrive"):
        mb.causal_step(t, swing * np.clip((t + 0.09e-9) / 20e-12, 0, 1), swing)
    with pytest.raises(mb.BenchError, match="arrive"):
        mb.causal_step(t, 0.01 * step, swing)


def test_ramp_free_step_scales_and_keeps_its_sign():
    t, v = record(-0.22, 0.22)
    tau, s = mb.ramp_free_step(t, v, 0.8e-9, -0.5, 0.44)
    assert s[-1] == pytest.approx(0.44 * unit_step(tau)[-1], rel=2e-3)
    t, v = record(0.11, -0.11)                       # swapped pads: the step falls
    _, s = mb.ramp_free_step(t, v, 0.8e-9, -0.5, -0.22)
    assert s[-1] < -0.2


def rows_for(code_scale=1.0):
    """Static rows in the bench's run order (LEVEL_CASES), with known trim sensitivities."""
    p = np.array([0.05, 0.09, 0.13, 0.17]) * code_scale
    n = p[::-1].copy()
    step = 8e-4 * code_scale          # per unit
    rows = []
    for sym, tu, td in mb.LEVEL_CASES:
        r = {"p": p[sym], "n": n[sym], "rx": 0.9 * (p[sym] - n[sym]), "i_vs": 1e-3}
        if sym == 2 and tu:
            r["p"] += tu * step                  # trim_up raises level 2 on P
            r["n"] -= tu * step / 4              # and the receiver couples it to N
        if sym == 1 and td:
            r["p"] += td * step
        rows.append(r)
    return rows


def test_by_symbol_orders_the_run_and_fails_on_a_missing_state():
    rows = rows_for()
    assert [r["p"] for r in mb.by_symbol(rows, mb.LEVEL_CASES, 0, 0)] == pytest.approx([0.05, 0.09, 0.13, 0.17])
    with pytest.raises(mb.BenchError):
        mb.by_symbol(rows, mb.LEVEL_CASES, 3, 0)


def test_level_table_sensitivities():
    rails = {0: {"vs": 0.155}, 8: {"vs": 0.258}, 15: {"vs": 0.31}}
    rows = {0: rows_for(0.6), 8: rows_for(1.0), 15: rows_for(1.2)}
    tab = mb.level_table(rails, rows)
    assert tab["codes"] == [0, 8, 15]
    assert tab["dp_dtu"][1] == pytest.approx([0, 0, 8e-4, 0])
    assert tab["dn_dtu"][1] == pytest.approx([0, 0, -2e-4, 0])
    assert tab["dp_dtd"][1] == pytest.approx([0, 8e-4, 0, 0])
    assert tab["dn_dtd"][2] == pytest.approx([0, 0, 0, 0])
    assert tab["dp_dtu"][2][2] == pytest.approx(9.6e-4)
    assert tab["p_v"][1] == pytest.approx([0.05, 0.09, 0.13, 0.17])
    assert tab["n_v"][1] == pytest.approx([0.17, 0.13, 0.09, 0.05])


def test_outer_rows_mirror_symbol_3_and_space_the_inner_levels():
    full = mb.full_levels(8, rows_for(1.0))
    row = mb.outer_rows({"p": 0.20, "n": 0.06, "rx": 0.12}, full, 0.5)
    assert row["p_v"] == pytest.approx([0.06, 0.10667, 0.15333, 0.20], abs=1e-5)
    assert row["n_v"] == pytest.approx([0.20, 0.15333, 0.10667, 0.06], abs=1e-5)
    assert row["rx_v"] == pytest.approx([-0.12, -0.04, 0.04, 0.12])
    assert row["dp_dtu"] == pytest.approx([0, 0, 4e-4, 0])          # code 8's 8e-4 a unit at half its V_s


def test_level_table_with_outer_codes():
    rails = {8: {"vs": 0.258}, 0: {"vs": 0.155}, 15: {"vs": 0.31}}
    sym3 = {"p": 0.17 * 1.2, "n": 0.05 * 1.2, "rx": 0.9 * 0.12 * 1.2}
    rows = {8: rows_for(1.0), 0: [{"p": 0.17 * 0.6, "n": 0.05 * 0.6, "rx": 0.9 * 0.12 * 0.6}], 15: [sym3]}
    tab = mb.level_table(rails, rows, (0, 15))
    assert tab["codes"] == [0, 8, 15] and tab["vs_v"] == [0.155, 0.258, 0.31]
    assert tab["p_v"][2] == pytest.approx([0.06, 0.108, 0.156, 0.204])
    assert tab["p_v"][1] == pytest.approx([0.05, 0.09, 0.13, 0.17])
    assert tab["dp_dtu"][2][2] == pytest.approx(8e-4 * 0.31 / 0.258)
    with pytest.raises(mb.BenchError):
        mb.level_table(rails, rows, (0, 8, 15))                         # no code solved in full


def span(rows):
    return (rows[3]["p"] - rows[3]["n"]) - (rows[0]["p"] - rows[0]["n"])


def test_span_error_in_steps_both_ways():
    tab = mb.level_table({8: {"vs": 0.25}}, {8: rows_for(1.0)})
    base = 0.24                                                          # (0.17 - 0.05) - (0.05 - 0.17)
    for fine, scale, want in ((10, 1.10 * 0.98, -2.0), (-8, 0.92 * 1.03, 3.0)):
        after = [{"p": r["p"] * scale, "n": r["n"] * scale} for r in mb.by_symbol(rows_for(1.0), mb.LEVEL_CASES, 0, 0)]
        assert span(after) == pytest.approx(base * scale)
        assert mb.span_error(after, tab, {"swing_fine": fine}) == pytest.approx(want)


def test_with_row_adds_code_8_at_the_fine_code_with_the_trims_taken_out():
    tab = mb.level_table({8: {"vs": 0.25}}, {8: rows_for(1.0)})
    base = mb.by_symbol(rows_for(1.0), mb.LEVEL_CASES, 0, 0)
    # the transistors at swing_fine 10, trim_up 2: levels 1.08 x, level 2 of P up 2 units of 8e-4 x 1.08
    after = [{"p": r["p"] * 1.08, "n": r["n"] * 1.08, "rx": r["rx"] * 1.08} for r in base]
    after[2] = {**after[2], "p": after[2]["p"] + 2 * 8e-4 * 1.08, "n": after[2]["n"] - 2 * 2e-4 * 1.08}
    after[2]["rx"] = 0.9 * (after[2]["p"] - after[2]["n"])
    out = mb.with_row(tab, {"vs": 0.27}, after, {"swing_fine": 10, "trim_up": 2, "trim_dn": 0})
    assert out["codes"] == [8, 8] and out["fine"] == [0, 10] and out["vs_v"] == [0.25, 0.27]
    assert out["p_v"][1] == pytest.approx([r["p"] * 1.08 for r in base])
    assert out["rx_v"][1] == pytest.approx([r["rx"] * 1.08 for r in base])
    assert tab["codes"] == [8]                                           # the table given is not changed
    neg = mb.with_row(tab, {"vs": 0.23}, after, {"swing_fine": -6, "trim_up": 2, "trim_dn": 0})
    assert neg["fine"] == [-6, 0]
    with pytest.raises(mb.BenchError):
        mb.with_row(out, {"vs": 0.28}, after, {"swing_fine": 12, "trim_up": 0, "trim_dn": 0})
    with pytest.raises(mb.BenchError):
        mb.with_row(tab, {"vs": 0.25}, after, {"swing_fine": 0, "trim_up": 0, "trim_dn": 0})


def test_codes_found_trains_again_on_a_second_row_only_when_the_span_is_off(monkeypatch, tmp_path):
    tab = mb.level_table({8: {"vs": 0.25}}, {8: rows_for(1.0)})
    base = mb.by_symbol(rows_for(1.0), mb.LEVEL_CASES, 0, 0)
    blocks = ({"frac0": 0.1, "frac_step": 0.8 / 255, "bits": 8}, {"offset_v": 0, "noise_v": 1e-3, "t_decide_s": 1e-10},
              {"t_vs_rdy_s": 1e-6, "t_vr_rdy_s": 1e-6}, {"vrtap_v": 0.119, "fine_step": 0.01})
    calls = []

    def at_codes(folder, code, fine, tu, td):
        calls.append(("at", fine, tu, td))
        scale = (1 + 0.01 * fine) * gain
        return {"vs": 0.25 * (1 + 0.01 * fine)}, {}, [{"p": r["p"] * scale, "n": r["n"] * scale, "rx": r["rx"] * scale}
                                                      for r in base]

    def train(folder, table, codes=(), name="train"):
        calls.append(("train", name, tomllib.loads(Path(table).read_text())["levels"]["fine"]))
        return {"trim_up": 0, "trim_dn": 0, "swing_fine": 11, "swing_lim": False, "trained": True, "trim_oor": False,
                "reg_timeout": False, "train_us": 7.0}

    monkeypatch.setattr(mb, "at_codes", at_codes)
    monkeypatch.setattr(mb, "train", train)
    first = {"trim_up": 0, "trim_dn": 0, "swing_fine": 10, "swing_lim": False, "trained": True, "trim_oor": False,
             "reg_timeout": False, "train_us": 7.0, "by_code": {"0": {"swing_fine": -3}}}
    gain = 0.995                                                          # half a step short: kept
    trained, found, error, second = mb.codes_found(tmp_path, "tt", tab, blocks, ["t"], first)
    assert trained is first and second == () and error == pytest.approx(-0.5)
    assert calls == [("at", 10, 0, 0)]
    calls.clear()
    gain = 0.98                                                           # two steps short: a second row, again
    trained, found, error, second = mb.codes_found(tmp_path, "tt", tab, blocks, ["t"], first)
    assert second == (10,) and trained["swing_fine"] == 11 and trained["train_us"] == 7.0
    assert trained["by_code"]["0"] == {"swing_fine": -3} and trained["by_code"]["8"]["swing_fine"] == 11
    assert calls == [("at", 10, 0, 0), ("train", "train2", [0, 10]), ("at", 11, 0, 0)]


def test_table_reads_back_in_the_plant(tmp_path):
    rails = {0: {"vs": 0.155}, 8: {"vs": 0.258}, 15: {"vs": 0.31}}
    rows = {0: rows_for(0.6), 8: rows_for(1.0), 15: rows_for(1.2)}
    text = mb.table_text("tt", mb.level_table(rails, rows), {"frac0": 0.1, "frac_step": 0.8 / 255, "bits": 8},
                         {"offset_v": 2e-3, "noise_v": 1e-3, "t_decide_s": 1e-10},
                         {"t_vs_rdy_s": 2e-6, "t_vr_rdy_s": 3e-6}, mb.sreg_figures({"vs": 0.258, "vrtap": 0.1187}),
                         ["test table"])
    assert text.startswith("# test table\n")
    table = tomllib.loads(text)
    assert table["deemph"]["step"] == pytest.approx(1 / 24)
    assert table["dac"]["bits"] == 8
    assert table["levels"]["fine"] == [0, 0, 0]
    assert table["sreg"] == {"vrtap_v": pytest.approx(0.1187), "fine_step": pytest.approx(0.01)}
    path = tmp_path / "t.toml"
    path.write_text(text)
    plant = trim_plant.load_table(path)               # the logic's plant accepts it
    assert plant["vrtap_v"] == pytest.approx(0.1187)


def test_sreg_figures_need_the_tap():
    assert mb.sreg_figures({"vs": 0.29, "vrp": 0.5, "vrn": 0.4, "vrtap": 0.12})["vrtap_v"] == pytest.approx(0.12)
    with pytest.raises(mb.BenchError, match="vrtap"):
        mb.sreg_figures({"vs": 0.29, "vrp": 0.5, "vrn": 0.4})


def test_txdrv_instance_maps_ports_and_fails_on_a_new_port(monkeypatch):
    line = mb.txdrv_instance()
    assert line.startswith("xtx ") and line.endswith(" txdrv")
    assert " corep coren vs vrp vrn vdd 0 txdrv" in line
    monkeypatch.setattr(mb, "txdrv_ports", lambda: ["mm", "mmb", "newport", "outp", "outn"])
    with pytest.raises(mb.BenchError):
        mb.txdrv_instance()


def test_input_values_carry_the_symbol_and_trims():
    v = mb.input_values(2, trim_up=8, trim_dn=-1)
    assert v["v_mm"] == "{vdd}" and v["v_mmb"] == 0 and v["v_ml"] == 0 and v["v_mlb"] == "{vdd}"
    assert [v[f"v_tu{k}"] for k in range(5)] == [0, 0, 0, "{vdd}", 0]
    assert all(v[f"v_td{k}"] == "{vdd}" for k in range(5))
    assert v["v_de0"] == v["v_de1"] == v["v_idle"] == 0
    v = mb.input_values(1)
    assert v["v_mm"] == 0 and v["v_ml"] == "{vdd}"


def test_mux41_deck_prints_its_ui_widths():
    text = mb.adapted_deck("mux41_edge")
    assert "let ui3_s = uiw[3]" in text and "print ui0_s ui1_s ui2_s ui3_s" in text


def test_block_figures_fail_on_a_missing_figure(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setattr(mb, "adapted_deck", lambda name: "deck\n.end\n")
    monkeypatch.setattr(mb.ngrun, "run", lambda deck, folder: ("log", {"t_decide_s": 50e-12}))
    with pytest.raises(mb.BenchError, match="noise_v"):
        mb.block_figures(tmp_path, "sacmp_decide", [])
    monkeypatch.setattr(mb, "adapted_deck", lambda name: "xb a b c d BUFx12_ASAP7_75t_L\n")
    with pytest.raises(mb.BenchError, match="BUFx12"):
        mb.block_figures(tmp_path, "sacmp_decide", ["BUFx2_ASAP7_75t_L"])


def test_missing_block_deck_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    with pytest.raises(mb.BenchError, match="no block deck"):
        mb.adapted_deck("sacmp_decide")


def fake_logic(tmp_path, body):
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "benches" / "logic.py").write_text(body)


def test_training_reads_its_json_and_fails_on_garbage(monkeypatch, tmp_path):
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    good = ('import json, sys\nout = sys.argv[sys.argv.index("--json") + 1]\n'
            'json.dump({"trim_up": 3, "trim_dn": -2, "swing_fine": 4, "swing_lim": False, "train_us": 7.5, '
            '"trained": True, "trim_oor": False, "reg_timeout": False}, open(out, "w"))\n')
    fake_logic(tmp_path, good)
    got = mb.train(run, tmp_path / "t.toml")
    assert got["trim_dn"] == -2 and got["swing_fine"] == 4 and got["swing_lim"] is False
    for key in ("swing_fine", "swing_lim"):
        fake_logic(tmp_path, re.sub(f'"{key}": [^,]+, ', "", good))
        with pytest.raises(mb.BenchError, match=key):
            mb.train(run, tmp_path / "t.toml")
    fake_logic(tmp_path, good.replace("json.dump(", "open(out, 'w').write('{garbled'); (").replace(', open(out, "w"))', ")"))
    with pytest.raises(mb.BenchError):
        mb.train(run, tmp_path / "t.toml")
    fake_logic(tmp_path, "import sys\nsys.exit('no iverilog')\n")
    with pytest.raises(mb.BenchError, match="exited"):
        mb.train(run, tmp_path / "t.toml")


def test_training_that_does_not_finish_reports_the_time_limit(monkeypatch, tmp_path):
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    fake_logic(tmp_path, 'import json, sys\nout = sys.argv[sys.argv.index("--json") + 1]\n'
               'json.dump({"trim_up": 15, "trim_dn": -4, "swing_fine": 0, "swing_lim": False, "train_us": 9.1, '
               '"trained": False, "trim_oor": True, "reg_timeout": False}, open(out, "w"))\n')
    (tmp_path / "benches" / "logic").mkdir()
    bench = tmp_path / "benches" / "logic" / "test_tx_digital.py"
    bench.write_text("TRAIN_LIMIT_US = 20.0\n\n    flags = await wait_done(dut, limit_us + 5)\n")
    result = mb.train(run, tmp_path / "t.toml")
    assert result["train_us"] == pytest.approx(25.0) and result["trim_up"] == 15 and result["trim_oor"]
    bench.write_text("TRAIN_LIMIT_US = 20.0\n")
    with pytest.raises(mb.BenchError, match="TRAIN_LIMIT_US"):
        mb.train(run, tmp_path / "t.toml")


def test_train_limit_is_the_logics():
    assert mb.train_limit_us() > 20.0


def test_channel_rest_is_the_common_mode_level():
    rest = mb.channel_rest(0.113)
    assert len(rest) > 100
    assert min(rest.values()) == pytest.approx(0.113, abs=1e-6)
    assert max(rest.values()) == pytest.approx(0.113, abs=1e-6)
    assert mb.channel_rest(0.0)[next(iter(rest))] == pytest.approx(0.0, abs=1e-9)


def test_say_prints_a_figure_signoff_reads(capsys):
    mb.say("zout_ohm", 50.1234, ".3f")
    assert mb.ngrun.values(capsys.readouterr().out) == {"zout_ohm": pytest.approx(50.123)}


def test_static_deck_carries_the_charge_tolerance():
    text, _ = mb.static.deck("levels", [mb.static.ramp("vdd", "vdd", "{vdd}")], ["v(vdd)"], [(1e-9, {})],
                             mb.STATIC_MAX_STEP_S, mb.STATIC_OPTIONS)
    assert "chgtol=1e-16" in text and "method=gear" in text
    assert " 20p uic" in text


def test_regulators_run_every_code_and_fail_on_one(monkeypatch, tmp_path):
    calls = []

    def op(folder, code, loads):
        calls.append(code)
        return {"vs": 0.1 + code / 100, "vrp": 0.4, "vrn": 0.4}, {"vs": 0.1 + code / 100}

    monkeypatch.setattr(mb, "regulator_op", op)
    rails = mb.regulators_all(tmp_path)
    assert rails[15]["vs"] == pytest.approx(0.25) and rails[0]["vs"] == pytest.approx(0.1)
    assert calls == [0, 8, 15]
    ops = mb.regulator_ops(tmp_path, (8, 0))                # the nodes too: a code trained to swing_fine 0 reuses them
    assert list(ops) == [8, 0] and ops[0][1] == {"vs": 0.1} and ops[8][0]["vs"] == pytest.approx(0.18)

    def cold(folder, code, loads):
        if code == 8:
            raise mb.BenchError(f"code {code} fails")
        return op(folder, code, loads)

    monkeypatch.setattr(mb, "regulator_op", cold)
    with pytest.raises(mb.BenchError, match="code 8"):
        mb.regulators_all(tmp_path)


def test_regulator_op_reads_the_sweep_and_needs_every_rail(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".temp -40\n")
    seen = {}

    def solve(folder, name, deck, temp):
        seen.update(name=name, temp=temp, deck=deck)
        return {"vs": 0.29, "vrp": 0.47, "vrn": 0.41, "vrtap": 0.119, "xsreg.a": 0.5}

    monkeypatch.setattr(mb.regop, "solve", solve)
    rails, nodes = mb.regulator_op(tmp_path, 8, mb.lane.FIRST_LOADS_A)
    assert rails == {"vs": 0.29, "vrp": 0.47, "vrn": 0.41, "vrtap": 0.119} and nodes["xsreg.a"] == 0.5
    assert seen["temp"] == -40.0 and seen["name"] == "reg_c8" and "xsreg" in seen["deck"]
    assert ".nodeset" not in seen["deck"]                     # swing_fine 0: no start
    starts = []
    start = {"en_sreg": 0.7, **{n: 0.0 for n in mb.lane.CODE_NETS}, **{f"xsreg.{n}b": 0.7 for n in mb.lane.CODE_NETS},
             "vs": 0.29, "vrp": 0.47, "vrn": 0.41, "vref": 0.3, "ib_r": 0.3, "xsreg.oa": 0.31}
    monkeypatch.setattr(mb.regop, "start_point", lambda path: (starts.append(path), start)[1])
    mb.regulator_op(tmp_path, 15, mb.lane.FIRST_LOADS_A, -3)
    assert seen["name"] == "reg_c15_f-3" and "xtie_f4 0 vddb f4 TIEHIx1_ASAP7_75t_L" in seen["deck"]
    assert starts == [tmp_path / "reg_c15" / "reg.raw"]       # the same code's swing_fine-0 solution
    assert ".nodeset v(f4)=0.7\n" in seen["deck"] and ".nodeset v(xsreg.s3b)=0\n" in seen["deck"]   # code 15, -3 = 11101
    assert mb.lane.SWING_CODE == 8
    monkeypatch.setattr(mb.regop, "start_point", lambda path: (_ for _ in ()).throw(mb.regop.RegopError("no reg.raw")))
    with pytest.raises(mb.BenchError, match="code 8, swing_fine 2: regop: no reg.raw|no reg.raw"):
        mb.regulator_op(tmp_path, 8, mb.lane.FIRST_LOADS_A, 2)
    assert mb.lane.SWING_CODE == 8
    monkeypatch.setattr(mb.regop, "solve", lambda *a: {"vs": 0.29, "vrp": 0.47, "vrtap": 0.119})
    with pytest.raises(mb.BenchError, match="vrn"):
        mb.regulator_op(tmp_path, 8, mb.lane.FIRST_LOADS_A)
    monkeypatch.setattr(mb.regop, "solve", lambda *a: {"vs": 0.29, "vrp": 0.47, "vrn": 0.41})
    with pytest.raises(mb.BenchError, match="vrtap"):
        mb.regulator_op(tmp_path, 8, mb.lane.FIRST_LOADS_A)


def test_dac_fractions_from_a_few_codes():
    vs = 0.3
    line = {c: vs * (0.1 + 0.8 * c / 256) for c in (0, 1, 127, 128, 254, 255)}
    codes = list(line)
    frac0, step = mb.dac_fractions(codes, [line[c] for c in codes], [vs] * len(codes))
    assert frac0 == pytest.approx(0.1) and step == pytest.approx(0.8 / 256)
    # the order of the run does not matter
    frac0, step = mb.dac_fractions(codes[::-1], [line[c] for c in codes[::-1]], [vs] * len(codes))
    assert step == pytest.approx(0.8 / 256)
    # swapped ends: a falling output fails
    with pytest.raises(mb.BenchError, match="falls"):
        mb.dac_fractions([0, 255], [line[255], line[0]], [vs, vs])
    # a code two lsb off the line fails
    bad = {**line, 128: line[128] + 2 * vs * 0.8 / 256}
    with pytest.raises(mb.BenchError, match="code 128"):
        mb.dac_fractions(codes, [bad[c] for c in codes], [vs] * len(codes))
    with pytest.raises(mb.BenchError, match="both needed"):
        mb.dac_fractions([0, 128], [line[0], line[128]], [vs, vs])


def test_zout_pairs_take_each_pad_and_fail_on_a_broken_pair():
    # pad P pulls up through 50 Ohm, pad N down through 40 Ohm, from 0.3 V and 0 V
    keys = [(8, 0.155), (8, 0.145)]
    result = [{"i(v_force)": (0.3 - v) / 50, "i(v_forcen)": (0.0 - v) / 40} for _, v in keys]   # ngspice: into the + node
    z = mb.zout_pairs(keys, result)
    assert z[(8, "pu")] == pytest.approx(50.0) and z[(8, "pd")] == pytest.approx(40.0)
    with pytest.raises(mb.BenchError, match="pair"):
        mb.zout_pairs(keys[::-1], result[::-1])
    with pytest.raises(mb.BenchError, match="pair"):
        mb.zout_pairs([(0, 0.155), (8, 0.145)], result)


def test_help_lists_the_lane_option_and_table_refuses_it():
    bench = mb.ROOT / "benches" / "model.py"
    shown = subprocess.run([sys.executable, str(bench), "--help"], capture_output=True, text=True)
    assert shown.returncode == 0 and "--lane" in shown.stdout
    refused = subprocess.run([sys.executable, str(bench), "--lane", "--table", "x.toml", "--folder", "/nonexistent"],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and "--lane" in refused.stderr


def pwl_value(line, t_s):
    """The value of a deck's PWL source (VDD as 1) at t_s."""
    words = line.split("pwl(")[1].rstrip(")").split()
    times = [float(w.rstrip("p")) * 1e-12 for w in words[0::2]]
    values = [1.0 if v == "{vdd}" else float(v) for v in words[1::2]]
    return float(np.interp(t_s, times, values))


def test_step_deck_carries_the_step_then_the_edge_sequence():
    deck = mb.step_deck({"vs": 0.295, "vrp": 0.45, "vrn": 0.37}, 3.2e-9, 0.107)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v_")}
    symbols = (0, 3) + mb.EDGE_SEQUENCE
    for k, t in enumerate([0.5e-9] + [e + 30e-12 for e in mb.edge_times_s()]):
        m, l = symbols[k] >> 1, symbols[k] & 1
        assert [pwl_value(lines[f"v_{n}"], t) for n in ("mm", "mmb", "ml", "mlb")] == [m, 1 - m, l, 1 - l]
        assert pwl_value(lines["v_pm"], t + mb.UI_S) == m and pwl_value(lines["v_plb"], t + mb.UI_S) == 1 - l
    assert mb.edge_times_s()[1] == pytest.approx(mb.STEP_PRE_S + mb.STEP_POST_S - mb.EDGE_LEAD_S)
    classes = {pulse.edge_class(a, b) for a, b in zip((3,) + mb.EDGE_SEQUENCE[:-1], mb.EDGE_SEQUENCE)}
    assert classes == set(range(len(mb.EDGE_CLASSES)))


def test_step_response_cuts_the_step_record_and_refuses_an_early_arrival(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    l0, l3 = -0.11, 0.11
    t_end = mb.edge_times_s()[-1] + mb.EDGE_TAIL_S

    def run_with(delay):
        t = np.arange(0, t_end, 1e-12)
        v = l0 * unit_step(t, delay) + (l3 - l0) * unit_step(t - mb.STEP_PRE_S, delay)
        v = v - 0.05 * unit_step(t - mb.edge_times_s()[1], delay)
        monkeypatch.setattr(mb.ngrun, "run", lambda deck, folder: ("", {}))
        monkeypatch.setattr(mb.static, "read_table", lambda path, probes: (t, {"v(rxp)": v / 2, "v(rxn)": -v / 2}))
        return mb.step_response(tmp_path, {"vs": 0.3, "vrp": 0.45, "vrn": 0.37}, [l0, -0.04, 0.04, l3], 0.1)

    t_s, s, edges = run_with(0.35e-9)
    assert s[-1] == pytest.approx((l3 - l0) * unit_step(np.array([mb.STEP_POST_S]))[0], abs=1e-3)   # no sequence in it
    assert edges["t_s"][0] > mb.STEP_POST_S and edges["symbols"] == (3,) + mb.EDGE_SEQUENCE
    assert edges["edges_s"][1] == pytest.approx(mb.STEP_POST_S - mb.EDGE_LEAD_S)
    with pytest.raises(mb.BenchError):
        run_with(0.1e-9)                         # a channel this short would carry the sequence into the record


def test_link_model_fits_the_delays_on_the_runs_levels_and_takes_the_eye_on_the_codes_found():
    """The edge sequence carries known delays at the step run's levels (trims 0); the eye is asked on other
    levels (the codes found): the fit must read the delays either way, the width must be the eye's on those
    levels with those delays, and a record without its sequence fails."""
    rx0 = [-0.12, -0.04, 0.04, 0.12]
    found = [-0.12, -0.047, 0.036, 0.12]
    want = np.array([1.5, 4.0, -0.5, -7.0, 5.0, -3.5]) * 1e-12
    t, s = record(rx0[0], rx0[3])
    t_s, s_v = mb.ramp_free_step(t, s, 0.8e-9, rx0[0] / (rx0[3] - rx0[0]), rx0[3] - rx0[0])
    step = pulse.step_from_record(t_s, s_v)
    edges_s = np.array(mb.edge_times_s()) - mb.STEP_PRE_S
    symbols = (3,) + mb.EDGE_SEQUENCE
    tr = np.arange(mb.STEP_POST_S + 1e-12, edges_s[-1] + mb.EDGE_TAIL_S, 0.5e-12)
    v = rx0[3] + pulse.transitions_v(step, tr, np.array(symbols), edges_s, pulse.symbol_levels(rx0),
                                     pulse.delay_table(want))
    edges = {"t_s": tr, "v": v, "symbols": symbols, "edges_s": edges_s}
    widths = [mb.UI_S] * 4
    on_found = mb.link_model(t_s, s_v, widths, rx0, 0, edges, found)
    on_rx0 = mb.link_model(t_s, s_v, widths, rx0, 0, edges)
    assert on_found["edge_delays_s"] == pytest.approx(want, abs=0.05e-12)
    assert on_rx0["edge_delays_s"] == pytest.approx(on_found["edge_delays_s"], abs=1e-18)
    assert list(on_found["levels_v"]) == found and list(on_rx0["levels_v"]) == rx0
    direct = mb.link_model(t_s, s_v, widths, found, 0, None)
    held = mb.causal_step(t_s, s_v, rx0[3] - rx0[0])[0]
    assert eye.link(t_s, held, widths, found, 0, kind="step", delays_s=on_found["edge_delays_s"],
                    settled_v=rx0[3] - rx0[0])["eye_width_ui"] == pytest.approx(on_found["eye_width_ui"], abs=1e-9)
    assert on_found["tail_end_v"] >= 0.995 * (rx0[3] - rx0[0]) * (1 - 1e-9)    # carried to the run's static swing
    assert direct["eye_width_ui"] - on_found["eye_width_ui"] > 0.03                # what the delays cost
    with pytest.raises(mb.BenchError, match="edge"):
        mb.link_model(t_s, s_v, widths, rx0, 0, {**edges, "v": v[:100], "t_s": tr[:100]}, found)


def test_symbol_cases_carry_the_trims():
    assert mb.symbol_cases(3, -2) == [(0, 3, -2), (1, 3, -2), (3, 3, -2), (2, 3, -2)]
    assert mb.symbol_cases(-2, 3) != mb.symbol_cases(3, -2)


def test_sacmp_offset_runs_its_first_search_alone(monkeypatch, tmp_path):
    text = mb.adapted_deck("sacmp_offset")
    assert "\nlet searches = 1\n" in text and "let searches = 4" not in text
    assert "while it lt 11*searches" in text and "print offset_v\n  quit" in text
    plain = (mb.ROOT / "benches" / "blocks" / "sacmp_offset.sp").read_text()
    assert "\nlet searches = 4\n" in plain                 # the block deck itself runs all four
    blocks = tmp_path / "benches" / "blocks"
    blocks.mkdir(parents=True)
    (blocks / "sacmp_offset.sp").write_text(plain.replace("let searches = 4\n", ""))
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    with pytest.raises(mb.BenchError, match="searches"):
        mb.adapted_deck("sacmp_offset")
