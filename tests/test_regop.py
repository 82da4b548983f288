"""Tests of the regulators' operating point by a temperature sweep (benches/regop.py)."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import regop  # noqa: E402

CASES = ROOT / "tests" / "cases"


def divider(temp):
    r2 = 1e3 * (1 + 0.01 * (temp - 25))
    return r2 / (1e3 + r2)


def folder_at(tmp_path, temp):
    (tmp_path / "header.spice").write_text(f"* corner\n.temp {temp}\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return tmp_path


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("temp", [-40.0, 125.0, 25.0])
def test_sweep_ends_at_the_corner(tmp_path, temp):
    folder = folder_at(tmp_path, temp)
    assert regop.temperature(folder) == temp
    nodes = regop.solve(folder, "div", (CASES / "regop_divider.sp").read_text(), temp)
    assert nodes["b"] == pytest.approx(divider(temp), rel=1e-6)
    assert nodes["a"] == pytest.approx(1.0)
    assert not any(n.startswith("i(") or "#" in n or "sweep" in n for n in nodes)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_sources_currents_kept_where_asked(tmp_path):
    """v1 drives 1 V into 1 kOhm + r2: its branch current flows out of its + node, -1 / (1k + r2)."""
    folder = folder_at(tmp_path, -40.0)
    nodes = regop.solve(folder, "div", (CASES / "regop_divider.sp").read_text(), -40.0, currents=True)
    assert nodes["i(v1)"] == pytest.approx(-1.0 / (1e3 * (1 + 1 + 0.01 * (-40 - 25))), rel=1e-6)
    assert nodes["b"] == pytest.approx(divider(-40.0), rel=1e-6)
    assert not any("#" in n or "sweep" in n for n in nodes)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_started_sweep_solves_by_newton_alone(tmp_path):
    folder = folder_at(tmp_path, -40.0)
    deck = (CASES / "regop_divider.sp").read_text().replace(".control", ".nodeset v(b)=0.4\n.control")
    nodes = regop.solve(folder, "div", deck, -40.0)
    assert nodes["b"] == pytest.approx(divider(-40.0), rel=1e-6)
    ran = (folder / "div" / "deck.sp").read_text()               # the first try ran: ngspice took its optran line
    assert regop.NEWTON_ALONE in ran and ".nodeset v(b)=0.4" in ran
    assert "error" not in (folder / "div" / "deck.log").read_text().lower()


def test_sweep_replaces_op_and_steps_toward_the_corner():
    deck = (CASES / "regop_divider.sp").read_text()
    cold = regop.sweep_deck(deck, -40)
    assert "dc temp 25 -40 -5" in cold and "\nop\n" not in cold and "write reg.raw" in cold
    assert "dc temp 25 125 5" in regop.sweep_deck(deck, 125)
    with pytest.raises(regop.RegopError, match="control"):
        regop.sweep_deck(deck.replace(".control", "").replace(".endc", ""), -40)


def test_last_point_is_read(tmp_path):
    text = (CASES / "regop_short.raw").read_text() + "\t4.800000000000000e-01\n"
    (tmp_path / "ok.raw").write_text(text)
    assert regop.read_raw(tmp_path / "ok.raw") == {"a": 1.0, "b": 0.48}
    assert regop.read_raw(tmp_path / "ok.raw", 20.0)["b"] == 0.48
    with pytest.raises(regop.RegopError, match="not 25"):
        regop.read_raw(tmp_path / "ok.raw", 25.0)


def test_first_point_is_the_start(tmp_path):
    text = (CASES / "regop_short.raw").read_text() + "\t4.800000000000000e-01\n"
    (tmp_path / "ok.raw").write_text(text)
    assert regop.start_point(tmp_path / "ok.raw") == {"a": 1.0, "b": 0.5}
    assert regop.read_raw(tmp_path / "ok.raw", first=True)["b"] == 0.5 != regop.read_raw(tmp_path / "ok.raw")["b"]
    (tmp_path / "late.raw").write_text(text.replace(" 0\t2.500000000000000e+01", " 0\t3.000000000000000e+01"))
    with pytest.raises(regop.RegopError, match="started at 30 C, not 25"):
        regop.start_point(tmp_path / "late.raw")


@pytest.mark.parametrize("name", ["regop_garbled.raw", "regop_short.raw", "absent.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(regop.RegopError):
        regop.read_raw(CASES / name)
    with pytest.raises(regop.RegopError):
        regop.start_point(CASES / name)


def test_missing_temperature_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.param vdd=0.7\n")
    with pytest.raises(regop.RegopError, match="no .temp"):
        regop.temperature(tmp_path)


def test_a_start_takes_newton_alone():
    deck = "x\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert regop.NEWTON_ALONE not in regop.sweep_deck(deck, -40)
    started = regop.sweep_deck(deck.replace(".control", ".nodeset v(a)=0.1\n.control"), -40)
    assert f".control\n{regop.NEWTON_ALONE}\ndc temp 25 -40 -5\n" in started
    assert regop.NEWTON_ALONE == "optran 1 0 0 0 0 0"


def test_klu_only_where_asked():
    deck = "x\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert ".option klu" not in regop.sweep_deck(deck, -40)
    assert ".option klu" in regop.sweep_deck(deck, -40, klu=True)


def test_solve_tries_other_pivrels_where_the_sweep_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".temp 25\n")
    (tmp_path / "cells.spice").write_text("")
    seen = []

    def run(deck, sub):
        seen.append((re.search(r"pivrel=([\d.]+)", deck)[1], ".option klu" in deck))
        if seen[-1] != ("0.3", False):
            raise regop.ngrun.SpiceError("no simulations run")
        (sub / regop.RAW).write_text((CASES / "regop_short.raw").read_text().replace("2.000000000000000e+01", "2.500000000000000e+01")
                                     + "\t4.800000000000000e-01\n")

    monkeypatch.setattr(regop.ngrun, "run", run)
    deck = "t\n.option pivrel=0.1\n.control\nop\n.endc\n.end\n"
    nodes = regop.solve(tmp_path, "r", deck, 25.0)
    assert seen == [("0.1", False), ("0.1", True), ("0.01", True), ("0.001", True), ("0.01", False),
                    ("0.3", False)] and nodes
    seen.clear()
    monkeypatch.setattr(regop.ngrun, "run", lambda deck, sub: (seen.append(1), (_ for _ in ()).throw(
        regop.ngrun.SpiceError("no simulations run"))))
    with pytest.raises(regop.ngrun.SpiceError):
        regop.solve(tmp_path, "r", deck, 25.0)
    assert len(seen) == 1 + len(regop.KLU_PIVRELS) + len(regop.PIVREL_RETRIES) == 9
    seen.clear()
    with pytest.raises(regop.ngrun.SpiceError):
        regop.solve(tmp_path, "r", deck.replace(".option pivrel=0.1\n", ""), 25.0)
    assert len(seen) == 1                                    # no pivrel of its own: no retry
    seen.clear()
    with pytest.raises(regop.ngrun.SpiceError):
        regop.solve(tmp_path, "r", deck, 25.0, klu=True)
    assert len(seen) == 1 + 2 + len(regop.PIVREL_RETRIES)   # KLU as given is not tried twice


def test_supply_from_the_header_and_its_absence_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.param vdd=0.735\n.temp -40\n")
    assert regop.supply(tmp_path) == 0.735 and regop.temperature(tmp_path) == -40.0
    (tmp_path / "header.spice").write_text("* corner\n.temp -40\n")
    with pytest.raises(regop.RegopError, match="no vdd"):
        regop.supply(tmp_path)


def test_a_start_is_tried_first_then_the_plain_deck():
    deck = "t\n.option pivrel=0.1\n.nodeset v(a)=0.5\n.nodeset v(b)=0.2\n.control\nop\n.endc\n.end\n"
    plain = "t\n.option pivrel=0.1\n.control\nop\n.endc\n.end\n"
    assert regop.plain_deck(deck) == plain
    tries = regop.attempts(deck)
    assert tries[0] == (deck, False) and tries[1] == (plain, False)
    assert len(tries) == 2 + len(regop.KLU_PIVRELS) + len(regop.PIVREL_RETRIES)
    assert all(".nodeset" not in d for d, _ in tries[1:])                   # the retries start from 0 V, as before
    zero = plain.replace(".control", ".option gminsteps=0\n.control")
    assert regop.attempts(zero)[:2] == [(zero, False), (plain, False)]      # then ngspice's own gmin stepping
    assert regop.attempts(plain)[0] == (plain, False) and len(regop.attempts(plain)) == len(tries) - 1
