"""Tests of benches/plots.py's folder reading and its checks against the figures a bench printed: no simulation."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import plots   # noqa: E402
import lane    # noqa: E402
import rx      # noqa: E402
from model import pulse   # noqa: E402

SPACING_V = 0.080
LEVELS_V = np.array([-1.5, -0.5, 0.5, 1.5]) * SPACING_V


def pam4_wave(points_per_ui=32, sign=1.0):
    """The lane's PRBS7 levels from t = 0, one a UI, raised-cosine changes over half a UI: no ISI, so each
    eye at its centre is the level spacing."""
    _, t1 = lane.counted_window()
    n_symbols = int(t1 / lane.UI) + 4
    levels = rx.gray_levels(rx.prbs7(2 * n_symbols))
    t = np.arange(n_symbols * points_per_ui) * lane.UI / points_per_ui
    k = np.minimum((t / lane.UI).astype(int), n_symbols - 1)
    x = t / lane.UI - k                                    # 0..1 within the symbol
    now, before = LEVELS_V[levels[k]], LEVELS_V[levels[np.maximum(k - 1, 0)]]
    edge = np.clip(x / 0.5, 0, 1)
    v = before + (now - before) * (1 - np.cos(np.pi * edge)) / 2
    return t, sign * v


def lane_folder(path, eyes_mv=(80.0, 80.0, 80.0), errors=0, sign=1.0, header="time v(rxp) v(rxn) v(sclk)"):
    path.mkdir(parents=True, exist_ok=True)
    t, v = pam4_wave(sign=sign)
    data = np.column_stack([t, v / 2 + 0.3, -v / 2 + 0.3, np.zeros_like(t)])
    np.savetxt(path / "lane.dat", data, header=header, comments=" ", fmt="%.10e")
    log = [f"eye_{k}_mv = {h:.2f}" for k, h in zip(plots.EYES, eyes_mv)]
    (path / "command.log").write_text("\n".join(log + [f"bit_errors = {errors}", "bits_compared = 254"]) + "\n")
    return path


def test_eyes_read_the_level_spacing(tmp_path):
    got = plots.lane_eyes(lane_folder(tmp_path / "tt"))
    assert np.allclose(got["heights"], SPACING_V, atol=0.05e-3)
    assert (got["errors"], got["bits"]) == (0, 254)
    assert got["samples"].shape == (lane.COUNT_SYMBOLS, lane.PHASES)


def test_eyes_fail_when_the_log_says_otherwise(tmp_path):
    with pytest.raises(plots.PlotError, match="lower eye"):
        plots.lane_eyes(lane_folder(tmp_path / "tt", eyes_mv=(40.0, 80.0, 80.0)))     # a factor of 2
    with pytest.raises(plots.PlotError):
        plots.lane_eyes(lane_folder(tmp_path / "inv", sign=-1.0))                     # pads swapped


def test_eyes_fail_on_a_missing_or_garbled_folder(tmp_path):
    folder = lane_folder(tmp_path / "tt")
    (folder / "lane.dat").unlink()
    with pytest.raises(plots.PlotError, match="no .*lane.dat"):
        plots.lane_eyes(folder)
    folder = lane_folder(tmp_path / "ss_hot", header="time v(rxp) v(padn) v(sclk)")
    with pytest.raises(plots.PlotError, match="v\\(rxn\\)"):
        plots.lane_eyes(folder)
    folder = lane_folder(tmp_path / "ss_cold")
    lines = (folder / "lane.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "lane.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.lane_eyes(folder)
    folder = lane_folder(tmp_path / "ff_cold")
    (folder / "command.log").write_text("bit_errors = 0\n")
    with pytest.raises(plots.PlotError, match="eye_lower_mv"):
        plots.lane_eyes(folder)


def test_a_missing_corner_fails(tmp_path):
    lane_folder(tmp_path / "tt")
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.run_folders(tmp_path, plots.CORNERS)


def test_eye_png_is_small(tmp_path):
    got = plots.lane_eyes(lane_folder(tmp_path / "tt"))
    path = plots.eye_png(got, tmp_path / "eye_tt.png", "lane at tt, schematic\nrun: test")
    assert 0 < path.stat().st_size < 150_000


# the model bench's folder

def unit_step(t, delay=0.35e-9, rise=25e-12):
    x = np.clip((t - delay) / (2 * rise), 0, 1)
    return (1 - np.cos(np.pi * x)) / 2


def model_folder(path, rx8=(-0.12, -0.04, 0.04, 0.12), swap=False, width_ui=None, delays_s=np.zeros(6),
                 model_levels=None):
    """A model bench folder: the step run (a 0-to-3 step, then the edge sequence with these class delays) on
    model_levels where given (the codes found), else on rx8, its level table (rx8: swing_fine and trims
    0), mux41's widths and, with width_ui, the log's width and the levels the model took."""
    mb = plots.model_bench()
    path.mkdir(parents=True, exist_ok=True)
    table = rx8
    rx8 = rx8 if model_levels is None else model_levels
    edges = mb.edge_times_s()
    t = np.arange(0, edges[-1] + mb.EDGE_TAIL_S, 1e-12)
    v = rx8[0] * unit_step(t) + (rx8[3] - rx8[0]) * unit_step(t - mb.STEP_PRE_S)
    symbols = (3,) + mb.EDGE_SEQUENCE
    tau = pulse.delay_table(delays_s)
    for k in range(1, len(symbols)):
        a, b = symbols[k - 1], symbols[k]
        v += (rx8[b] - rx8[a]) * unit_step(t - edges[k] - tau[a, b])
    if swap:
        v = -v
    (path / "step").mkdir()
    np.savetxt(path / "step" / "step.dat", np.column_stack([t, v / 2, -v / 2]), header="time v(rxp) v(rxn)",
               comments=" ", fmt="%.10e")
    (path / "blocks_tt.toml").write_text(f"corner = \"tt\"\n[levels]\ncodes = [8]\nrx_v = [{list(table)}]\n")
    (path / "mux41_edge").mkdir()
    (path / "mux41_edge" / "mux41_edge.log").write_text("".join(f"ui{k}_s = 7.8125e-11\n" for k in range(4)))
    if width_ui is not None:
        levels = rx8 if model_levels is None else model_levels
        (path / "command.log").write_text(f"eye_width_ui = {width_ui:.4f}\n" +
                                          "".join(f"model_level{k}_mv = {x * 1e3:.4f}\n" for k, x in enumerate(levels)))
    return path


def test_model_folder_reads_the_step_and_levels(tmp_path):
    t, s, widths, rx8, edges = plots.read_model(model_folder(tmp_path / "tt"), "tt")
    assert rx8 == [-0.12, -0.04, 0.04, 0.12]
    assert widths == [7.8125e-11] * 4
    assert s[-1] == pytest.approx(0.24, rel=1e-3)            # the 0-to-3 step, the ramp taken out
    assert abs(np.interp(0.2e-9, t, s)) < 1e-4
    assert edges["t_s"][0] > t[-1] and len(edges["symbols"]) == len(edges["edges_s"]) == 7


def test_bathtub_checks_the_printed_width(tmp_path):
    """Delays in the record: the plot refits them and takes the printed levels, so its width is the bench's;
    a width printed without the delays, or levels other than those printed, fail."""
    delays = np.array([2.0, 8.0, -2.0, -12.0, 10.0, -6.0]) * 1e-12
    trained = (-0.12, -0.052, 0.04, 0.12)

    def read_width(folder):
        with pytest.raises(plots.PlotError, match="eye width reads ([0-9.]+) UI") as caught:
            plots.model_bathtub(folder, "tt")
        return float(caught.value.args[0].split("reads ")[1].split(" UI")[0])
    folder = model_folder(tmp_path / "tt", width_ui=0.0, delays_s=delays, model_levels=trained)
    width = read_width(folder)
    assert 0.4 < width < 1.0                                  # a clean step: most of the UI open
    plain = read_width(model_folder(tmp_path / "plain", width_ui=0.0, model_levels=trained))
    other = read_width(model_folder(tmp_path / "other", width_ui=0.0, delays_s=delays))
    assert plain - width > 0.04 and other - width < -0.01    # the delays' cost; the trim-0 levels' eye
    log = (folder / "command.log").read_text().replace("eye_width_ui = 0.0000", f"eye_width_ui = {width:.4f}")
    (folder / "command.log").write_text(log)
    assert plots.model_bathtub(folder, "tt")["eye_width_ui"] == pytest.approx(width, abs=1e-4)
    (folder / "command.log").write_text(log.replace("model_level1_mv = -52.0000", "model_level1_mv = -40.0000"))
    with pytest.raises(plots.PlotError, match="eye width reads"):
        plots.model_bathtub(folder, "tt")
    (folder / "command.log").write_text(log.replace(f"eye_width_ui = {width:.4f}", f"eye_width_ui = {width / 2:.4f}"))
    with pytest.raises(plots.PlotError):
        plots.model_bathtub(folder, "tt")


def test_model_folder_fails_on_missing_or_wrong_pieces(tmp_path):
    folder = model_folder(tmp_path / "a")
    (folder / "step" / "step.dat").unlink()
    with pytest.raises(plots.PlotError, match="step.dat"):
        plots.read_model(folder, "tt")
    folder = model_folder(tmp_path / "b")
    (folder / "blocks_tt.toml").write_text("corner = \"tt\"\n[levels]\ncodes = [0]\nrx_v = [[1, 2, 3, 4]]\n")
    with pytest.raises(plots.PlotError, match="code-8"):
        plots.read_model(folder, "tt")
    folder = model_folder(tmp_path / "c")
    (folder / "mux41_edge" / "mux41_edge.log").write_text("ui0_s = 7.8e-11\n")
    with pytest.raises(plots.PlotError, match="UI widths"):
        plots.read_model(folder, "tt")
    with pytest.raises(plots.PlotError, match="step"):
        plots.read_model(model_folder(tmp_path / "d", swap=True), "tt")      # pads swapped
    folder = model_folder(tmp_path / "e")
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.model_bathtub(folder, "tt")
    folder = model_folder(tmp_path / "f", width_ui=0.5)
    (folder / "command.log").write_text("eye_width_ui = 0.5\nmodel_level0_mv = -120\n")       # levels missing
    with pytest.raises(plots.PlotError, match="model_level1_mv"):
        plots.model_bathtub(folder, "tt")
    folder = model_folder(tmp_path / "g", width_ui=0.5)
    t, v = np.loadtxt(folder / "step" / "step.dat", skiprows=1, usecols=(0, 1), unpack=True)
    keep = t < plots.model_bench().edge_times_s()[-1] + 0.2e-9                                 # sequence cut
    np.savetxt(folder / "step" / "step.dat", np.column_stack([t[keep], v[keep], -v[keep]]), header="time v(rxp) v(rxn)",
               comments=" ", fmt="%.10e")
    with pytest.raises(plots.PlotError, match="edge"):
        plots.model_bathtub(folder, "tt")


def test_training_needs_the_runs_table_and_time(tmp_path):
    folder = model_folder(tmp_path / "tt")
    with pytest.raises(plots.PlotError, match="train.json"):
        plots.training(tmp_path, tmp_path, "test")
    (folder / "train.json").write_text(json.dumps({"train_us": 4.479}))
    (folder / "blocks_tt.toml").unlink()
    with pytest.raises(plots.PlotError, match="blocks_tt.toml"):
        plots.training(tmp_path, tmp_path, "test")


def test_bathtub_reads_the_step_on_the_printed_levels(tmp_path):
    """The bench runs its step at the codes found: the plot takes the step's levels from the log's
    model_level lines, not from the level table's swing_fine-0, trim-0 row."""
    delays = np.array([2.0, 8.0, -2.0, -12.0, 10.0, -6.0]) * 1e-12
    trained = (-0.13, -0.055, 0.045, 0.13)
    folder = model_folder(tmp_path / "tt", width_ui=0.0, delays_s=delays, model_levels=trained)
    mb = plots.model_bench()
    t, s, widths, rx, edges = plots.read_model(folder, "tt", levels=trained)
    want = mb.link_model(t, s, widths, list(trained), 0, edges, list(trained))["eye_width_ui"]
    t0, s0, _, rx0, edges0 = plots.read_model(folder, "tt")
    assert rx0 == [-0.12, -0.04, 0.04, 0.12]
    with pytest.raises(mb.BenchError, match="beyond the static swing"):      # the step overshoots the table's swing
        mb.link_model(t0, s0, widths, rx0, 0, edges0, list(trained))
    log = (folder / "command.log").read_text().replace("eye_width_ui = 0.0000", f"eye_width_ui = {want:.4f}")
    (folder / "command.log").write_text(log)
    assert plots.model_bathtub(folder, "tt")["eye_width_ui"] == pytest.approx(want, abs=1e-4)
