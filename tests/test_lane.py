"""Tests of the lane bench's own parsing and failure paths (benches/lane.py, benches/ngrun.py): no simulation."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane    # noqa: E402
import ngrun   # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_op_nodes_reads_top_nets_and_instances():
    text = "vs = 2.5951e-01\nvrp = 4.597e-01\nxsreg.ch = 5.39e-04\nxrreg.a#branch = 1e-3\nvdd = 7.0e-01\nv(ib_r) = 3.155e-01\n"
    nodes = lane.op_nodes(text, ("xsreg.", "xrreg.", *lane.REG_NETS))
    assert nodes["vs"] == pytest.approx(0.25951)        # not read as node 's'
    assert nodes["vrp"] == pytest.approx(0.4597)
    assert nodes["ib_r"] == pytest.approx(0.3155)
    assert "xsreg.ch" in nodes and "xrreg.a#branch" not in nodes and "vdd" not in nodes


def test_check_log_fails_an_aborted_run():
    with pytest.raises(ngrun.SpiceError):
        ngrun.check_log("Doing analysis at TEMP = 25\ndoAnalyses: TRAN:  Timestep too small; trouble with node x\n", "deck")
    with pytest.raises(ngrun.SpiceError):
        ngrun.check_log("Circuit: x\nno analysis here\n", "deck")
    with pytest.raises(ngrun.SpiceError):
        ngrun.check_log("Doing analysis at TEMP = 25\n .meas tran tbad trig v(a) val=5 rise=1 targ v(a) val=0.5 fall=1 failed!\n",
                        "deck")                                   # the line ngspice 45 prints for a failed measure
    ngrun.check_log("Doing analysis at TEMP = 25\nNo. of Data Rows : 10\n", "deck")      # a clean log passes


def test_values_reads_figures():
    assert ngrun.values("bit_errors = 0\neye_lower_mv = 36.26\nnot = a number\n") == {"bit_errors": 0.0, "eye_lower_mv": 36.26}


def test_read_columns_fails_on_garbled_output(tmp_path):
    bad = tmp_path / "lane.dat"
    bad.write_text("time v(rxp)\n0 0.1\n1e-12 garbled\n")
    with pytest.raises(SystemExit):
        lane.read_columns(bad, ["v(rxp)"])
    with pytest.raises(SystemExit):
        lane.read_columns(tmp_path / "missing.dat", ["v(rxp)"])


def test_read_columns_maps_probes(tmp_path):
    good = tmp_path / "lane.dat"
    t = np.arange(200) * 1e-12
    np.savetxt(good, np.column_stack([t, np.sin(t * 1e10), -t]), header="time v(rxp) i(vdd)", comments="")
    cols = lane.read_columns(good, ["v(rxp)", "i(vdd)"])
    assert cols["i(vdd)"][10] == pytest.approx(-10e-12)


def test_pattern_carries_prbs7_in_order():
    levels, frames = lane.pattern(16)
    # frame j holds symbols 8j..8j+7: dm0..dm7 their m bits, dl0..dl7 their l bits
    for j, frame in enumerate(frames):
        for k in range(8):
            s = levels[8 * j + k]
            assert frame[k] == s >> 1 and frame[8 + k] == s & 1


def test_missing_wiring_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "WIRING", ["circuits/nokit_missing.sp"])
    monkeypatch.setattr(sys, "argv", ["lane.py", "--corner", "tt", "--folder", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        lane.main()
    assert "no circuits/nokit_missing.sp" in str(stop.value)


def test_unknown_corner_fails():
    with pytest.raises(ngrun.SpiceError):
        ngrun.corner("nokit_corner")
