"""Tests of the lane bench's receiver measurements (benches/rx.py) on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rx  # noqa: E402

UI = rx.UI_S
LEVELS_V = np.array([-0.15, -0.05, 0.05, 0.15])    # a clean PAM4 eye: 100 mV between levels


def pam4_wave(levels, t_first=0.2e-9, step=0.25e-12, edge=20e-12, isi=0.0):
    """A PAM4 waveform: each symbol's level held 1 UI, raised-cosine edges of width edge,
    plus isi x the previous symbol's level (a known eye closure)."""
    n = len(levels)
    t = np.arange(0, t_first + (n + 2) * UI, step)
    v = np.full_like(t, LEVELS_V[levels[0]])
    for k in range(n):
        start = t_first + k * UI
        prev = LEVELS_V[levels[k - 1]] if k else LEVELS_V[levels[0]]
        target = LEVELS_V[levels[k]] + isi * prev
        old = LEVELS_V[levels[k - 1]] + (isi * LEVELS_V[levels[k - 2]] if k > 1 else isi * prev) if k else target
        ramp = np.clip((t - start) / edge, 0, 1)
        shape = 0.5 - 0.5 * np.cos(np.pi * ramp)
        inside = (t >= start) & (t < start + UI)
        v[inside] = old + (target - old) * shape[inside]
    v[t >= t_first + n * UI] = v[np.searchsorted(t, t_first + n * UI) - 1]
    return t, v


def test_prbs7_period_and_balance():
    bits = rx.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64            # a maximal-length sequence: 64 ones, 63 zeros
    assert any(not np.array_equal(bits[:127], np.roll(bits[:127], s)) for s in range(1, 127))


def test_gray_mapping_round_trip():
    bits = rx.prbs7(254)
    levels = rx.gray_levels(bits)
    assert levels.size == 127 and set(levels) == {0, 1, 2, 3}
    assert np.array_equal(rx.level_bits(levels), bits)
    assert list(rx.gray_levels([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]


def test_eye_heights_known_clean_eye():
    levels = rx.gray_levels(rx.prbs7(254))
    t, v = pam4_wave(levels)
    samples = rx.fold(t, v, 0.2e-9, levels.size, phases=64)
    heights, phases = rx.eyes_at_centre(samples, levels)
    assert heights == pytest.approx([0.1, 0.1, 0.1], abs=1e-3)   # a factor of 2 fails here
    for p in phases:                                             # centre phase: away from the edge
        assert 20 <= p <= 50


def test_eye_heights_known_isi_closure():
    """isi x previous level adds +-0.15*isi to each level: each eye closes by 2 * 0.15 * isi."""
    levels = rx.gray_levels(rx.prbs7(254))
    t, v = pam4_wave(levels, isi=0.1)
    samples = rx.fold(t, v, 0.2e-9, levels.size, phases=64)
    heights, _ = rx.eyes_at_centre(samples, levels)
    assert heights == pytest.approx([0.1 - 0.03] * 3, abs=2e-3)


def test_slicer_align_and_errors_clean():
    levels = rx.gray_levels(rx.prbs7(254))
    t, v = pam4_wave(levels)
    samples = rx.fold(t, v, 0.2e-9, levels.size, phases=64)
    at = samples[:, 32]
    decided = rx.slice_levels(at, rx.blind_thresholds(at))
    shift, errors = rx.align(decided, levels)
    assert (shift, errors) == (0, 0)
    assert rx.bit_errors(decided, levels) == (0, 254)


def test_swapped_sign_is_caught():
    """An inverted lane (P and N swapped) gives levels out of order, and the slicer's bits fail."""
    levels = rx.gray_levels(rx.prbs7(254))
    t, v = pam4_wave(levels)
    samples = rx.fold(t, -v, 0.2e-9, levels.size, phases=64)
    with pytest.raises(rx.MeasureError):
        rx.level_means(samples[:, 32], levels)
    decided = rx.slice_levels(samples[:, 32], rx.blind_thresholds(samples[:, 32]))
    assert rx.bit_errors(decided, levels)[0] > 0


def test_align_finds_a_latency():
    pattern = rx.gray_levels(rx.prbs7(254))
    decided = np.roll(np.tile(pattern, 2), -37)[:150]
    assert rx.align(decided, pattern) == (37, 0)


def test_bit_errors_counts_gray_bits():
    sent = np.array([0, 1, 2, 3])
    assert rx.bit_errors(np.array([1, 1, 2, 3]), sent) == (1, 8)    # 0 -> 1: one Gray bit
    assert rx.bit_errors(np.array([3, 1, 2, 3]), sent) == (1, 8)    # 0 -> 3: Gray 00 vs 10, one bit
    assert rx.bit_errors(np.array([2, 1, 2, 3]), sent) == (2, 8)    # 0 -> 2: Gray 00 vs 11, two bits


def test_window_margin_known_and_sign():
    opens, closes = np.array([100e-12, 412.5e-12]), np.array([178e-12, 490.5e-12])
    assert rx.window_margin([60e-12], opens, closes) == pytest.approx(40e-12)       # before a window
    assert rx.window_margin([200e-12], opens, closes) == pytest.approx(22e-12)      # after one
    assert rx.window_margin([150e-12], opens, closes) < 0                          # inside: negative
    # the worst of unequal margins, in both orders
    assert rx.window_margin([60e-12, 200e-12], opens, closes) == pytest.approx(22e-12)
    assert rx.window_margin([200e-12, 60e-12], opens, closes) == pytest.approx(22e-12)


def test_edge_margin_and_worst_both_orders():
    assert rx.edge_margin([10e-12, 95e-12], [100e-12]) == pytest.approx(5e-12)
    assert rx.edge_margin([95e-12, 10e-12], [100e-12]) == pytest.approx(5e-12)
    assert rx.worst({"a": 0.3, "b": 0.2}) == ("b", 0.2)
    assert rx.worst({"b": 0.2, "a": 0.3}) == ("b", 0.2)


def test_crossings_edges():
    t = np.linspace(0, 4, 401)
    v = np.sin(np.pi * t / 2)                   # up through 0 at t = 0, 4; down at t = 2
    assert rx.crossings(t, v, 0.0, "fall") == pytest.approx([2.0], abs=1e-6)
    assert rx.crossings(t, v, 0.5, "rise") == pytest.approx([1 / 3], abs=1e-3)
    assert rx.crossings(t, v, 0.5, "fall") == pytest.approx([5 / 3], abs=1e-3)


def test_energy_known():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, 2e-3)                     # 2 mA from 0.7 V for 10 ns = 14 pJ
    assert rx.energy_per_bit(t, i, 0.7, 0, 10e-9, 28) == pytest.approx(0.5e-12)


def test_fold_cubic_on_a_coarse_uneven_grid():
    """A 6.4 GHz sine of 100 mV on points 1-4 ps apart: the spline's samples within 20 uV, linear's ~0.1-1 mV off."""
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(1e-12, 4e-12, 2000))
    v = 0.1 * np.sin(2 * np.pi * 6.4e9 * t)
    samples = rx.fold(t, v, 0.1e-9, 40, phases=16, cubic=True)
    want = 0.1e-9 + UI * (np.arange(40)[:, None] + np.arange(16)[None, :] / 16)
    exact = 0.1 * np.sin(2 * np.pi * 6.4e9 * want)
    assert np.max(np.abs(samples - exact)) < 20e-6
    assert np.max(np.abs(rx.fold(t, v, 0.1e-9, 40, phases=16) - exact)) > 100e-6
    assert rx.fold(t, -v, 0.1e-9, 40, phases=16, cubic=True) == pytest.approx(-samples)   # sign kept


