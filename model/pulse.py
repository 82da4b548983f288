"""Pulse arithmetic of the lane: step and pulse, cursors, de-emphasis, superposition of symbols.

The driver's differential Thevenin level is y V_s with y in {-1, -1/3, 1/3, 1} (P carries the symbol,
N its complement), and the receiver sees a linear response to it. The model bench records that response
once, de-emphasis off: the differential receiver voltage for one symbol 3 in a run of 0s (a pulse of
width W), or for a run of 0s turned to 3s (a step). With s(t) the step, 0 before it:

    s(t) = sum_m p(t - m W)                  the step from a pulse of width W
    p(t) = s(t) - s(t - UI)                  the pulse of one symbol
    v(t) = sum_n (d[n] - d[n-1]) s(t - T_n) / 2 + const

The post group, w = code/24 of the driver, follows NOT(previous symbol): a side's Thevenin level is
(1 - w) x[n] + w (1 - x[n-1]) with x = (y + 1)/2, so the differential level P - N is the FIR

    d[n] = (1 - w) y[n] - w y[n-1]

Symbol n lasts UI_k, k = n mod 4 (the quarter phases; the four sum to the clock period 4 UI), so it starts
at T_n = n UI + e_k with e_k = sum_{i<k} UI_i - k UI. Sampled at t_0 + n UI + phi (t_0 puts the pulse's
centre, between its 50 % crossings, at phi = UI/2), symbol n - j sends y h_kj(phi) into symbol n:

    h_kj(phi) = [s(t_0 + phi + j UI - e_(k-j)) - s(t_0 + phi + (j-1) UI - e_(k-j+1))] / 2

j = 0 is the main cursor, j > 0 post-cursors; with de-emphasis h_kj -> (1 - w) h_kj - w h_k(j-1).
y of each symbol is its static level at the receiver, normalised so that levels 0 and 3 are -1 and 1
(the trims' inner levels carry through; the post group is taken to follow the same levels).

The driver's edges depend on the transition: a level is built from leg groups (m, l, m AND l, m OR l)
that switch with the transition, each through its own predriver. Each tap's change at T_n is delayed by
tau of its own transition a -> b, so the superposition reads

    v(t) = sum_n sum_i c_i (y[n-i] - y[n-i-1]) s(t - T_n - tau(a[n-i-1], a[n-i])) / 2      c = (1 - w, -w)

P carries the symbol and N its complement, so a -> b and (3-a) -> (3-b) are one edge of the differential
output: six classes 0-1, 0-2, 0-3, 1-0, 1-2, 1-3. The six delays come from the step run's record of
one transition of each class after the step (edge_delays_s): with T_k the symbol edges of that record,

    v(t) = c_0 + c_1 t + sum_k (y[a_k] - y[a_(k-1)]) s(t - T_k - tau(a_(k-1), a_k)) / 2

fitted by least squares (Gauss-Newton from tau = 0); c_0 + c_1 t takes the level held before and the
slow tails of the step.

A delayed edge makes the sample depend on the transition, not on each symbol alone, so the statistical
eye (model/eye.py) takes the edges one by one: the edge a -> b at T_(n-j) adds to the sample of symbol n
(class k = n mod 4) at t_0 + n UI + phi

    g_kj(phi; a, b) = (y_b - y_a) [c_0 s(t_0 + phi + j UI - e_(k-j) - tau_ab)
                                   + c_1 s(t_0 + phi + (j-1) UI - e_(k-j+1) - tau_ab)] / 2

(the post tap's share of the edge comes one UI later). With tau = 0 the g telescope into the cursors
h_kj above; the cursors and peak distortion stay linear (tau = 0).
Times in seconds, voltages in volts. Every function raises rx.MeasureError on an input it can't use.
"""
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RX_PATH = Path(__file__).resolve().parent.parent / "benches" / "rx.py"


