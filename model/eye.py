"""Eyes of the lane from one pulse response: superposition, peak distortion, statistical eye and width.

Three eyes, lower (levels 0/1), middle (1/2), upper (2/3), each at its own centre phase.

Superposition: the lane's own PRBS7 through the pulse (model/pulse.py), each edge delayed by its
transition's delay where those are given, folded and measured by the lane bench's receiver (benches/rx.py:
fold, eye heights, centre phase), so the model's eyes and the transistor lane's are the same quantity.
The statistical eye takes the same delays; peak distortion takes the linear response (no delays).

Peak distortion, the worst case over every symbol pattern, with h_j the cursors of a unit symbol:

    eye_i(phi) = (y_(i+1) - y_i) h_0(phi) - (y_3 - y_0) sum_(j != 0) |h_j(phi)|      worst of the 4 classes

Statistical eye: the symbols are independent and uniform over the four levels, and the sample of symbol
n at phase phi is the level held before the oldest edge still moving, plus each later edge's share
g_j(a_(n-j-1), a_(n-j)) (pulse.transition_cursors_v: the edge's delay is its transition's, so the delays
are deterministic jitter), plus n, Gaussian input noise. Two neighbouring edges share a symbol, so the
sum is taken edge by edge, oldest first, with the symbol after the edge as its state:

    p_b(v) <- sum_a p_a(v - g_j(a, b)) / 4          from p_a a point mass at the held level, P(a) = 1/4

up to the sampled symbol's own edge (j = 0), so that p_i goes with a_n = i; the edges after it, newest
first from a point mass at 0 with the symbol before the edge as the state, give f_i, what they add
given a_n = i, and P(v | a_n = i) = 4 p_i * f_i (a convolution). For eye i, threshold theta_i at the
mid-point of the conditional mean levels at the eye's peak:

    BER_i(phi) = [P(v + n < theta_i | a_n = i + 1) + P(v + n > theta_i | a_n = i)] / 2

averaged over the 4 classes (symbol n mod 4), after sampling-phase random jitter: BER_i(phi) mixed over
phi + delta, delta Gaussian. The eye width at BER 1e-12 is an estimate: it holds only as far as the
noise and jitter are Gaussian with the rms values assumed (1 mV, 0.5 ps), the symbols are independent,
and the tails are as the step and the six delays make them.
"""
import numpy as np
from scipy.signal import fftconvolve
from scipy.special import ndtri

from model import budget
from model.pulse import (MeasureError, UI_S, cursors_v, deemph_taps, edge_offsets_s, lane_symbols, rx,
                         step_from_pulse, step_from_record, superposed, symbol_levels, tail_cursors_v,
                         tail_extended, transition_cursors_v)

EYES = ("lower", "middle", "upper")
PHASES_FOLD = 64                # as the lane bench folds
PHASES_STAT = 256               # statistical eye: 0.31 ps a phase
BER_TARGET = 1e-12
NOISE_RMS_V = 1e-3
RJ_RMS_S = 0.5e-12
SIGMAS_KEPT = 8                 # Gaussians kept to 8 sigma (6e-16)
TAIL_FINE = 64                  # the tail's sum on bins of dv / 64 before it joins the eye's bins


def q_of_ber(ber=BER_TARGET):
    """Q with P(n > Q sigma) = ber: 7.03 at 1e-12."""
    return float(-ndtri(ber))


def superposition_eyes_v(step, symbols, ui_widths_s=None, taps=(1.0, 0.0), levels_v=None, count=128, delays_s=None):
    """Each eye's height at its centre phase, and that phase (UI), from the superposed symbols, as rx measures."""
    t, v, sent, t_first = superposed(step, symbols, ui_widths_s, taps, levels_v, count, PHASES_FOLD, delays_s)
    samples = rx.fold(t, v, t_first, count, UI_S, PHASES_FOLD)
    heights, phases = rx.eyes_at_centre(samples, sent)
    return heights, np.array(phases) / PHASES_FOLD


def main_and_isi(h, j):
    """Split cursors [.., j] into the main cursor h_0 and the others."""
    main = np.nonzero(j == 0)[0]
    if main.size != 1:
        raise MeasureError("cursors: no main cursor")
    return h[..., main[0]], np.delete(h, main[0], axis=-1)


