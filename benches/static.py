"""The static solve: a transient from supplies ramped up from 0 V, held until every probe settles.

At -40 C ngspice's operating point of the driver with its pads, channel and receiver fails (gmin and
source stepping and the default transient operating point all end "timestep too small", then "no
simulations run"); the same circuit solves as a transient started from zero (uic) with its supplies
ramped up in 20 ps. Every static figure of the model, the lane and the mismatch runs is taken this way,
at every corner alike. Static decks use the channel's DC equivalent (channel_dc in circuits/channel.sp):
the ladder rings for nanoseconds, while the solve with channel_dc settles within 0.6 ns and agrees with
ngspice's operating point of the ladder to 1e-7 where that operating point exists (driver at symbol 0,
tt: V_s current 1.29595 mA either way; 7-9 CPU-s at each corner with a 5 ps largest step).

    lines = [static.ramp("vdd", "vdd", "{vdd}"), "vcode code 0 0", ...]
    [s0, s1] = static.solve(folder, "levels", lines, ["v(rxp)", "i(vdd)"],
                            states=[(1.2e-9, {"vcode": 0}), (0.3e-9, {"vcode": 0.7})])

A source named in `states` is declared in the body as a plain DC source ('vcode code 0 0'); the solve
rewrites it as a PWL that ramps with the supplies to the first state's value and then steps, in 10 ps,
to each next state's value. Each state's figures are the probes' means over its last 20 %; the solve
fails if a probe's mean over the 20 % before that differs by more than its tolerance (the state has
not settled), or if the run fails in any way (benches/ngrun.py reads the log).
"""
import re

import numpy as np

import ngrun

T_RAMP_S = 20e-12          # supplies from 0 V to their value
T_EDGE_S = 10e-12          # a stepped source's change between states
T_FIRST_S = 1.2e-9         # default length of a lone state (from the ramp's start)
MAX_STEP_S = 5e-12         # largest time step
TAIL = 0.2                 # each state's figures: the mean over its last 20 %
ABS_TOL = {"v": 0.3e-3, "i": 0.5e-6}       # settling tolerance of a voltage and a current probe
REL_TOL = 2e-3                              # ... or 0.2 % of the value, whichever is larger
OPTIONS = ".option abstol=1e-10 method=gear"   # 100 pA: the default 1 pA costs ~15 Newton steps a point on ASAP7


class StaticError(ngrun.SpiceError):
    """A static solve that failed or did not settle."""


def ramp(name, node, value, minus="0"):
    """A supply or bias source from 0 to `value` (a number or a '{expression}') over T_RAMP_S."""
    return f"{name} {node} {minus} pwl(0 0 {T_RAMP_S * 1e12:g}p {value})"


def _fmt(value):
    return value if isinstance(value, str) else f"{value:.9g}"


def stepped_source(line, values, durations):
    """Rewrite a DC source line 'name n+ n- value' as a PWL through the states' values."""
    head = line.split()[:3]
    points = [(0.0, 0.0), (T_RAMP_S, values[0])]
    t = 0.0
    for k in range(1, len(values)):
        t += durations[k - 1]
        points += [(t, values[k - 1]), (t + T_EDGE_S, values[k])]
    text = " ".join(f"{tp * 1e12:.4f}p {_fmt(v)}" for tp, v in points)
    return " ".join(head) + f" pwl({text})"


def deck(title, body_lines, probes, states, max_step=MAX_STEP_S, options=OPTIONS):
    """The deck text and the state boundaries (start, end) of each state in seconds."""
    names = sorted({n for _, vals in states for n in vals})
    durations = [d for d, _ in states]
    body = []
    seen = set()
    for line in body_lines:
        first = line.split()[0].lower() if line.strip() else ""
        match = [n for n in names if n.lower() == first]
        if match:
            seen.add(match[0])
            values = [vals.get(match[0], states[0][1].get(match[0])) for _, vals in states]
            if any(v is None for v in values):
                raise StaticError(f"static {title}: source {match[0]} has no value in the first state")
            body.append(stepped_source(line, values, durations))
        else:
            body.append(line)
    missing = set(names) - seen
    if missing:
        raise StaticError(f"static {title}: the body declares no source {', '.join(sorted(missing))}")
    bounds, t = [], 0.0
    for d in durations:
        bounds.append((t, t + d))
        t += d
    t_end = t
    lines = [f"static solve: {title}", ".include header.spice", ".include cells.spice", *body, options,
             ".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
             f"tran 1p {t_end * 1e12:.3f}p 0 {max_step * 1e12:g}p uic",
             f"wrdata static.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", bounds


def tolerance(probe, value):
    kind = probe.strip().lower()[0]
    return max(ABS_TOL.get(kind, ABS_TOL["v"]), REL_TOL * abs(value))


def read_table(path, probes):
    """Time and one column a probe from ngspice's wrdata file; fails on a garbled or short file."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StaticError(f"can't read {path}: {error}") from None
    if data.shape[1] != len(probes) + 1 or data.shape[0] < 20 or not np.all(np.isfinite(data)):
        raise StaticError(f"{path}: {data.shape} values, expected time and {len(probes)} finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StaticError(f"{path}: time does not increase")
    return data[:, 0], {p: data[:, k + 1] for k, p in enumerate(probes)}


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoids on ngspice's uneven steps)."""
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 2:
        raise StaticError(f"fewer than two points in {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns")
    ti, yi = t[inside], y[inside]
    return float(np.sum((yi[1:] + yi[:-1]) * np.diff(ti)) / 2 / (ti[-1] - ti[0]))


def settle(t, columns, bounds, tol=None):
    """Each state's probe means over its last TAIL; raise if a state's probe still moves."""
    tol = tol or {}
    out = []
    for k, (t0, t1) in enumerate(bounds):
        span = t1 - t0
        a, b, c = t1 - 2 * TAIL * span, t1 - TAIL * span, t1
        state = {}
        for probe, y in columns.items():
            late = window_mean(t, y, b, c)
            early = window_mean(t, y, a, b)
            limit = tol.get(probe, tolerance(probe, late))
            if abs(late - early) > limit:
                raise StaticError(f"state {k}: {probe} has not settled ({early:.6g} then {late:.6g}, "
                                  f"tolerance {limit:.3g})")
            state[probe] = late
        out.append(state)
    return out


def solve(folder, name, body_lines, probes, states=None, tol=None, max_step=MAX_STEP_S, options=OPTIONS):
    """Run the static solve in folder/name (header.spice and cells.spice copied from folder).

    body_lines: the circuit with its supplies written by ramp(); states: [(duration_s, {source: value})],
    default one state of T_FIRST_S; tol: {probe: absolute tolerance} where the default does not fit;
    options: the deck's .option line. Returns one {probe: value} a state."""
    states = states or [(T_FIRST_S, {})]
    if not probes:
        raise StaticError(f"static {name}: no probes")
    sub = ngrun.beside(folder, name, StaticError)
    text, bounds = deck(name, body_lines, probes, states, max_step, options)
    ngrun.run(text, sub)
    t, columns = read_table(sub / "static.dat", probes)
    if t[-1] < bounds[-1][1] * 0.999:
        raise StaticError(f"static {name}: the run ended at {t[-1] * 1e9:.3f} ns of {bounds[-1][1] * 1e9:.3f}")
    return settle(t, columns, bounds, tol)


def probe_name(probe):
    """'v(xlane.vs)' -> 'xlane.vs', for printing."""
    m = re.fullmatch(r"\s*[vi]\((.*)\)\s*", probe)
    return m[1] if m else probe
