"""Tests of the static solve (benches/static.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun   # noqa: E402
import static  # noqa: E402


def test_stepped_source_holds_each_state_then_steps():
    line = static.stepped_source("vc c 0 0", [0.7, 0.0, 0.35], [1e-9, 0.5e-9, 0.5e-9])
    assert line.startswith("vc c 0 pwl(")
    points = line[line.index("(") + 1:-1].split()
    times = [float(p[:-1]) for p in points[0::2]]
    values = [float(v) for v in points[1::2]]
    assert times == pytest.approx([0, 20, 1000, 1010, 1500, 1510])
    assert values == pytest.approx([0, 0.7, 0.7, 0.0, 0.0, 0.35])


def test_deck_rejects_a_state_source_the_body_lacks():
    with pytest.raises(static.StaticError, match="declares no source vx"):
        static.deck("t", ["r1 a 0 1k"], ["v(a)"], [(1e-9, {"vx": 1.0})])


def _trace(tau_s, t_end=1e-9, final=0.2):
    t = np.linspace(0, t_end, 2001)
    return t, {"v(a)": final * (1 - np.exp(-t / tau_s))}


def test_settle_takes_the_tail_mean_of_a_settled_state():
    t, cols = _trace(20e-12)
    [state] = static.settle(t, cols, [(0, 1e-9)])
    assert state["v(a)"] == pytest.approx(0.2, rel=1e-6)


def test_settle_fails_on_a_state_still_moving():
    t, cols = _trace(400e-12)
    with pytest.raises(static.StaticError, match="not settled"):
        static.settle(t, cols, [(0, 1e-9)])


def test_settle_judges_each_state_alone():
    t = np.linspace(0, 2e-9, 4001)
    y = np.where(t < 1e-9, 0.1, 0.3 - 0.2 * np.exp(-(t - 1e-9) / 300e-12))   # second state still moving
    with pytest.raises(static.StaticError, match="state 1"):
        static.settle(t, {"v(a)": y}, [(0, 1e-9), (1e-9, 2e-9)])


def test_read_table_fails_on_garbled_or_short_files(tmp_path):
    bad = tmp_path / "static.dat"
    bad.write_text("time v(a)\n0 1\nx y\n")
    with pytest.raises(static.StaticError):
        static.read_table(bad, ["v(a)"])
    bad.write_text("time v(a)\n" + "".join(f"{k}e-12 0.1\n" for k in range(5)))
    with pytest.raises(static.StaticError):
        static.read_table(bad, ["v(a)"])
    with pytest.raises(static.StaticError):
        static.read_table(tmp_path / "missing.dat", ["v(a)"])


def test_solve_a_divider_through_two_states(tmp_path):
    """A 1k/3k divider from a ramped 0.8 V supply, then its supply stepped to 0.4 V: 0.6 V, then 0.3 V."""
    (tmp_path / "header.spice").write_text(ngrun.header_text("tt"))
    (tmp_path / "cells.spice").write_text("* no cells\n")
    body = ["vs s 0 0.8", "r1 s a 1k", "r2 a 0 3k", "c1 a 0 10f"]
    states = static.solve(tmp_path, "div", body, ["v(a)", "i(vs)"],
                          states=[(0.5e-9, {"vs": 0.8}), (0.5e-9, {"vs": 0.4})])
    assert [s["v(a)"] for s in states] == pytest.approx([0.6, 0.3], abs=1e-4)
    assert [s["i(vs)"] for s in states] == pytest.approx([-0.2e-3, -0.1e-3], rel=1e-3)


def test_solve_fails_without_the_corner_files(tmp_path):
    with pytest.raises(static.StaticError, match="header.spice"):
        static.solve(tmp_path, "x", [static.ramp("vs", "s", 0.7), "r1 s 0 1k"], ["v(s)"])