def peak_distortion_v(h, j, y):
    """eye_i(phi) = (y_(i+1) - y_i) h_0 - (y_3 - y_0) sum |h_j|, worst of the classes: [3, phases]."""
    h0, isi = main_and_isi(h, j)
    closure = (y[3] - y[0]) * np.abs(isi).sum(axis=-1)
    return np.stack([((y[i + 1] - y[i]) * h0 - closure).min(axis=0) for i in range(3)])


def at_centre(heights):
    """Each row's value at its centre phase (rx.centre_phase) and that phase index."""
    phases = [rx.centre_phase(row) for row in heights]
    return np.array([row[p] for row, p in zip(heights, phases)]), np.array(phases)


def moved(pdf, lo, shift_v, dv_v, new_lo, width):
    """pdf [rows, bins] (bin x at (lo + x) dv) with row r moved by shift_v[r], each value split linearly
    between its two nearest bins, on the bins new_lo .. new_lo + width - 1.

    A split adds at most dv^2/4 of variance an edge: at 0.1 mV bins a width reads about 0.001 UI below its
    value at 0.05 mV bins."""
    s = np.asarray(shift_v) / dv_v
    low = np.floor(s).astype(int)
    frac = (s - low)[:, None]
    padded = np.pad(pdf, ((0, 0), (1, 1)))                      # the zeros beyond either end
    source = new_lo - lo - low[:, None] + np.arange(width)[None, :]
    whole = np.take_along_axis(padded, np.clip(source, -1, pdf.shape[1]) + 1, axis=1)
    split = np.take_along_axis(padded, np.clip(source - 1, -1, pdf.shape[1]) + 1, axis=1)
    return (1 - frac) * whole + frac * split


def trimmed(lo, pdf):
    """(lo, pdf) less the bins at either end that are empty in every row."""
    used = np.nonzero(pdf.any(axis=0))[0]
    if used.size == 0:
        raise MeasureError("statistical eye: a state lost its mass")
    return lo + used[0], pdf[:, used[0]:used[-1] + 1]


def edge_step(states, g, dv_v):
    """p_b(v) = sum_a p_a(v - g(a, b)) / 4 over the four states (lo, pdf); g [rows, 4, 4] in volts."""
    out = []
    for b in range(4):
        held = [(a, lo, pdf, np.floor(g[:, a, b] / dv_v).astype(int)) for a, (lo, pdf) in enumerate(states)]
        new_lo = min(lo + low.min() for _, lo, _, low in held)
        new_hi = max(lo + pdf.shape[1] + low.max() for _, lo, pdf, low in held)
        total = np.zeros((g.shape[0], new_hi - new_lo + 1))
        for a, lo, pdf, _ in held:
            if a == b:                                          # no edge: no move
                total[:, lo - new_lo:lo - new_lo + pdf.shape[1]] += pdf
            else:
                total += moved(pdf, lo, g[:, a, b], dv_v, new_lo, total.shape[1])
        out.append(trimmed(new_lo, total / 4))
    return out


def level_pdfs(g, j, held_v, dv_v):
    """P(v | a_n = i) for i = 0..3 before noise: four (lo, pdf [rows, bins]), bin x at (lo + x) dv.

    g [rows, edges, 4, 4] (pulse.transition_cursors_v, edges in the order of j); held_v[a] the level of
    symbol a held since before the oldest edge. The edges up to the symbol's own (j >= 0) are taken oldest
    first by the recursion above, the state the symbol after the edge; those after it (j < 0) newest
    first, the state the symbol before the edge, from a point mass at 0:

        f_a(v) <- sum_b f_b(v - g_j(a, b)) / 4

    so that f_i is the distribution of what the later edges add given a_n = i, and P(v | a_n = i) is
    4 p_i convolved with f_i."""
    held_v = np.asarray(held_v, dtype=float)
    settled = np.all(np.abs(g - (held_v[None, :] - held_v[:, None])) < 1e-12, axis=(0, 2, 3))
    oldest = j.size - 1
    while oldest > 0 and settled[oldest]:                      # a settled edge only carries the held level
        oldest -= 1
    first = int(np.nonzero(j == 0)[0][0]) if np.any(j == 0) else None
    if first is None or first > oldest:
        raise MeasureError("statistical eye: the sampled symbol's own edge has settled (no pulse at the sample)")
    rows = g.shape[0]
    past = []
    for v in held_v:
        lo = int(np.floor(v / dv_v))
        frac = v / dv_v - lo
        past.append((lo, np.tile([[(1 - frac) / 4, frac / 4]], (rows, 1))))
    for e in range(oldest, first - 1, -1):                     # oldest first, up to the symbol's own edge
        past = edge_step(past, g[:, e], dv_v)
    later = [(0, np.ones((rows, 1)))] * 4
    for e in range(first):                                     # the latest edge first
        if np.any(g[:, e]):
            later = edge_step(later, np.swapaxes(g[:, e], 1, 2), dv_v)
    return [(lo + lo_later, np.maximum(fftconvolve(4 * pdf, pdf_later, mode="full", axes=1), 0.0))
            for (lo, pdf), (lo_later, pdf_later) in zip(past, later)]      # round-off as with_noise's