def lane_receiver():
    """benches/rx.py, the lane bench's receiver, loaded by path: benches/ on sys.path would hide this package
    behind benches/model.py. One module object, so its MeasureError is the bench's own."""
    module = sys.modules.get("rx")
    if module is not None and Path(getattr(module, "__file__", "")).resolve() == RX_PATH:
        return module
    spec = importlib.util.spec_from_file_location("rx", RX_PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sys.modules.setdefault("rx", module)
    return module


rx = lane_receiver()
MeasureError = rx.MeasureError
UI_S = rx.UI_S
POINTS_PER_UI = 256             # the response's grid: 0.31 ps
EDGE_CLASSES = ((0, 1), (0, 2), (0, 3), (1, 0), (1, 2), (1, 3))
DELAY_STEP_S = 0.1e-12          # the fit's finite difference
DELAY_ITERATIONS = 8
DELAY_MAX_S = 0.25 * 78.125e-12  # a fitted delay beyond a quarter UI is not an edge of that transition
DELAY_RESIDUAL = 0.1            # nor a fit that leaves a tenth of the record's rms variation
REST_FRACTION = 0.02            # a record must end within 2 % of its peak of rest
TAIL_FRACTION = 0.005           # a step is carried on until within 0.5 % of its static swing
TAIL_SHORT = 0.1                # a record short of its static swing by more is not a step of that swing
CODES_DEEMPH = range(4)         # n/24 of the driver


def lane_symbols():
    """The lane's own PRBS7 (x^7 + x^6 + 1) as PAM4 levels 0..3, Gray-coded two bits a symbol: 127 symbols."""
    return rx.gray_levels(rx.prbs7(254))


def record(t_s, v):
    """A time record checked for use: finite, equal lengths, time strictly increasing."""
    t = rx._finite("record: time", t_s, 16)
    v = rx._finite("record: voltage", v, 16)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"record: time ({t.size}) and voltage ({v.size}) differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("record: time does not increase")
    return t, v


def resampled(t_s, v, dt_s):
    """v on a uniform grid from the record's start, step dt_s, less its first value (the rest level)."""
    t, v = record(t_s, v)
    if t[-1] - t[0] < 4 * dt_s * POINTS_PER_UI:
        raise MeasureError(f"record: {(t[-1] - t[0]) * 1e12:.1f} ps is shorter than 4 UI")
    grid = t[0] + dt_s * np.arange(int((t[-1] - t[0]) / dt_s) + 1)
    return grid, np.interp(grid, t, v) - v[0]


@dataclass(frozen=True)
class Step:
    """The step response s(t) on a uniform grid: 0 before the grid, its last value after it."""
    t_s: np.ndarray
    v: np.ndarray

    @property
    def final_v(self):
        return float(self.v[-1])

    def at(self, t_s):
        return np.interp(t_s, self.t_s, self.v, left=0.0, right=self.final_v)

    def pulse(self, t_s, width_s=UI_S):
        """p(t) = s(t) - s(t - width)."""
        return self.at(t_s) - self.at(np.asarray(t_s) - width_s)

    def centre_s(self):
        """The pulse's centre: mid-point of its 50 % crossings (first rise, last fall)."""
        p = self.pulse(self.t_s)
        above = np.nonzero(p >= p.max() / 2)[0]
        first, last = above[0], above[-1]
        if first == 0 or last == p.size - 1:
            raise MeasureError("step: the pulse is not inside the record")
        rise = np.interp(p.max() / 2, p[first - 1:first + 1], self.t_s[first - 1:first + 1])
        fall = np.interp(-p.max() / 2, -p[last:last + 2], self.t_s[last:last + 2])
        return (rise + fall) / 2


def step_from_pulse(t_s, pulse_v, width_s=UI_S):
    """s(t) = sum_{m >= 0} p(t - m W) from a pulse record of width W (its first value is the rest level)."""
    dt = width_s / POINTS_PER_UI
    grid, p = resampled(t_s, pulse_v, dt)
    peak = p.max()
    if peak <= 0 or -p.min() > peak:
        raise MeasureError("pulse: it goes negative first (P and N swapped, or not a 0-3-0 pulse)")
    if np.abs(p[-POINTS_PER_UI:]).max() > REST_FRACTION * peak:
        raise MeasureError("pulse: the record ends before the pulse is back at rest")
    blocks = np.zeros(-(-p.size // POINTS_PER_UI) * POINTS_PER_UI)
    blocks[:p.size] = p
    s = np.cumsum(blocks.reshape(-1, POINTS_PER_UI), axis=0).ravel()[:p.size]
    return Step(grid, s)


def step_from_record(t_s, step_v):
    """A step record as the step response: its first value is the rest level; over its last UI it moves by
    less than 2 % of its largest move in one UI (the pulse's peak), as a pulse record must end."""
    grid, s = resampled(t_s, step_v, UI_S / POINTS_PER_UI)
    final = s[-1]
    if final <= 0:
        raise MeasureError("step: it falls (P and N swapped, or not a 0-to-3 step)")
    p = s[POINTS_PER_UI:] - s[:-POINTS_PER_UI]
    if np.abs(p[-POINTS_PER_UI:]).max() > REST_FRACTION * p.max():
        raise MeasureError("step: the record ends before the step has settled")
    return Step(grid, s)


def tail_extended(step, settled_v, fraction=TAIL_FRACTION):
    """The step carried past its record's end t_e until within fraction of settled_v, the static swing:

        s(t) = S + (s(t_e) - S) sqrt((t_e - t_a) / (t - t_a)),      t_a the step's 50 % crossing

    a skin-effect line's tail. A record already within fraction of S comes back as it is; one beyond S by
    more than fraction, or short of it by more than TAIL_SHORT, fails."""
    settled = float(settled_v)
    if not np.isfinite(settled) or settled <= 0:
        raise MeasureError(f"tail: the static swing {settled_v!r} is not a positive number")
    end_v = step.final_v
    if end_v > settled * (1 + fraction):
        raise MeasureError(f"tail: the record ends at {end_v * 1e3:.2f} mV, beyond the static swing "
                           f"{settled * 1e3:.2f} mV (not a settling tail)")
    if end_v < settled * (1 - TAIL_SHORT):
        raise MeasureError(f"tail: the record ends at {end_v * 1e3:.2f} mV, more than {TAIL_SHORT:.0%} short "
                           f"of the static swing {settled * 1e3:.2f} mV")
    if end_v >= settled * (1 - fraction):
        return step
    t, v = step.t_s, step.v
    t_a = float(t[np.nonzero(v >= end_v / 2)[0][0]])
    span = (t[-1] - t_a) * ((settled - end_v) / (fraction * settled)) ** 2
    dt = t[1] - t[0]
    more = t[-1] + dt * np.arange(1, int(np.ceil((t_a + span - t[-1]) / dt)) + 1)
    tail = settled + (end_v - settled) * np.sqrt((t[-1] - t_a) / (more - t_a))
    return Step(np.concatenate([t, more]), np.concatenate([v, tail]))


def tail_cursors_v(full, step, taps=(1.0, 0.0)):
    """c_j per unit level y of what full adds to step beyond step's record, R(t) = full(t) - step(t), at
    the pulse's centre: c_j = t_0 r_j + t_1 r_(j-1), r_j = (R(t_0 + j UI) - R(t_0 + (j - 1) UI)) / 2, for
    every j where R moves (phase-independent: R changes slowly over a UI)."""
    t0 = step.centre_s()
    first = int(np.floor((step.t_s[-1] - t0) / UI_S))
    last = int(np.ceil((full.t_s[-1] - t0) / UI_S)) + 1
    jj = np.arange(first - 1, last + 1)
    at = t0 + jj * UI_S
    r = full.at(at) - step.at(at)
    r = (r[1:] - r[:-1]) / 2
    c = taps[0] * r[1:] + taps[1] * r[:-1]
    return c[np.abs(c) > 0]


def deemph_taps(code):
    """FIR of the differential level: [1 - w, -w], w = code/24."""
    if code not in CODES_DEEMPH:
        raise MeasureError(f"de-emphasis code {code!r}: 0..3 expected")
    w = code / 24
    return np.array([1 - w, -w])


def symbol_levels(levels_v=None):
    """Normalised differential levels y_k = 2 (L_k - L_0)/(L_3 - L_0) - 1 of four static levels; uniform if None."""
    if levels_v is None:
        return np.array([-1, -1 / 3, 1 / 3, 1])
    levels = rx._finite("levels", levels_v, 4)
    if levels.size != 4 or not np.all(np.diff(levels) > 0):
        raise MeasureError("levels: four rising static levels expected (symbols 0..3)")
    return 2 * (levels - levels[0]) / (levels[3] - levels[0]) - 1


def edge_offsets_s(ui_widths_s=None):
    """e_k = sum_{i<k} UI_i - k UI of the four quarter-phase widths, scaled to sum to 4 UI; zeros if None."""
    if ui_widths_s is None:
        return np.zeros(4)
    widths = rx._finite("UI widths", ui_widths_s, 4)
    if widths.size != 4 or np.any(widths <= 0):
        raise MeasureError("UI widths: four positive widths expected")
    if abs(widths.sum() / (4 * UI_S) - 1) > 0.01:
        raise MeasureError(f"UI widths: they sum to {widths.sum() * 1e12:.2f} ps, not the clock's 312.5 ps")
    widths = widths * 4 * UI_S / widths.sum()
    return np.concatenate([[0.0], np.cumsum(widths[:3])]) - np.arange(4) * UI_S


def cursor_span(step, t0_s):
    """Indices j of every cursor the step can reach from a sample at t_0 + phi, phi in [0, UI)."""
    first = int(np.floor((step.t_s[0] - t0_s) / UI_S)) - 1
    last = int(np.ceil((step.t_s[-1] - t0_s) / UI_S)) + 2
    return np.arange(first, last + 1)


def cursors_v(step, phases_s, ui_widths_s=None, taps=(1.0, 0.0)):
    """h[k, phi, j] per class k = n mod 4, phase and cursor index j (equation above), de-emphasis applied.

    Returns (h, j): h of shape [4, phases, cursors]; j the cursor indices (j = 0 the main cursor)."""
    t0 = step.centre_s() - UI_S / 2
    e = edge_offsets_s(ui_widths_s)
    j = cursor_span(step, t0)
    jj = np.concatenate([[j[0] - 1], j])                        # one earlier for the post tap
    k = np.arange(4)[:, None, None]
    phi = np.asarray(phases_s, dtype=float)[None, :, None]
    at = t0 + phi + jj * UI_S
    h = (step.at(at - e[(k - jj) % 4]) - step.at(at - UI_S - e[(k - jj + 1) % 4])) / 2
    return taps[0] * h[..., 1:] + taps[1] * h[..., :-1], j


def transition_cursors_v(step, phases_s, ui_widths_s=None, taps=(1.0, 0.0), levels_v=None, delays_s=None):
    """g[k, phi, j, a, b] per class k, phase, edge j before the sampled symbol (j = 0 its own edge, j < 0
    the edges after it) and transition a -> b (equation above), de-emphasis and the six delays applied.

    Returns (g, j). Edges older than j[-1] have settled: each adds (c_0 + c_1) (y_b - y_a) s_final / 2 at
    every phase; edges after j[0] have not arrived."""
    t0 = step.centre_s() - UI_S / 2
    e = edge_offsets_s(ui_widths_s)
    y = symbol_levels(levels_v)
    tau = delay_table(delays_s)
    span = cursor_span(step, t0)
    j = np.arange(span[0] - 1, span[-1] + 2)                    # a quarter UI of delay either way
    k = np.arange(4)[:, None, None, None, None]
    phi = np.asarray(phases_s, dtype=float)[None, :, None, None, None]
    jj = j[None, None, :, None, None]
    at = t0 + phi + jj * UI_S - tau[None, None, None]
    moved = taps[0] * step.at(at - e[(k - jj) % 4]) + taps[1] * step.at(at - UI_S - e[(k - jj + 1) % 4])
    return (y[None, :] - y[:, None]) * moved / 2, j


def checked_symbols(symbols):
    symbols = np.asarray(symbols)
    if symbols.size == 0 or symbols.ndim != 1 or np.any((symbols < 0) | (symbols > 3)) \
            or not np.all(symbols == np.round(symbols)):
        raise MeasureError("symbols: levels 0..3 expected")
    return symbols.astype(int)


def edge_class(a, b):
    """Index in EDGE_CLASSES of the transition a -> b, or of its mirror (3-a) -> (3-b)."""
    for pair in ((a, b), (3 - a, 3 - b)):
        if pair in EDGE_CLASSES:
            return EDGE_CLASSES.index(pair)
    raise MeasureError(f"edge class: {a} -> {b} is not a transition")


def delay_table(delays_s=None):
    """tau[a, b] of every transition from the six class delays (zeros if None)."""
    tau = np.zeros((4, 4))
    if delays_s is None:
        return tau
    try:
        delays = rx._finite("edge delays", delays_s, len(EDGE_CLASSES))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"edge delays: {error}") from None
    if delays.shape != (len(EDGE_CLASSES),):
        raise MeasureError(f"edge delays: {len(EDGE_CLASSES)} expected, one a class")
    for a in range(4):
        for b in range(4):
            if a != b:
                tau[a, b] = delays[edge_class(a, b)]
    return tau


def superposed(step, symbols, ui_widths_s=None, taps=(1.0, 0.0), levels_v=None, count=128, points_per_ui=64,
               delays_s=None):
    """v(t) = sum_n sum_i c_i (y[n-i] - y[n-i-1]) s(t - T_n - tau)/2 for the periodic symbol pattern, about
    the levels' mid-point; tau of each tap's own transition (delays_s, the six classes; None: no delays).

    Runs a warm-up longer than the step's record, then `count` symbols sampled points_per_ui a UI from
    t_0 + n UI (the pulse's centre at mid-UI). Returns (t, v, sent, t_first): sent are the counted symbols,
    and the fold from t_first puts symbol i of sent in row i."""
    symbols = checked_symbols(symbols)
    y = symbol_levels(levels_v)
    e = edge_offsets_s(ui_widths_s)
    tau = delay_table(delays_s)
    t0 = step.centre_s() - UI_S / 2
    warm = int(np.ceil((step.t_s[-1] - step.t_s[0]) / UI_S)) + 4
    n = np.arange(warm + count + 2)
    a = symbols[n % symbols.size]
    t_first = t0 + warm * UI_S
    t = t_first + np.arange((count + 1) * points_per_ui) * UI_S / points_per_ui
    v = np.full_like(t, (taps[0] + taps[1]) * y[a[0]] * step.final_v / 2)
    for i, c in enumerate(taps):
        for m in range(1 + i, n.size):
            before, after = a[m - i - 1], a[m - i]
            if before != after and c != 0:
                v += c * (y[after] - y[before]) * step.at(t - m * UI_S - e[m % 4] - tau[before, after]) / 2
    sent = symbols[(warm + np.arange(count)) % symbols.size]
    return t, v, sent, t_first


def transitions_v(step, t_s, symbols, edges_s, y, tau):
    """sum_k (y[a_k] - y[a_(k-1)]) s(t - T_k - tau(a_(k-1), a_k)) / 2 over the record's symbol edges."""
    v = np.zeros_like(t_s)
    for k in range(1, symbols.size):
        before, after = symbols[k - 1], symbols[k]
        if before != after:
            v += (y[after] - y[before]) * step.at(t_s - edges_s[k] - tau[before, after]) / 2
    return v


def edge_delays_s(step, t_s, v, symbols, edges_s, levels_v=None):
    """The six classes' edge delays tau (s) from a record of transitions after the step (equation above).

    t_s, v: the receiver's differential voltage on the step's time axis, from before the first transition
    reaches the receiver; symbols: the level held before, then one a symbol edge; edges_s: T_k of each
    symbol (edges_s[0] unused). Every class must be among the record's transitions."""
    t, v = record(t_s, v)
    symbols = checked_symbols(symbols)
    edges = rx._finite("symbol edges", edges_s, 2)
    if edges.size != symbols.size or np.any(np.diff(edges) <= 0):
        raise MeasureError("symbol edges: one rising time a symbol is needed")
    found = {edge_class(a, b) for a, b in zip(symbols[:-1], symbols[1:]) if a != b}
    lacking = [f"{a}-{b}" for k, (a, b) in enumerate(EDGE_CLASSES) if k not in found]
    if lacking:
        raise MeasureError(f"edge delays: the record has no transition of class {', '.join(lacking)}")
    if t[0] > edges[1] + step.centre_s() - UI_S or t[-1] < edges[-1] + step.centre_s() + UI_S:
        raise MeasureError("edge delays: the record does not hold every transition's edge at the receiver")
    y = symbol_levels(levels_v)
    span = (t - t.mean()) / (t[-1] - t[0])

    def model(delays):
        return transitions_v(step, t, symbols, edges, y, delay_table(delays))

    delays = np.zeros(len(EDGE_CLASSES))
    for _ in range(DELAY_ITERATIONS):
        base = model(delays)
        columns = [np.ones_like(t), span]
        for k in range(delays.size):
            moved = delays.copy()
            moved[k] += DELAY_STEP_S
            columns.append((model(moved) - base) / DELAY_STEP_S)
        columns = np.stack(columns, axis=1)
        change = np.linalg.lstsq(columns, v - base, rcond=None)[0][2:]
        delays += change
        if np.abs(change).max() < 1e-15:
            break
    if not np.all(np.isfinite(delays)) or np.abs(delays).max() > DELAY_MAX_S:
        raise MeasureError(f"edge delays: {np.round(delays * 1e12, 1)} ps, beyond a quarter UI (not this record's edges)")
    rest = v - model(delays)
    rest = rest - columns[:, :2] @ np.linalg.lstsq(columns[:, :2], rest, rcond=None)[0]
    if rest.std() > DELAY_RESIDUAL * v.std():
        raise MeasureError(f"edge delays: the fit leaves {rest.std() * 1e3:.2f} mV rms of {v.std() * 1e3:.2f} "
                           f"(not this step's edges)")
    return delays
