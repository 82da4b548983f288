"""Tests of the step's tail past its record (model/pulse.py tail_extended, tail_cursors_v; model/eye.py
tail_pdf and the statistical eye with the tail)."""
import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import eye, pulse  # noqa: E402
from model.pulse import UI_S, MeasureError  # noqa: E402

DT = UI_S / 256
S = 0.24                       # static swing of the test steps
POLE_S = 18e-12
T_EDGE = 0.2e-9
T_END = 2.0e-9


def two_pole(t_s):
    x = np.maximum(np.asarray(t_s, dtype=float) - T_EDGE, 0.0) / POLE_S
    return 1 - (1 + x) * np.exp(-x)


def short_step(short):
    """A two-pole step that ends `short` (a fraction) under S, the shortfall fading as 1/sqrt(t) from the
    edge: s = S two_pole(t) (1 - short sqrt((T_END - T_EDGE) / (t - T_EDGE)))."""
    t = np.arange(0.0, T_END + DT / 2, DT)
    fade = np.sqrt((T_END - T_EDGE) / np.maximum(t - T_EDGE, DT))
    return t, S * two_pole(t) * (1 - np.minimum(short * fade, 1.0))


def test_a_short_record_is_carried_to_half_a_percent_by_its_law():
    t, v = short_step(0.025)
    step = pulse.step_from_record(t, v)
    full = pulse.tail_extended(step, S)
    t_a = step.t_s[np.nonzero(step.v >= step.final_v / 2)[0][0]]
    t_e = step.t_s[-1]
    short_v = S - step.final_v
    assert short_v == pytest.approx(0.025 * S, rel=1e-3)
    assert np.array_equal(full.v[:step.v.size], step.v)
    assert S - full.final_v <= 0.005 * S and S - full.final_v > 0.005 * S * 0.999
    assert full.t_s[-1] - t_a == pytest.approx((t_e - t_a) * 25, rel=1e-3)          # (2.5 % / 0.5 %)^2
    later = t_a + 4 * (t_e - t_a)                                                     # sqrt(1/4): half the shortfall left
    assert full.at(later) == pytest.approx(S - short_v / 2, abs=1e-7)


def test_a_settled_record_is_left_alone_and_bad_swings_fail():
    t, v = short_step(0.003)
    step = pulse.step_from_record(t, v)
    assert pulse.tail_extended(step, S) is step
    with pytest.raises(MeasureError, match="beyond the static swing"):
        pulse.tail_extended(step, 0.98 * S)
    with pytest.raises(MeasureError, match="short"):
        pulse.tail_extended(step, 1.2 * S)
    for bad in (0.0, -S, float("nan")):
        with pytest.raises(MeasureError, match="positive"):
            pulse.tail_extended(step, bad)


@pytest.mark.parametrize("code", [0, 2])
def test_tail_cursors_of_a_known_remainder(code):
    """full = step + D just past the record: one cursor D/2, with the post tap's -w D/2 after it."""
    t, v = short_step(0.0)
    step = pulse.step_from_record(t, v)
    d = 3e-3
    more = step.t_s[-1] + DT * np.arange(1, 2000)
    full = pulse.Step(np.concatenate([step.t_s, more]), np.concatenate([step.v, step.final_v + d + 0 * more]))
    taps = pulse.deemph_taps(code)
    c = pulse.tail_cursors_v(full, step, taps)
    assert c.sum() == pytest.approx((taps[0] + taps[1]) * d / 2, abs=1e-9)
    assert c[0] == pytest.approx(taps[0] * d / 2, abs=0.01 * d)
    if code:
        assert c[1] == pytest.approx(taps[1] * d / 2, abs=0.01 * d)
        assert c.size == 2
    else:
        assert c.size == 1


def test_tail_pdf_against_every_pattern():
    """Three cursors on unequal levels: the distribution's mean, variance, ends and CDF against the 64 sums."""
    y = np.array([-1.0, -0.4, 0.3, 1.0])
    c = np.array([1.0e-3, -0.55e-3, 0.27e-3])
    dv = 1e-4
    lo, pdf = eye.tail_pdf(c, y, dv)
    assert pdf.shape[0] == 1 and pdf.sum() == pytest.approx(1.0, abs=1e-12)
    v = (lo + np.arange(pdf.shape[1])) * dv
    sums = np.array([np.dot(c, y[list(p)]) for p in itertools.product(range(4), repeat=3)])
    mean = (pdf[0] * v).sum()
    assert mean == pytest.approx(sums.mean(), abs=3 * dv / 128)                    # three terms rounded to dv / 64
    assert (pdf[0] * (v - mean) ** 2).sum() == pytest.approx(sums.var(), abs=dv ** 2 / 4)
    assert v[pdf[0] > 0][0] == pytest.approx(sums.min(), abs=dv) and v[pdf[0] > 0][-1] == pytest.approx(sums.max(), abs=dv)
    for x in np.linspace(sums.min(), sums.max(), 9)[1:-1]:
        assert pdf[0][v <= x].sum() == pytest.approx((sums <= x).mean(), abs=1 / 64 + 1e-9) or \
            pdf[0][v <= x - dv].sum() <= (sums <= x).mean() <= pdf[0][v <= x + dv].sum()
    lo2, pdf2 = eye.tail_pdf(2 * c, y, dv)
    v2 = (lo2 + np.arange(pdf2.shape[1])) * dv
    assert (pdf2[0] * v2 ** 2).sum() > 3.5 * (pdf[0] * v ** 2).sum()                # twice the cursors: four times the spread


def test_the_tail_in_the_eye_against_the_tail_in_the_chain():
    """A step 5 % short carried to 2 % (so the chain stays short), 0.2 mV of noise (so the tail shows): the
    record with its tail as independent symbols against the carried step taken edge by edge, on bins fine
    enough that the chain's splits add little (they read 0.0003 UI under at half these bins); both
    narrower than the record alone, and twice the tail narrower still."""
    t, v = short_step(0.05)
    step = pulse.step_from_record(t, v)
    full = pulse.tail_extended(step, S, fraction=0.02)
    taps = pulse.deemph_taps(1)
    levels = [-0.12, -0.041, 0.043, 0.12]
    tail = pulse.tail_cursors_v(full, step, taps)

    def widths(s, tail_v=None):
        return eye.statistical_eye(s, None, taps, levels, 2e-4, dv_v=2.5e-5, tail_v=tail_v)["widths_ui"]
    apart, chain, alone = widths(step, tail), widths(full), widths(step)
    assert apart == pytest.approx(chain, abs=0.002)
    assert np.all(apart < alone - 0.004)
    assert np.all(widths(step, 2 * tail) < apart - 0.004)


def test_link_carries_a_step_and_refuses_a_pulse():
    t, v = short_step(0.025)
    r = eye.link(t, v, kind="step", settled_v=S)
    assert r["tail_end_v"] == pytest.approx(S * 0.995, rel=2e-3) and r["step_final_v"] < r["tail_end_v"]
    plain = eye.link(t, v, kind="step")
    assert r["eye_width_ui"] < plain["eye_width_ui"]
    with pytest.raises(MeasureError, match="step record"):
        eye.link(t, np.gradient(v), kind="pulse", settled_v=S)
