"""The lane bench's receiver: PRBS7 reference, symbol slicing, eye heights, hand-off margins, energy.

Read top to bottom like the receiver: the pattern that was sent, the received differential waveform
folded onto symbol phases, each eye's height against its phase, the slicer at the mid-points between
levels, the alignment of decided symbols with those sent, and the bit errors. Voltages in volts unless
a name says mV; times in seconds unless a name says ps or UI.

Every function raises MeasureError on an input it can't read (empty, too short, not finite), so a
bench never prints a figure from a garbled run.
"""
import numpy as np
from scipy.interpolate import CubicSpline

UI_S = 78.125e-12          # 12.8 GBd
LEVEL_OF_GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}   # Gray symbol (g1, g0) -> PAM4 level
GRAY_OF_LEVEL = {v: k for k, v in LEVEL_OF_GRAY.items()}


class MeasureError(ValueError):
    """An input that a measurement can't use: missing, short, garbled or not finite."""


def _finite(name, a, least=1):
    a = np.asarray(a, dtype=float)
    if a.size < least:
        raise MeasureError(f"{name}: {a.size} values, at least {least} needed")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds values that are not finite")
    return a


# what was sent

def prbs7(n_bits, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, Fibonacci form: the new bit is b[n-7] XOR b[n-6]; period 127."""
    if not 1 <= state <= 0x7F:
        raise MeasureError("prbs7: the seed must be a non-zero 7-bit state")
    bits = np.empty(n_bits, dtype=np.int8)
    for n in range(n_bits):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def gray_levels(bits):
    """PAM4 levels 0..3 of a bit stream taken two at a time, first bit g1 (MSB), second g0."""
    bits = np.asarray(bits, dtype=int)
    if bits.size % 2:
        raise MeasureError("gray_levels: an odd number of bits")
    g1, g0 = bits[0::2], bits[1::2]
    m, l = g1, g1 ^ g0
    return 2 * m + l


def level_bits(levels):
    """The two Gray bits (g1, g0) of each PAM4 level, as one flat stream."""
    levels = np.asarray(levels, dtype=int)
    if np.any((levels < 0) | (levels > 3)):
        raise MeasureError("level_bits: a level outside 0..3")
    m, l = levels >> 1, levels & 1
    return np.column_stack([m, m ^ l]).ravel()


# the received waveform, folded onto symbols

def fold(t, v, t_first, n_symbols, ui=UI_S, phases=64, cubic=False):
    """Samples of v at t_first + n*ui + k*ui/phases: array [n_symbols, phases], by linear interpolation or,
    with cubic, a cubic spline through the points (on a simulator's uneven points linear interpolation
    takes 0.02-0.04 mV off an eye of the lane at a 2 ps largest step, ~0.1 mV at 4 ps)."""
    t = _finite("fold: time", t, 2)
    v = _finite("fold: voltage", v, 2)
    if t.shape != v.shape:
        raise MeasureError("fold: time and voltage differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("fold: time does not increase")
    want = t_first + ui * (np.arange(n_symbols)[:, None] + np.arange(phases)[None, :] / phases)
    if want.min() < t[0] or want.max() > t[-1]:
        raise MeasureError(f"fold: the window {want.min()*1e9:.3f}..{want.max()*1e9:.3f} ns is outside the run "
                           f"{t[0]*1e9:.3f}..{t[-1]*1e9:.3f} ns")
    if cubic:
        return CubicSpline(t, v)(want)
    return np.interp(want, t, v)


def widest_phase(samples):
    """The phase at which the received values spread widest (the blind pass's sampling phase): the middle
    of the phases within 1 % of the widest, taken round the UI, so a flat eye gives its centre."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 4 or not np.all(np.isfinite(samples)):
        raise MeasureError("widest_phase: a finite [symbols, phases] array of at least 4 symbols is needed")
    spread = np.array([np.ptp(blind_thresholds(samples[:, p])) for p in range(samples.shape[1])])
    return centre_phase(spread - 0.99 * spread.max())


def centred_start(t_first, phase, ui=UI_S, phases=64):
    """The fold's start that puts phase (of a fold from t_first) at the middle of the window, so that no
    eye is cut at the window's ends: t_first + (phase - phases/2) ui/phases, within half a UI."""
    if not 0 <= phase < phases:
        raise MeasureError(f"centred_start: phase {phase} is outside 0..{phases - 1}")
    return t_first + (phase - phases // 2) * ui / phases


def eye_heights(samples, sent):
    """Height of each of the three eyes against phase: min of the upper level less max of the lower.

    samples: [n_symbols, phases]; sent: the level (0..3) sent in each symbol. Returns [3, phases]:
    row 0 the lower eye (levels 0/1), row 1 the middle (1/2), row 2 the upper (2/3)."""
    samples = np.asarray(samples, dtype=float)
    sent = np.asarray(sent, dtype=int)
    if samples.ndim != 2 or samples.shape[0] != sent.size:
        raise MeasureError("eye_heights: samples and sent symbols differ in count")
    heights = np.empty((3, samples.shape[1]))
    for k in range(3):
        low, high = samples[sent == k], samples[sent == k + 1]
        if len(low) == 0 or len(high) == 0:
            raise MeasureError(f"eye_heights: no symbol of level {k if len(low) == 0 else k + 1} was sent")
        heights[k] = high.min(axis=0) - low.max(axis=0)
    return heights


def centre_phase(height):
    """The centre of the phases where an eye is open (height > 0), taken round the UI; the best phase if shut."""
    height = _finite("centre_phase", height, 2)
    n = height.size
    open_ = height > 0
    if not open_.any():
        return int(np.argmax(height))
    if open_.all():
        return int(np.argmax(height))
    # the longest run of open phases, round the circle
    start = int(np.argmin(open_))              # a shut phase: runs start after it
    best_len, best_mid, run = 0, 0, 0
    for i in range(1, n + 1):
        p = (start + i) % n
        if open_[p]:
            run += 1
            if run > best_len:
                best_len, best_mid = run, (p - (run - 1) / 2) % n
        else:
            run = 0
    return int(round(best_mid)) % n


def eyes_at_centre(samples, sent):
    """Each eye's height at its own centre phase: (heights [lower, middle, upper], phases)."""
    heights = eye_heights(samples, sent)
    phases = [centre_phase(h) for h in heights]
    return np.array([heights[k, p] for k, p in enumerate(phases)]), phases


def level_means(samples_at_phase, sent):
    """Mean received value of each sent level at one phase."""
    samples_at_phase = _finite("level_means", samples_at_phase)
    sent = np.asarray(sent, dtype=int)
    means = []
    for k in range(4):
        chosen = samples_at_phase[sent == k]
        if chosen.size == 0:
            raise MeasureError(f"level_means: no symbol of level {k} was sent")
        means.append(chosen.mean())
    means = np.array(means)
    if not np.all(np.diff(means) > 0):
        raise MeasureError(f"level_means: levels out of order {np.round(means * 1e3, 1)} mV (a swapped sign or a dead lane)")
    return means


def slice_levels(values, thresholds):
    """The slicer: level 0..3 of each value against three rising thresholds (the mid-points between levels)."""
    values = _finite("slice_levels", values)
    thresholds = _finite("slice_levels: thresholds", thresholds, 3)
    if thresholds.size != 3 or not np.all(np.diff(thresholds) > 0):
        raise MeasureError("slice_levels: three rising thresholds are needed")
    return np.searchsorted(thresholds, values)


def blind_thresholds(values):
    """Thresholds before alignment: mid-points between the medians of the four quarters of the sorted values."""
    values = np.sort(_finite("blind_thresholds", values, 8))
    quarters = np.array_split(values, 4)
    medians = np.array([np.median(q) for q in quarters])
    return (medians[:-1] + medians[1:]) / 2


def align(decided, pattern):
    """The shift s of the periodic pattern (levels) that best matches decided[n] = pattern[(n + s) % P].

    Returns (shift, symbol errors at that shift)."""
    decided = np.asarray(decided, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if decided.size == 0 or pattern.size == 0:
        raise MeasureError("align: nothing to align")
    n = np.arange(decided.size)
    errors = [int(np.count_nonzero(decided != pattern[(n + s) % pattern.size])) for s in range(pattern.size)]
    shift = int(np.argmin(errors))
    return shift, errors[shift]


def bit_errors(decided, sent):
    """Bits differing between the Gray bits of the decided and the sent levels."""
    a, b = level_bits(decided), level_bits(sent)
    if a.size != b.size:
        raise MeasureError("bit_errors: decided and sent differ in length")
    return int(np.count_nonzero(a != b)), int(a.size)


# the receiver as the lane bench runs it

def receive(t, v, t_first, n_symbols, period, ui=UI_S, phases=64):
    """The lane's receiver on the differential waveform v(t) from t_first, n_symbols long: the fold centred on
    the phase of widest spread (so no eye is cut at the window's ends), a blind first pass at that phase
    (thresholds from the quarters, alignment to the periodic pattern of levels), each eye's height at its
    own centre, then the slicer at the middle eye's centre with thresholds between the mean levels.

    Returns {samples [n_symbols, phases], sent, shift (where sent starts in period), heights [lower,
    middle, upper], phases (each eye's centre), p_slice, means, errors, bits}."""
    period = np.asarray(period, dtype=int)
    samples = fold(t, v, t_first, n_symbols, ui, phases, cubic=True)
    t_fold = centred_start(t_first, widest_phase(samples), ui, phases)
    samples = fold(t, v, t_fold, n_symbols, ui, phases, cubic=True)
    p0 = widest_phase(samples)
    decided = slice_levels(samples[:, p0], blind_thresholds(samples[:, p0]))
    shift, _ = align(decided, period)
    sent = period[(np.arange(n_symbols) + shift) % period.size]
    heights, eye_phases = eyes_at_centre(samples, sent)
    p_slice = eye_phases[1]                                   # one sampling phase: the middle eye's centre
    means = level_means(samples[:, p_slice], sent)
    decided = slice_levels(samples[:, p_slice], (means[:-1] + means[1:]) / 2)
    errors, bits = bit_errors(decided, sent)
    return {"samples": samples, "sent": sent, "shift": int(shift), "heights": heights, "phases": eye_phases, "p_slice": p_slice,
            "means": means, "errors": errors, "bits": bits}


# the hand-off into the 4:1 mux, and flop inputs

def crossings(t, v, level, edge="both"):
    """Times where v crosses level (linear interpolation): edge 'rise', 'fall' or 'both'."""
    t = _finite("crossings: time", t, 2)
    v = _finite("crossings: voltage", v, 2)
    if t.shape != v.shape:
        raise MeasureError("crossings: time and voltage differ in length")
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[above[idx + 1]]
    elif edge == "fall":
        idx = idx[~above[idx + 1]]
    elif edge != "both":
        raise MeasureError(f"crossings: unknown edge {edge!r}")
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])


def window_margin(changes, opens, closes):
    """Worst distance of any data change from a select window [open, close]; negative inside a window.

    changes: times the lane's data crosses mid-rail; opens, closes: each window's start and end."""
    changes = _finite("window_margin: changes", changes)
    opens = _finite("window_margin: window starts", opens)
    closes = _finite("window_margin: window ends", closes)
    if opens.size != closes.size or np.any(closes <= opens):
        raise MeasureError("window_margin: windows must pair a start with a later end")
    worst = np.inf
    for t in changes:
        before = opens - t            # > 0 for windows after the change
        after = t - closes            # > 0 for windows before it
        inside = (before <= 0) & (after <= 0)
        if inside.any():
            margin = max(before[inside].max(), after[inside].max())   # negative: how deep inside
        else:
            margin = min(before[before > 0].min(initial=np.inf), after[after > 0].min(initial=np.inf))
        worst = min(worst, margin)
    return float(worst)


def edge_margin(changes, edges):
    """Worst distance of any data change from a capture edge: a flop input's set-up or hold window, raw."""
    changes = _finite("edge_margin: changes", changes)
    edges = _finite("edge_margin: edges", edges)
    gaps = np.abs(changes[:, None] - edges[None, :]).min(axis=1)
    return float(gaps.min())


def worst(named):
    """The smallest of named figures and its name; a missing figure fails."""
    if not named:
        raise MeasureError("worst: no figures")
    name = min(named, key=lambda key: named[key])
    if not np.isfinite(named[name]):
        raise MeasureError(f"worst: {name} is not finite")
    return name, named[name]


# energy

def energy_per_bit(t, i_supply, volts, t0, t1, bits):
    """Energy drawn from a supply over [t0, t1], per bit: volts x integral of current / bits (joules)."""
    t = _finite("energy: time", t, 2)
    i = _finite("energy: current", i_supply, 2)
    if bits <= 0:
        raise MeasureError("energy: no bits counted")
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("energy: the window is outside the run")
    grid = np.linspace(t0, t1, 4001)
    current = np.interp(grid, t, i)
    return float(volts * np.trapezoid(current, grid) / bits)
