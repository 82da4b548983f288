"""Tests of the sizing tables (benches/tables.py): its parsing on known text, and the committed
tables for sane signs and orders. No simulation runs here; a missing table fails."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tables  # noqa: E402

CORNERS = tables.CORNERS


def table(kind, corner):
    path = tables.TABLES / f"{kind}_{corner}.csv"
    assert path.exists(), f"{path} is missing: run python3 benches/tables.py --all"
    return tables.read_csv(path)


def summary(corner):
    return {r["name"]: r["value"] for r in table("summary", corner)}


# parsing on known text

LOG = """Circuit: * gm/ID table
opr 0.3500 0.00 1e-10
acg 0.3500 0.00 4e-09 2.2e-17
acd 0.3500 0.00 1e-10
opr 0.3500 -0.10 1e-08
acg 0.3500 -0.10 3e-07 2.5e-17
acd 0.3500 -0.10 2e-09
No. of Data Rows : 1
"""


def test_parse_rows_and_join():
    assert tables.parse_rows(LOG, "acd") == [[0.35, 0.0, 1e-10], [0.35, -0.1, 2e-09]]
    rows = tables.gmid_rows(LOG)
    assert [r[1] for r in rows] == [0.0, 0.1]                # PMOS Vgs as a magnitude, sorted
    vds, vgs, i_d, gm, gmid, gds, cgg, gain, ft = rows[1]
    assert gmid == pytest.approx(30.0)
    assert gain == pytest.approx(150.0)
    assert ft == pytest.approx(3e-7 / (2 * math.pi * 2.5e-17))


def test_threshold_log_interpolation():
    # ID rises a decade per 100 mV from 1e-8 at 0 V: 1 uA is reached at 0.2 V
    rows = [[0.7, v / 10, 1e-8 * 10 ** v] for v in range(5)]
    assert tables.threshold(rows, 0.7) == pytest.approx(0.2)
    assert tables.crossing([0, 1], [0, 1], 2) is None


def test_ron_rows_static_and_incremental():
    text = "ron pd 0.0650 0.6000 1e-05\nrac pd 0.0650 0.6000 1.25e-04\n" \
           "ron pu 0.0650 0.7950 1e-05\nrac pu 0.0650 0.7950 2e-04\n"
    rows = tables.ron_rows(text, 0.7)
    pd, pu = [r for r in rows if r[0] == "pd"][0], [r for r in rows if r[0] == "pu"][0]
    assert pd[6] == pytest.approx(6500) and pd[7] == pytest.approx(8000)
    assert pu[2] == pytest.approx(0.6) and pu[4] == pytest.approx(0.195)   # Vgs taken to the pad (source)
    assert pu[7] == pytest.approx(5000)


# the committed tables

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("dev", ["nmos", "pmos"])
def test_gmid_signs_and_orders(corner, dev):
    rows = table(f"gmid_{dev}", corner)
    vdd = max(r["vgs_V"] for r in rows)
    for vds in (round(vdd / 2, 4), round(vdd, 4)):
        pts = [r for r in rows if abs(r["vds_V"] - vds) < 1e-6]
        assert len(pts) == len(tables.grid(0, vdd))
        assert all(r["id_A"] > 0 and r["gm_S"] > 0 and r["gds_S"] > 0 and r["cgg_F"] > 0 for r in pts)
        ids = [r["id_A"] for r in pts]
        assert all(b > a for a, b in zip(ids, ids[1:])), "ID rises with Vgs"
        strong = [r["gm_id_per_V"] for r in pts if r["vgs_V"] >= 0.3]
        assert all(b < a for a, b in zip(strong, strong[1:])), "gm/ID falls with Vgs above threshold"
        assert 1e-17 < pts[-1]["cgg_F"] < 2e-16, "Cgg per fin of tens of aF"


@pytest.mark.parametrize("corner", CORNERS)
def test_ron_orders(corner):
    rows = table("ron_nmos", corner)
    pd = [r for r in rows if r["mode"] == "pd" and abs(r["vds_V"] - 0.065) < 1e-6]
    pu = {round(r["vgs_V"], 3): r for r in rows if r["mode"] == "pu" and abs(r["vds_V"] - 0.065) < 1e-6}
    rs = [r["r_static_ohm"] for r in pd]
    assert all(b < a for a, b in zip(rs, rs[1:])), "R falls as the gate rises"
    for r in pd:
        # pull-down in triode: dV/dI (1/gds) is above V/I; pull-up from the source: 1/(gm + gds) is below the pull-down's
        assert r["r_incr_ohm"] > r["r_static_ohm"]
        assert pu[round(r["vgs_V"], 3)]["r_incr_ohm"] < r["r_incr_ohm"]


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_orders(corner):
    rows = table("delay_inv", corner)
    for n in range(1, 9):
        d = {r["load"]: r for r in rows if r["n_fins"] == n}
        assert d["fo1"]["tpd_s"] < d["fo2"]["tpd_s"] < d["fo4"]["tpd_s"]
        assert d["1fF"]["tpd_s"] < d["2fF"]["tpd_s"] < d["5fF"]["tpd_s"] < d["10fF"]["tpd_s"]
        assert all(r["e_mean_J"] > 0 and r["tf_s"] > 0 and r["tr_s"] > 0 for r in d.values())
        assert 0.5 < d["fo4"]["tphl_s"] / d["fo4"]["tplh_s"] < 2, "P:N gives near-equal edges"


def test_corners_ordered():
    s = {c: summary(c) for c in CORNERS}
    for slow in ("ss_hot", "ss_cold"):
        assert s[slow]["fo4_tpd"] > s["tt"]["fo4_tpd"] > s["ff_cold"]["fo4_tpd"]
        assert s[slow]["nmos_id_vdd"] < s["tt"]["nmos_id_vdd"] < s["ff_cold"]["nmos_id_vdd"]
        assert s[slow]["ron_pd_static_0v6"] > s["ff_cold"]["ron_pd_static_0v6"]
    assert s["ss_hot"]["nmos_id_off"] > s["ss_cold"]["nmos_id_off"], "leakage rises with temperature"