def with_noise(lo, pdf, dv_v, noise_rms_v):
    """The distribution of v + n, n Gaussian of noise_rms_v kept to 8 sigma: (lo, pdf), same bin width.

    The convolution is by FFT; its round-off (about 1e-17 a bin) lies far below the 1e-12 tails."""
    if noise_rms_v == 0:
        return lo, pdf
    reach = int(np.ceil(SIGMAS_KEPT * noise_rms_v / dv_v))
    kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * dv_v / noise_rms_v) ** 2)
    noisy = fftconvolve(pdf, kernel[None, :] / kernel.sum(), mode="full", axes=1)
    return lo - reach, np.maximum(noisy, 0.0)


def tail_pdf(cursors_v, y, dv_v, fine=TAIL_FINE):
    """The distribution of sum_j c_j y_(n-j), the symbols independent and uniform over the four levels y:
    (lo, pdf [1, bins]), bin x at (lo + x) dv. Each term lands on bins of dv / fine (rounded to the
    nearest); the sum is then split linearly onto the bins of dv, which keeps its mean and adds at most
    dv^2/4 of variance once."""
    h = dv_v / fine
    lo, pdf = 0, np.ones(1)
    for c in np.asarray(cursors_v, dtype=float):
        shifts = np.rint(c * np.asarray(y) / h).astype(int)
        new_lo = lo + int(shifts.min())
        out = np.zeros(pdf.size + int(shifts.max() - shifts.min()))
        for k in shifts:
            start = lo + int(k) - new_lo
            out[start:start + pdf.size] += pdf / 4
        lo, pdf = new_lo, out
    at = (lo + np.arange(pdf.size)) / fine
    low = np.floor(at).astype(int)
    frac = at - low
    binned = np.bincount(low - low[0], weights=pdf * (1 - frac), minlength=low[-1] - low[0] + 2)
    binned[1:] += np.bincount(low - low[0], weights=pdf * frac, minlength=low[-1] - low[0] + 1)
    return int(low[0]), binned[None, :]


def with_tail(lo, pdf, tail):
    """The distribution of v + the tail's sum (tail_pdf's (lo, pdf)), same bins."""
    if tail is None:
        return lo, pdf
    t_lo, t_pdf = tail
    return lo + t_lo, np.maximum(fftconvolve(pdf, t_pdf, mode="full", axes=1), 0.0)


def mean_v(lo, pdf, dv_v):
    """Each row's mean, volts."""
    return (pdf * (lo + np.arange(pdf.shape[1])) * dv_v).sum(axis=1) / pdf.sum(axis=1)


class Tails:
    """log10 P(v < a) and log10 P(v > a) of one distribution (lo, pdf), log-linear between bin edges."""

    def __init__(self, lo, pdf, dv_v):
        zero = np.zeros((pdf.shape[0], 1))
        below = np.concatenate([zero, np.cumsum(pdf, axis=1)], axis=1)
        above = np.concatenate([np.cumsum(pdf[:, ::-1], axis=1)[:, ::-1], zero], axis=1)
        self.below, self.above = np.log10(np.maximum(below, 1e-300)), np.log10(np.maximum(above, 1e-300))
        self.lo, self.dv = lo, dv_v

    def at(self, log_tail, a_v):
        """A tail at voltages a_v [rows, m]: edge x of the bins at (lo + x - 1/2) dv."""
        x = np.clip(np.asarray(a_v) / self.dv - self.lo + 0.5, 0, log_tail.shape[1] - 1)
        low = np.minimum(np.floor(x).astype(int), log_tail.shape[1] - 2)
        frac = x - low
        value = (1 - frac) * np.take_along_axis(log_tail, low, 1) + frac * np.take_along_axis(log_tail, low + 1, 1)
        return 10.0 ** value

    def below_at(self, a_v):
        return self.at(self.below, a_v)

    def above_at(self, a_v):
        return self.at(self.above, a_v)


