"""Tests of the comparator's seed loop (benches/sacmp_seeds.py): header seeding, parsing, statistics."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ngrun  # noqa: E402
import sacmp_seeds  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_seed_line_replaced():
    text = (CASES / "sacmp_header.spice").read_text()
    out = sacmp_seeds.seeded_header(text, 7)
    assert ".option seed=7" in out and ".option seed=1" not in out
    assert out.replace(".option seed=7", ".option seed=1") == text


def test_header_without_seed_fails():
    text = (CASES / "sacmp_header.spice").read_text().replace(".option seed=1\n", "")
    with pytest.raises(ngrun.SpiceError):
        sacmp_seeds.seeded_header(text, 3)


def test_header_with_two_seeds_fails():
    text = (CASES / "sacmp_header.spice").read_text() + ".option seed=4\n"
    with pytest.raises(ngrun.SpiceError):
        sacmp_seeds.seeded_header(text, 3)


def test_offsets_read_and_missing():
    assert sacmp_seeds.offsets({"offset_v": 2e-3, "offset_swap_v": -1.8e-3}) == (2e-3, -1.8e-3)
    with pytest.raises(ngrun.SpiceError):
        sacmp_seeds.offsets({"offset_v": 2e-3})


def test_summary_known_answer():
    rows = [(1e-3, -1e-3), (-1e-3, 1e-3), (3e-3, -2e-3), (-3e-3, 3.5e-3)]
    s = sacmp_seeds.summary(rows)
    assert s["offset_sigma_v"] == pytest.approx(2.5820e-3, rel=1e-4)        # sample sd of 1, -1, 3, -3 mV
    assert s["offset_max_v"] == pytest.approx(3.5e-3)
    assert s["offset_mean_max_v"] == pytest.approx(0.5e-3)


def test_summary_worst_in_either_order():
    rows = [(1e-3, -0.2e-3), (-4e-3, 4.6e-3)]
    for order in (rows, rows[::-1]):
        s = sacmp_seeds.summary(order)
        assert s["offset_max_v"] == pytest.approx(4.6e-3)
        assert s["offset_mean_max_v"] == pytest.approx(0.4e-3)


def test_summary_needs_two_seeds():
    with pytest.raises(ngrun.SpiceError):
        sacmp_seeds.summary([(1e-3, -1e-3)])
