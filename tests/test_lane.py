"""Tests of the lane bench's own parsing and failure paths (benches/lane.py, benches/ngrun.py): no simulation."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane    # noqa: E402
import ngrun   # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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


def test_bypass_farads_reads_the_rail_capacitor():
    cells = (".subckt sreg a vs vdd vss\nCvs vs vss {200p*cscale} ; bypass\nCw_vs vs vss {0.15f*cscale*wscale}\n"
             "Ca oa vss {4p*cscale}\n.ends sreg\n.subckt rreg vrp vrn vss\nCp_out vrp vss {400p*cscale}\n"
             "Cn_out vss vrn {300p*cscale}\n.ends rreg\n")
    assert lane.bypass_farads(cells, "sreg", "vs", 1.1) == pytest.approx(220e-12)
    assert lane.bypass_farads(cells, "rreg", "vrp", 0.9) == pytest.approx(360e-12)
    assert lane.bypass_farads(cells, "rreg", "vrn", 1.0) == pytest.approx(300e-12)     # either node order
    with pytest.raises(SystemExit):
        lane.bypass_farads(cells, "sreg", "vrp", 1.0)                                 # no bypass on that net
    with pytest.raises(SystemExit):
        lane.bypass_farads(cells, "nosuch", "vs", 1.0)
    with pytest.raises(SystemExit):
        lane.bypass_farads(".subckt sreg vs vss\nCvs vs vss {2xx*cscale}\n.ends\n", "sreg", "vs", 1.0)


def test_header_param(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n.param rscale=1.1\n.param cscale=0.9\n")
    assert lane.header_param(header, "cscale") == pytest.approx(0.9)
    assert lane.header_param(header, "rscale") == pytest.approx(1.1)
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(SystemExit):
        lane.header_param(header, "cscale")


def test_bypass_energy_sign_and_size():
    ui = lane.UI
    t = np.linspace(0, 200 * ui, 20001)
    falling = 0.26 - 5e-3 * t / t[-1]                   # a rail falling 5 mV over the run
    t0, t1 = 20 * ui, 180 * ui
    drop = 5e-3 * (t1 - t0) / t[-1]
    e = lane.bypass_energy(t, falling, 200e-12, 0.7, t0, t1, 254)
    assert e == pytest.approx(200e-12 * drop * 0.7 / 254, rel=1e-3)
    assert lane.bypass_energy(t, 2 * 0.26 - falling, 200e-12, 0.7, t0, t1, 254) == pytest.approx(-e, rel=1e-3)
    assert lane.bypass_energy(t, np.full_like(t, 0.26), 200e-12, 0.7, t0, t1, 254) == pytest.approx(0, abs=1e-20)
    with pytest.raises(Exception):
        lane.bypass_energy(t, falling, 200e-12, 0.7, t0, t1, 0)


def test_rail_drift_ignores_ripple():
    ui = lane.UI
    t = np.linspace(0, 100 * ui, 100001)
    v = 0.4 + 2e-3 * np.sin(2 * np.pi * t / ui)          # ripple of one UI only
    assert lane.rail_drift(t, v, 10 * ui, 90 * ui) == pytest.approx(0, abs=2e-5)
    with pytest.raises(Exception):
        lane.rail_drift(t, v, 10 * ui, 200 * ui)          # outside the run


def test_groups_error_pct():
    groups = {"sreg": 0.05e-12, "rreg": 0.02e-12, "clk": 0.01e-12, "data": 0.02e-12}
    assert lane.groups_error_pct(groups, 0.1e-12) == pytest.approx(0, abs=1e-9)
    assert lane.groups_error_pct(groups, 0.2e-12) == pytest.approx(-50)
    assert lane.groups_error_pct(groups, 0.05e-12) == pytest.approx(100)
    with pytest.raises(Exception):
        lane.groups_error_pct(groups, 0.0)


def test_cpu_seconds_counts_children():
    import subprocess
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "x = sum(i * i for i in range(3_000_000))"], check=True)
    assert lane.cpu_seconds() > before + 0.05


def test_symbol_pwl_edges():
    pwl = lane.symbol_pwl([1, 1, 0, 1], 100e-12).split()
    # rises at t0, falls at t0 + 2 UI, rises at t0 + 3 UI; nothing at t0 + UI
    times = [float(x[:-1]) * 1e-12 for x in pwl[2::2]]
    assert times[0] == pytest.approx(100e-12)
    assert times[2] == pytest.approx(100e-12 + 2 * lane.UI)
    assert times[4] == pytest.approx(100e-12 + 3 * lane.UI)
    assert len(times) == 6


def test_lane_deck_has_one_total_and_group_sources():
    deck, probes = lane.lane_deck({"xlane.vs": 0.26}, 1e-9, 1.0, [[0] * 16] * 2)
    assert "vdd vdd 0 {vdd}" in deck
    for g in lane.GROUPS:
        assert f"vg_{g} vdd vdd_{g} 0" in deck and f"i(vg_{g})" in probes
    assert "vdd_sreg vdd_rreg vdd_clk vdd_data vdd_trim 0 tx_lane" in deck


def test_lane_ics_names_and_supplies():
    ics = lane.lane_ics({"xsreg.pb": 0.41, "vs": 0.26, "iref": 0.3, "en_rreg": 0.7}, 0.665)
    assert ics["xlane.xsreg.pb"] == pytest.approx(0.41) and ics["xlane.vs"] == pytest.approx(0.26)
    assert ics["iref"] == pytest.approx(0.3) and ics["en_rreg"] == pytest.approx(0.7)     # bench nets stay top level
    for n in ("vdd", "vddb", "vdd_sreg", "vdd_rreg", "vdd_clk", "vdd_data"):
        assert ics[n] == pytest.approx(0.665)


def test_eye_error_pct_takes_the_worst_eye_in_either_order():
    lane_v = [0.040, 0.035, 0.038]
    assert lane.eye_error_pct([0.040, 0.042, 0.038], lane_v) == pytest.approx(20.0)      # middle 7 mV high
    assert lane.eye_error_pct([0.032, 0.035, 0.038], lane_v) == pytest.approx(20.0)      # lower 8 mV low
    assert lane.eye_error_pct([0.038, 0.035, 0.040], [0.040, 0.035, 0.038]) == pytest.approx(5.263, rel=1e-3)
    assert lane.eye_error_pct([0.040, 0.035, 0.038], [0.038, 0.035, 0.040]) == pytest.approx(5.263, rel=1e-3)
    assert lane.eye_error_pct([0.080, 0.070, 0.076], lane_v) == pytest.approx(100.0)     # a factor of 2


def test_eye_error_pct_fails_on_a_closed_or_garbled_eye():
    with pytest.raises(lane.rx.MeasureError):
        lane.eye_error_pct([0.04, 0.03, 0.03], [0.04, -0.001, 0.03])
    with pytest.raises(lane.rx.MeasureError):
        lane.eye_error_pct([0.04, 0.03], [0.04, 0.03, 0.03])
    with pytest.raises(lane.rx.MeasureError):
        lane.eye_error_pct([0.04, float("nan"), 0.03], [0.04, 0.03, 0.03])


def test_model_run_asks_for_the_lanes_part(monkeypatch, tmp_path):
    called = {}

    class Done:
        returncode, stderr = 0, ""
        stdout = "".join(f"{n} = 1\n" for n in lane.MODEL_FIGURES)

    def run(argv, **kw):
        called["argv"] = argv
        return Done()
    monkeypatch.setattr(lane.subprocess, "run", run)
    assert lane.model_run(tmp_path, "ss_cold", 1)["trim_up"] == 1
    assert "--lane" in called["argv"] and called["argv"][called["argv"].index("--corner") + 1] == "ss_cold"
    lane.model_run(tmp_path, "ff_cold", 1, 2.0)               # the lane's wscale reaches its model part
    assert called["argv"][called["argv"].index("--wscale") + 1] == "2"


def test_model_run_fails_without_the_lanes_figures(monkeypatch, tmp_path):
    class Done:
        returncode, stdout, stderr = 0, "trim_up = 0\ntrim_dn = -1\n", ""
    monkeypatch.setattr(lane.subprocess, "run", lambda *a, **k: Done())
    with pytest.raises(SystemExit, match="printed no swing_fine, train_us"):
        lane.model_run(tmp_path, "tt", 1)
    Done.returncode, Done.stderr = 1, "model: the regulators' operating point failed\n"
    with pytest.raises(SystemExit, match="exited 1"):
        lane.model_run(tmp_path, "tt", 1)


def test_lane_deck_ties_en_trim_alone():
    deck, _ = lane.lane_deck({"xlane.vs": 0.26}, 1e-9, 1.0, [[0] * 16] * 2)
    assert deck.count("TIE") == 1 and "xtie_en_trim 0 vddb en_trim TIELOx1_ASAP7_75t_L" in deck
    assert deck.count("rcode_") == 24 + 12                          # the codes, then the trim loop's inputs
    assert "rcode_cmp_sel1 vddb cmp_sel1 1000" in deck and "rcode_cmp_sel0 0 cmp_sel0 1000" in deck   # sreg's tap
    assert "+ en_trim cmp_sel0 cmp_sel1 cmp_swap cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_out" in deck
    ports = (lane.ROOT / "circuits" / "tx_lane.sp").read_text()
    assert "+ en_trim cmp_sel0 cmp_sel1 cmp_swap cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_out" in ports
    assert "xsacmp padp padn vrtap dacout cmp_sel0 cmp_sel1 cmp_swap cmp_clk en_trim cmp_out vdd_trim vss sacmp" in ports
    assert "xdac vs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en_trim dacout vdd_trim vss vrefdac" in ports


def test_static_codes_are_resistors_with_wire_loads():
    lines = lane.static_codes()
    assert not any("TIE" in line for line in lines)
    assert "rcode_en_sreg vddb en_sreg 1000" in lines and "rcode_idle 0 idle 1000" in lines
    assert lane.tie("idle", 0) == "xtie_idle 0 vddb idle TIELOx1_ASAP7_75t_L"       # the model bench's step deck
    nets = [line.split()[2] for line in lines if line.startswith("rcode_")]
    assert len(nets) == 24
    for n in nets:
        assert f"Cw_{n} {n} 0 {{0.15f*cscale*wscale}}" in lines
    swing = {line.split()[2]: line.split()[1] for line in lines if line.startswith("rcode_s")}
    assert [swing[f"s{k}"] for k in range(4)] == ["0", "0", "0", "vddb"]            # code 8
    fine = {line.split()[2]: line.split()[1] for line in lines if line.startswith("rcode_f")}
    assert [fine[f"f{k}"] for k in range(5)] == ["0"] * 5                           # fine code 0


def fine_bits(lines):
    found = {line.split()[2]: line.split()[1] for line in lines if line.startswith("rcode_f")}
    return [int(found[f"f{k}"] == "vddb") for k in range(5)]


def test_swing_fine_is_twos_complement_and_bounded():
    assert fine_bits(lane.static_codes(swing_fine=-3)) == [1, 0, 1, 1, 1]            # 11101
    assert fine_bits(lane.static_codes(swing_fine=5)) == [1, 0, 1, 0, 0]
    assert fine_bits(lane.static_codes(swing_fine=-16)) == [0, 0, 0, 0, 1]
    assert fine_bits(lane.static_codes(swing_fine=15)) == [1, 1, 1, 1, 0]
    for bad in (16, -17):
        with pytest.raises(SystemExit, match="swing_fine"):
            lane.static_codes(swing_fine=bad)


def test_sreg_lines_carry_the_fine_code_and_vrtap():
    deck = lane.reg_dc_deck(lane.RAILS_V, lane.FIRST_LOADS_A, 1.0, swing_fine=-3)
    assert "xsreg iref rext s0 s1 s2 s3 f0 f1 f2 f3 f4 en_sreg vref vrtap vs ib_r vs_rdy vdd_sreg 0 sreg" in deck
    assert "xtie_f0 0 vddb f0 TIEHIx1_ASAP7_75t_L" in deck and "xtie_f1 0 vddb f1 TIELOx1_ASAP7_75t_L" in deck
    assert "Cw_vrtap vrtap 0 {0.15f*cscale*wscale}" in deck
    lane_text, _ = lane.lane_deck({"xlane.vs": 0.26}, 1e-9, 1.0, [[0] * 16] * 2, swing_fine=7)
    assert "s0 s1 s2 s3 f0 f1 f2 f3 f4 tu0" in lane_text and " iref rext vrtap padp padn " in lane_text
    assert "rcode_f3 0 f3 1000" in lane_text and "rcode_f2 vddb f2 1000" in lane_text     # 7 = 00111
    assert {"vrtap", "f0", "f4"} <= set(lane.REG_PINS)                               # the regulators' result holds vrtap
    ports = (lane.ROOT / "circuits" / "tx_lane.sp").read_text()
    assert "rst_n s0 s1 s2 s3 f0 f1 f2 f3 f4 tu0" in ports and "iref rext vrtap padp padn" in ports
    assert "xsreg iref rext s0 s1 s2 s3 f0 f1 f2 f3 f4 en_sreg vref vrtap vs ib_r vs_rdy vdd_sreg vss sreg" in ports


def test_data_pwl_steps_once_a_change():
    frames = [[0] * 16, [1] + [0] * 15, [1] + [0] * 15, [0] * 16]
    t0 = -156.25e-12
    pwl = lane.data_pwl(frames, 4, t0)
    assert pwl[1] == "0 {vdd}"                                   # a lane that never changes: no breakpoint
    words = pwl[0].split()
    assert words[:2] == ["0", "{vdd}"]                           # bit 0 fed inverted
    times = [float(w[:-1]) * 1e-12 for w in words[2::2]]
    assert times == pytest.approx([t0 + lane.T_SCLK, t0 + lane.T_SCLK + 10e-12,
                                   t0 + 3 * lane.T_SCLK, t0 + 3 * lane.T_SCLK + 10e-12])
    assert words[3::2] == ["{vdd}", "0", "0", "{vdd}"]          # held, then a 10 ps edge


def test_count_window_keeps_the_fold_phases():
    """The counted window starts a whole number of UI from 2.0 ns (where the receiver's phases were set)."""
    n = (lane.FIRST_DATA_S - 2.0e-9) / lane.UI
    assert n == pytest.approx(round(n), abs=1e-6) and lane.FIRST_DATA_S < 2.0e-9


def test_regulators_dc_deck_takes_its_codes_from_tie_cells():
    deck = lane.reg_dc_deck(lane.RAILS_V, lane.FIRST_LOADS_A, 1.0)
    assert "TIEHIx1_ASAP7_75t_L" in deck and "TIELOx1_ASAP7_75t_L" in deck
    assert "rcode_" not in deck
    body = "\n".join(lane.static_codes())                       # the transients' inputs: resistors
    assert "rcode_" in body and "xtie_" not in body


def test_klu_in_the_driver_deck_alone():
    """The driver alone takes KLU; the lane's transient stays on Sparse, under which it does not stall."""
    rails = {"vs": 0.26, "vrp": 0.46, "vrn": 0.40}
    drv = lane.driver_tran_deck(rails, 1.0, lane.SPICE_OPTIONS)
    assert ".option klu" in drv.splitlines() and ".option abstol=1e-10" in drv.splitlines()
    deck, _ = lane.lane_deck({"xlane.vs": 0.26}, 1e-9, 1.0, [[0] * 16] * 2)
    assert "klu" not in deck.lower()


def start_nodes(high=0.7):
    """A start as regop.start_point gives it: swing code 8, swing_fine 0 (f pins low, complements high)."""
    start = {"vs": 0.29, "vrp": 0.47, "vrn": 0.41, "vref": 0.3, "ib_r": 0.3, "iref": 0.38, "rext": 0.29,
             "vrtap": 0.12, "en_sreg": high, "en_rreg": high, "vs_rdy": high, "vr_rdy": high,
             "xsreg.oa": 0.314, "xrreg.dp": 0.298, "xtie_f1.n_3_1": 0.2, "vddb": high}
    for k, b in enumerate([0, 0, 0, 1, 0, 0, 0, 0, 0]):
        net = lane.CODE_NETS[k]
        start[net], start[f"xsreg.{net}b"] = high * b, high * (1 - b)
    return start


def test_regulator_start_takes_the_deck_codes():
    lines = lane.reg_start(start_nodes(), swing_fine=-3)               # -3 = 11101: f1 low, the others high
    sets = dict(re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", s).groups() for s in lines)
    sets = {k: float(v) for k, v in sets.items()}
    assert [sets[f"f{k}"] for k in range(5)] == [0.7, 0.0, 0.7, 0.7, 0.7]
    assert [sets[f"xsreg.f{k}b"] for k in range(5)] == [0.0, 0.7, 0.0, 0.0, 0.0]
    assert [sets[f"s{k}"] for k in range(4)] == [0.0, 0.0, 0.0, 0.7] and sets["xsreg.s3b"] == 0.0
    assert sets["xsreg.oa"] == 0.314 and sets["vs"] == 0.29 and sets["iref"] == 0.38
    assert "xtie_f1.n_3_1" not in sets and "vddb" not in sets      # the bench's tie cells and supplies start free
    low = dict(re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", s).groups() for s in lane.reg_start(start_nodes(0.665), 5))
    assert float(low["f0"]) == 0.665 and float(low["f1"]) == 0.0 and float(low["xsreg.f2b"]) == 0.0   # 5 = 00101


def test_regulator_start_fails_without_its_nets():
    start = start_nodes()
    del start["xsreg.f2b"]
    with pytest.raises(ValueError, match="xsreg.f2b"):
        lane.reg_start(start, 2)
    with pytest.raises(ValueError, match="enable level"):
        lane.reg_start({**start_nodes(), "en_sreg": 0.0}, 2)
    with pytest.raises(ValueError, match="enable level"):
        lane.reg_start({k: v for k, v in start_nodes().items() if k != "en_sreg"}, 2)
    with pytest.raises(ValueError, match="no ib_r"):
        lane.reg_start({k: v for k, v in start_nodes().items() if k != "ib_r"}, 2)


def test_regulators_dc_deck_starts_where_asked():
    zero = lane.reg_dc_deck(lane.RAILS_V, lane.FIRST_LOADS_A, 1.0, 2)
    assert ".nodeset" not in zero and ".option gminsteps=0\n" in zero        # from 0 V: source stepping at once
    started = lane.reg_dc_deck(lane.RAILS_V, lane.FIRST_LOADS_A, 1.0, 2, start_nodes())
    assert started.index(".nodeset v(f1)=0.7\n") < started.index(".control") and "gminsteps" not in started
    assert lane.regop.plain_deck(started) == lane.regop.plain_deck(zero) == zero.replace(".option gminsteps=0\n", "")


def test_lane_regulators_start_from_the_model_run(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(lane.regop, "start_point", lambda path: (seen.append(path), start_nodes())[1])
    monkeypatch.setattr(lane.regop, "temperature", lambda folder: -40.0)
    nodes = {n: 0.3 for n in lane.REG_NETS + lane.REG_PINS}
    monkeypatch.setattr(lane.regop, "solve", lambda folder, name, deck, temp: (seen.append(".nodeset" in deck), nodes)[1])
    monkeypatch.setattr(lane, "driver_loads", lambda *a: dict(lane.FIRST_LOADS_A))
    lane.regulator_op(tmp_path, 1.0, [], 0.7, swing_fine=2)
    assert seen == [tmp_path / "model" / "reg_c8" / "reg.raw", True, tmp_path / "reg0" / "reg.raw", True]
    monkeypatch.setattr(lane.regop, "start_point", lambda path: (_ for _ in ()).throw(lane.regop.RegopError("no raw")))
    with pytest.raises(SystemExit, match="no raw"):
        lane.regulators(tmp_path, "reg0", lane.RAILS_V, lane.FIRST_LOADS_A, 1.0, 2, tmp_path / "x.raw")


def test_rail_load_terms_known_netlist():
    text = (CASES / "lane_loads.sp").read_text()
    terms = lane.rail_load_terms(text, text)
    assert terms["vs"] == [("@r.xlane.xtxdrv.xdrv.rup_a[i]", 1), ("@r.xlane.xtxdrv.xdrv.rup_b[i]", -1)]   # written pad first
    assert terms["vrp"] == [("@n.xlane.xtxdrv.xp_a.npu_p[ids]", -3.0), ("@n.xlane.xtxdrv.xp_b.npu_p[ids]", -5.0)]
    assert terms["vrn"] == [("@n.xlane.xtxdrv.xp_a.npd_p[ids]", -2.0), ("@n.xlane.xtxdrv.xp_b.npd_p[ids]", -4.0)]


def test_rail_load_terms_of_the_lane():
    cells = "".join((lane.ROOT / "circuits" / f"{b}.sp").read_text() for b in ("drv", "predrv"))
    txdrv = (lane.ROOT / "circuits" / "txdrv.sp").read_text()
    terms = lane.rail_load_terms(cells, txdrv)
    assert len(terms["vs"]) == 36 and all(f == 1 for _, f in terms["vs"])      # 18 groups, P and N
    import re
    mu = sum(int(m) for m in re.findall(r"predrv mu=(\d+)", txdrv))
    md = sum(int(m) for m in re.findall(r"predrv mu=\d+ md=(\d+)", txdrv))
    assert -sum(f for _, f in terms["vrp"]) == 2 * mu and -sum(f for _, f in terms["vrn"]) == 2 * md


@pytest.mark.parametrize("case", ["lane_loads_open.sp", "lane_loads_no_m.sp"])
def test_rail_load_terms_fail_on_a_garbled_netlist(case):
    text = (CASES / case).read_text()
    with pytest.raises(lane.rx.MeasureError):
        lane.rail_load_terms(text, text)
    with pytest.raises(lane.rx.MeasureError):
        lane.rail_load_terms("* nothing\n", text)


def test_lane_deck_sums_the_rail_loads():
    terms = {"vs": [("@r.a[i]", 1), ("@r.b[i]", -1)], "vrp": [("@n.c[ids]", -3.0)], "vrn": [("@n.d[ids]", -2.0)]}
    deck, probes = lane.lane_deck({"xlane.vs": 0.26}, 1e-9, 1.0, [[0] * 16] * 2, rail_loads=terms)
    lines = deck.splitlines()
    assert "save all @r.a[i] @r.b[i] @n.c[ids] @n.d[ids]" in lines
    assert lines.index("save all @r.a[i] @r.b[i] @n.c[ids] @n.d[ids]") < [k for k, x in enumerate(lines) if x.startswith("tran ")][0]
    assert "let load_vs = 1*@r.a[i]" in lines and "let load_vs = load_vs + -1*@r.b[i]" in lines
    assert "let load_vrp = -3*@n.c[ids]" in lines and probes[-3:] == ["load_vs", "load_vrp", "load_vrn"]


def test_window_mean_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    assert lane.window_mean(t, 2e-3 * t / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8e-3, rel=1e-6)
    with pytest.raises(lane.rx.MeasureError):
        lane.window_mean(t, t, 2e-9, 12e-9)


DC = {"sreg": 0.06e-12, "rreg": 0.025e-12, "trim": 1e-19}
FLOOR = {"trim": 4e-18}


def test_dc_comparison_known_answer():
    lane_e = {"sreg": 0.0624e-12, "rreg": 0.0245e-12, "trim": 1e-19 + 3e-18}
    diffs, problems = lane.dc_comparison(lane_e, DC, FLOOR)
    assert diffs["sreg"] == pytest.approx(4.0) and diffs["rreg"] == pytest.approx(-2.0) and problems == []


@pytest.mark.parametrize("high, low", [("sreg", "rreg"), ("rreg", "sreg")])
def test_dc_comparison_catches_a_5_pct_miss_either_way(high, low):
    lane_e = dict(DC)
    lane_e[high] = DC[high] * 1.06
    lane_e[low] = DC[low] * 0.94
    diffs, problems = lane.dc_comparison(lane_e, DC, FLOOR)
    assert diffs[high] == pytest.approx(6.0) and diffs[low] == pytest.approx(-6.0)
    assert len(problems) == 2 and any(f"group {high} " in p for p in problems) and any(f"group {low} " in p for p in problems)
    lane_e[high], lane_e[low] = DC[high] * 1.049, DC[low] * 0.951
    assert lane.dc_comparison(lane_e, DC, FLOOR)[1] == []


def test_dc_comparison_holds_the_trim_group_to_its_leakage():
    enabled = dict(DC, trim=DC["trim"] + 2 * FLOOR["trim"])               # a cell left on
    problems = lane.dc_comparison(enabled, DC, FLOOR)[1]
    assert len(problems) == 1 and "group trim" in problems[0]
    assert lane.dc_comparison(dict(DC, trim=0.0), DC, FLOOR)[1] == []     # under its leakage by less than the floor
    assert len(lane.dc_comparison(dict(DC, trim=DC["trim"] - 2 * FLOOR["trim"]), DC, FLOOR)[1]) == 1
    assert len(lane.dc_comparison(dict(DC, trim=DC["trim"] * 2), DC)[1]) == 1   # without a floor: 5 %


@pytest.mark.parametrize("lane_e, dc_e", [
    ({"sreg": 1e-13, "rreg": 1e-13}, DC),                                 # a group missing from the lane
    (DC, {"sreg": 1e-13, "trim": 0.0}),                                   # and from the DC deck
    (dict(DC, sreg=float("nan")), DC),
    (DC, dict(DC, rreg=0.0)),                                             # no DC current
    (DC, dict(DC, trim=-1e-19)),
])
def test_dc_comparison_fails_on_a_missing_or_garbled_figure(lane_e, dc_e):
    with pytest.raises(lane.rx.MeasureError):
        lane.dc_comparison(lane_e, dc_e, FLOOR)


def test_energy_dc_deck_carries_the_trim_cells_and_takes_ngspices_own_stepping():
    loads = {"vs": 1.7e-3, "vrp": 130e-6, "vrn": 94e-6}
    plain = lane.reg_dc_deck(lane.RAILS_V, loads, 1.0)
    assert "sacmp" not in plain and lane.REG_DC_FROM_ZERO in plain
    deck = lane.reg_dc_deck(lane.RAILS_V, loads, 1.0, trim=True, stepping=False)
    assert lane.REG_DC_FROM_ZERO not in deck and ".nodeset" not in deck and "hsense" not in deck
    for g in lane.GROUPS:
        assert f"vg_{g} vdd vdd_{g} 0" in deck
    assert "xtie_en_trim 0 vddb en_trim TIELOx1_ASAP7_75t_L" in deck and "xtie_cmp_sel1 0 vddb cmp_sel1 TIEHIx1_ASAP7_75t_L" in deck
    assert "xdac vs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en_trim dacout vdd_trim 0 vrefdac" in deck
    assert "xsacmp padp padn vrtap dacout cmp_sel0 cmp_sel1 cmp_swap cmp_clk en_trim cmp_out vdd_trim 0 sacmp" in deck
    assert f"rload_vs vs 0 {lane.RAILS_V['vs'] / 1.7e-3:.4f}" in deck


def test_group_dc_currents_add_iref_and_need_every_group(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(".temp 25\n")
    got = {}

    def solve(folder, name, deck, temp, klu=False, currents=False):
        got["deck"], got["currents"] = deck, currents
        return {"vs": 0.3, "i(vg_sreg)": 2.0e-3, "i(vg_rreg)": 0.6e-3, "i(vg_trim)": 1e-8}
    monkeypatch.setattr(lane.regop, "solve", solve)
    amps = lane.group_dc_currents(tmp_path, lane.RAILS_V, {"vs": 1.7e-3, "vrp": 1e-4, "vrn": 1e-4}, 1.0, 0)
    assert amps == pytest.approx({"sreg": 2.0e-3 + lane.IREF_A, "rreg": 0.6e-3, "trim": 1e-8})
    assert "xsacmp" in got["deck"] and got["currents"]
    monkeypatch.setattr(lane.regop, "solve", lambda *a, **k: {"i(vg_sreg)": 2e-3, "i(vg_rreg)": 6e-4})
    with pytest.raises(SystemExit, match="trim"):
        lane.group_dc_currents(tmp_path, lane.RAILS_V, {"vs": 1.7e-3, "vrp": 1e-4, "vrn": 1e-4}, 1.0, 0)


def test_raw_node_names_reads_the_header():
    names = lane.raw_node_names((CASES / "lane_nodes.raw").read_text())
    assert names == ["ck0", "xlane.xrreg.pb", "src_ck0"]                 # no internal node, no current, no time
    with pytest.raises(lane.rx.MeasureError):
        lane.raw_node_names((CASES / "lane_nodes_cut.raw").read_text())
    with pytest.raises(lane.rx.MeasureError):
        lane.raw_node_names("Variables:\n\t0\ttime\ttime\nValues:\n")


def test_start_ics_hold_every_node():
    ics = {"xlane.xrreg.pb": 0.3832, "vdd": 0.7, "iref": 0.3}
    full = lane.start_ics(ics, ["ck0", "xlane.xrreg.pb", "src_ck0", "xlane.q0", "vdd"])
    assert full == {"xlane.xrreg.pb": 0.3832, "vdd": 0.7, "iref": 0.3, "ck0": 0.0, "xlane.q0": 0.0}


def test_lane_deck_starts_from_an_operating_point_without_uic():
    deck, _ = lane.lane_deck({"xlane.vs": 0.26}, 1e-9, 1.0, [[0] * 16] * 2)
    assert [x for x in deck.splitlines() if x.startswith("tran ")][0].endswith(" uic")
    deck, _ = lane.lane_deck({"xlane.vs": 0.26, "ck0": 0.0}, 1e-9, 1.0, [[0] * 16] * 2, uic=False)
    tran = [x for x in deck.splitlines() if x.startswith("tran ")][0]
    assert "uic" not in tran and ".ic v(ck0)=0.000000" in deck