def pair_ber(tails, eye, thresholds_v):
    """BER of eye i at thresholds [rows, m]: [P(v < theta | a_n = i + 1) + P(v > theta | a_n = i)] / 2."""
    return (tails[eye + 1].below_at(thresholds_v) + tails[eye].above_at(thresholds_v)) / 2


def jitter_mix(ber, reach, dphase_s, rj_rms_s):
    """sum_m g_m BER(phi + m dphi), g Gaussian of rj_rms_s: rows [.., phases + 2 reach] -> [.., phases]."""
    if rj_rms_s == 0:
        return ber[..., reach:ber.shape[-1] - reach]
    g = np.exp(-0.5 * (np.arange(-reach, reach + 1) * dphase_s / rj_rms_s) ** 2)
    g /= g.sum()
    return np.apply_along_axis(lambda row: np.convolve(row, g, mode="valid"), -1, ber)


def open_width_ui(ber, points_per_ui, target=BER_TARGET):
    """Width (UI) of the run of phases round the lowest BER where BER <= target; log-linear at both ends.

    ber holds points_per_ui + 1 phases over [0, UI]; a run that reaches either end can't be measured and fails."""
    ber = rx._finite("eye width: BER", ber, 4)
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0
    shut = np.nonzero(ber > target)[0]
    left, right = shut[shut < best], shut[shut > best]
    if left.size == 0 or right.size == 0:
        raise MeasureError("eye width: the eye is open at an end of the UI (a pulse off centre)")
    lt = np.log10(target)

    def edge(closed, opened):
        a, b = np.log10(ber[closed]), np.log10(max(ber[opened], 1e-300))
        return closed + (opened - closed) * (a - lt) / (a - b)
    return (edge(right[0], right[0] - 1) - edge(left[-1], left[-1] + 1)) / points_per_ui


def statistical_eye(step, ui_widths_s=None, taps=(1.0, 0.0), levels_v=None, noise_rms_v=NOISE_RMS_V,
                    rj_rms_s=RJ_RMS_S, phases=PHASES_STAT, dv_v=1e-4, map_points=0, delays_s=None, tail_v=None):
    """BER against phase for each eye (a bathtub), each eye's width at 1e-12 (estimate) and thresholds, with
    the six edge classes' delays (pulse.delay_table; None: none) as deterministic jitter and the step's
    tail past its record (pulse.tail_cursors_v; None: none) as the ISI of symbols independent of the rest.

    map_points > 0 adds the BER over phase x voltage (the statistical eye) on that many voltages."""
    if noise_rms_v < 0 or rj_rms_s < 0:
        raise MeasureError("statistical eye: a negative rms")
    y = symbol_levels(levels_v)
    dphase = UI_S / phases
    reach = int(np.ceil(SIGMAS_KEPT * rj_rms_s / dphase))
    phi = (np.arange(phases + 1 + 2 * reach) - reach) * dphase
    g, j = transition_cursors_v(step, phi, ui_widths_s, taps, levels_v, delays_s)
    if not np.any(edge_offsets_s(ui_widths_s)):
        g = g[:1]                                              # equal widths: one class serves
    classes, rows = g.shape[:2]
    held = (taps[0] + taps[1]) * y * step.final_v / 2
    tail = tail_pdf(tail_v, y, dv_v) if tail_v is not None and len(tail_v) else None
    given = [with_tail(*with_noise(lo, pdf, dv_v, noise_rms_v), tail)
             for lo, pdf in level_pdfs(g.reshape(classes * rows, *g.shape[2:]), j, held, dv_v)]
    means = np.stack([mean_v(lo, pdf, dv_v) for lo, pdf in given]).reshape(4, classes, rows).mean(axis=1)
    centre = int(np.argmax((means[3] - means[0])[reach:rows - reach])) + reach
    thresholds = (means[:-1, centre] + means[1:, centre]) / 2
    tails = [Tails(lo, pdf, dv_v) for lo, pdf in given]
    ber = np.stack([pair_ber(tails, i, np.full((classes * rows, 1), thresholds[i]))[:, 0] for i in range(3)])
    ber = jitter_mix(ber.reshape(3, classes, rows), reach, dphase, rj_rms_s).mean(axis=1)
    result = {"ber": ber, "phases_ui": np.arange(phases + 1) / phases, "thresholds_v": thresholds,
              "widths_ui": np.array([open_width_ui(row, phases) for row in ber]), "means_v": means[:, centre]}
    if map_points:
        result.update(ber_map(tails, means[:, centre], map_points, (classes, rows), reach, dphase, rj_rms_s))
    return result