@pytest.mark.parametrize("call", [
    lambda: rx.fold([], [], 0, 10),
    lambda: rx.fold([0, 1e-9], [0, np.nan], 0, 2, cubic=True),
    lambda: rx.fold([0, 1e-9, 0.5e-9], [0, 0.1, 0.2], 0, 2, cubic=True),
    lambda: rx.fold([0, 1e-9], [0, np.nan], 0, 2),
    lambda: rx.fold([0, 1e-9], [0, 0.1], 0, 100),                     # window outside the run
    lambda: rx.fold([0, 1e-9, 0.5e-9], [0, 0.1, 0.2], 0, 2),            # time not increasing
    lambda: rx.eye_heights(np.zeros((4, 8)), [0, 1, 2, 2]),            # a level never sent
    lambda: rx.slice_levels([0.1], [0.2, 0.1, 0.3]),
    lambda: rx.energy_per_bit([0, 1e-9], [1, 1], 0.7, 0, 2e-9, 10),
    lambda: rx.worst({}),
    lambda: rx.gray_levels([1, 0, 1]),
])
def test_garbled_input_fails(call):
    with pytest.raises(rx.MeasureError):
        call()


@pytest.mark.parametrize("offset_ui", [0.5, -0.4])
def test_fold_centred_on_the_widest_phase(offset_ui):
    """A fold started off the eye (later, then earlier) is moved so the widest phase sits mid-window."""
    levels = rx.gray_levels(rx.prbs7(254))
    t, v = pam4_wave(levels, t_first=0.4e-9)
    start = 0.4e-9 + offset_ui * UI
    off = rx.fold(t, v, start, 100, phases=64)
    t_fold = rx.centred_start(start, rx.widest_phase(off), UI, 64)
    # the clean eye's flat part runs from the 20 ps edge to the UI's end: its middle is 49 ps into the UI,
    # and the fold starts half a UI before it (a whole number of UIs either way)
    slip = (t_fold - (0.4e-9 + (20e-12 + UI) / 2 - UI / 2)) / UI
    assert abs(slip - round(slip)) <= 2 / 64
    centred = rx.fold(t, v, t_fold, 100, phases=64)
    assert abs(rx.widest_phase(centred) - 32) <= 2
    heights, _ = rx.eyes_at_centre(centred[2:], np.roll(levels, -round(slip))[2:100])   # rows before the wave skipped
    assert heights == pytest.approx([0.1] * 3, abs=1e-3)


def test_centred_start_fails_outside_the_window():
    with pytest.raises(rx.MeasureError):
        rx.centred_start(0.0, 64, UI, 64)
    with pytest.raises(rx.MeasureError):
        rx.widest_phase(np.full((10, 8), np.nan))


@pytest.mark.parametrize("start", [0, 37])
def test_receive_reports_where_the_sent_symbols_start(start):
    """The receiver's shift is the index in the pattern of the first symbol counted (the idle-to-data
    runs print it as skipped_symbols)."""
    period = rx.gray_levels(rx.prbs7(254))
    levels = np.roll(np.tile(period, 2), -start)[:130]
    t, v = pam4_wave(levels)
    got = rx.receive(t, v, 0.2e-9, 127, period)
    assert got["shift"] == start
    assert (got["errors"], got["bits"]) == (0, 254)