def ber_map(tails, means, points, shape, reach, dphase_s, rj_rms_s):
    """BER over voltage x phase: at v, the eye whose mean levels bracket v (outer eyes beyond the levels)."""
    span = means[3] - means[0]
    volts = np.linspace(means[0] - 0.25 * span, means[3] + 0.25 * span, points)
    eye = np.clip(np.searchsorted(means, volts) - 1, 0, 2)
    rows = shape[0] * shape[1]
    grid = np.broadcast_to(volts, (rows, points))
    ber = np.empty((rows, points))
    for i in range(3):
        chosen = eye == i
        ber[:, chosen] = pair_ber(tails, i, grid[:, chosen])
    ber = ber.T.reshape(points, *shape)
    return {"map_v": volts, "map_ber": jitter_mix(ber, reach, dphase_s, rj_rms_s).mean(axis=1)}


def response(t_s, v, kind, width_s):
    """The step response from the model bench's record: a pulse of width_s, or a step."""
    if kind == "pulse":
        return step_from_pulse(t_s, v, width_s)
    if kind == "step":
        return step_from_record(t_s, v)
    raise MeasureError(f"response: {kind!r} is neither 'pulse' nor 'step'")


def link(t_s, pulse_v, ui_widths_s=None, levels_v=None, deemph_code=0, symbols=None, *, kind="pulse",
         width_s=UI_S, noise_rms_v=NOISE_RMS_V, rj_rms_s=RJ_RMS_S, vs_ripple_pkpk=None, count=128, map_points=0,
         delays_s=None, settled_v=None):
    """The model of the lane from one response record: eyes, eye width and the budgets.

    t_s, pulse_v: the differential receiver voltage for one symbol 3 in 0s (kind 'pulse', of width_s) or a
    0-to-3 step (kind 'step'), de-emphasis off; ui_widths_s: the four quarter-phase unit intervals (None:
    equal; symbol n of the pattern lasts ui_widths_s[n mod 4]); levels_v: the four static differential
    levels at the receiver (None: uniform); deemph_code 0..3 (n/24); symbols: levels 0..3, repeated (None:
    the lane's PRBS7); vs_ripple_pkpk: V_s ripple as a fraction (None: not given); delays_s: the six edge
    classes' delays (pulse.edge_delays_s; None: none); settled_v: the step's static swing (kind 'step'; None:
    the record's end), to which its tail is carried on (pulse.tail_extended) and counted as ISI: in full in
    the superposition and peak distortion, in the statistical eye as the sum of symbols independent of
    those the record reaches (they share one, whose tail cursor is the tail's largest). Keys of the
    result: eye_v and eye_phase_ui (superposition, [lower, middle, upper]), eye_pd_v and eye_pd_phase_ui
    (peak distortion), eye_widths_ui, eye_width_ui and eye_width_worst (the worst eye at BER 1e-12, an
    estimate), ber and phases_ui (bathtubs), thresholds_v, voltage_budget and timing_budget (rows),
    step_final_v (the record's end), tail_end_v and tail_end_s (the carried step's end, from the record's
    start), and map_v, map_ber if map_points. The statistical eye and the superposition take the delays,
    peak distortion and the voltage budget not."""
    step = response(t_s, pulse_v, kind, width_s)
    taps = deemph_taps(deemph_code)
    full, tail_v = step, None
    if settled_v is not None:
        if kind != "step":
            raise MeasureError("link: a static swing goes with a step record")
        full = tail_extended(step, settled_v)
        tail_v = tail_cursors_v(full, step, taps) if full is not step else None
    symbols = lane_symbols() if symbols is None else symbols
    y = symbol_levels(levels_v)
    heights, phases = superposition_eyes_v(full, symbols, ui_widths_s, taps, levels_v, count, delays_s)
    h, j = cursors_v(full, np.arange(PHASES_FOLD) * UI_S / PHASES_FOLD, ui_widths_s, taps)
    pd, pd_phase = at_centre(peak_distortion_v(h, j, y))
    h0 = main_and_isi(h, j)[0].min(axis=0)
    main = np.array([(y[i + 1] - y[i]) * h0[p] for i, p in enumerate(pd_phase)])
    stat = statistical_eye(step, ui_widths_s, taps, levels_v, noise_rms_v, rj_rms_s, map_points=map_points,
                           delays_s=delays_s, tail_v=tail_v)
    ideal_edges = statistical_eye(step, None, taps, levels_v, noise_rms_v, 0.0, tail_v=tail_v)
    worst = int(np.argmin(stat["widths_ui"]))
    spacing = np.diff(levels_v) if levels_v is not None else np.diff(y) * step.final_v / 2
    levels = np.asarray(levels_v, dtype=float) if levels_v is not None else y * step.final_v / 2
    result = {
        "eye_v": heights, "eye_phase_ui": phases, "eye_pd_v": pd, "eye_pd_phase_ui": pd_phase / PHASES_FOLD,
        "eye_widths_ui": stat["widths_ui"], "eye_width_ui": float(stat["widths_ui"][worst]),
        "eye_width_worst": EYES[worst], "step_final_v": step.final_v, "tail_end_v": full.final_v,
        "tail_end_s": float(full.t_s[-1] - full.t_s[0]),
        "voltage_budget": budget.voltage_rows(spacing, main, pd, noise_rms_v, q_of_ber(), levels, vs_ripple_pkpk),
        "timing_budget": budget.timing_rows(rj_rms_s, q_of_ber(), edge_offsets_s(ui_widths_s), delays_s,
                                            ideal_edges["widths_ui"], stat["widths_ui"]),
    }
    result.update({k: stat[k] for k in ("ber", "phases_ui", "thresholds_v", "map_v", "map_ber") if k in stat})
    return result


def plot(result, path, title):
    """The statistical eye (BER contours over phase and voltage) beside the bathtubs, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if "map_ber" not in result:
        raise MeasureError("plot: the result holds no statistical eye (link(..., map_points=...))")
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=80)
    log_ber = np.log10(np.maximum(result["map_ber"], 1e-15))
    filled = left.contourf(result["phases_ui"], result["map_v"] * 1e3, log_ber, levels=[-15, -12, -9, -6, -3, 0],
                           cmap="viridis")
    left.contour(result["phases_ui"], result["map_v"] * 1e3, log_ber, levels=[-12], colors="w", linewidths=0.8)
    fig.colorbar(filled, ax=left, label="log10 BER")
    left.set_xlabel("phase (UI)")
    left.set_ylabel("differential voltage (mV)")
    for name, row in zip(EYES, result["ber"]):
        right.semilogy(result["phases_ui"], np.maximum(row, 1e-15), label=name, lw=0.9)
    right.axhline(BER_TARGET, color="k", lw=0.6, ls="--")
    right.set_ylim(1e-15, 1)
    right.set_xlabel("phase (UI)")
    right.set_ylabel("BER")
    right.legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def channel_only(deemph_code=0):
    """The channel's own eye: an ideal driver (20 ps edges, 250 mVppd at the receiver) into the exact line."""
    from model import channel
    t = np.arange(0, 3e-9, 0.5e-12)
    dc = abs(channel.sdd21_exact(np.array([1.0]))[0])
    return link(t, channel.pulse_response(t, amplitude_v=2 * 0.125 / dc * 2), deemph_code=deemph_code, map_points=160)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="the channel's own eye with an ideal driver (model)")
    parser.add_argument("--deemph", type=int, default=0)
    parser.add_argument("--plot", help="write the statistical eye and bathtubs here (PNG)")
    args = parser.parse_args(argv)
    r = channel_only(args.deemph)
    for k, name in enumerate(EYES):
        print(f"eye_{name}_mv = {r['eye_v'][k] * 1e3:.2f}")
        print(f"eye_pd_{name}_mv = {r['eye_pd_v'][k] * 1e3:.2f}")
        print(f"eye_width_{name}_ui = {r['eye_widths_ui'][k]:.4f}")
    print(budget.markdown(r["voltage_budget"], 1e3, "mV", 1))
    print(budget.markdown(r["timing_budget"]))
    if args.plot:
        plot(r, args.plot, f"channel only, ideal driver, de-emphasis {args.deemph}/24 (model)")


if __name__ == "__main__":
    main()
