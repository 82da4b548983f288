"""Tests of the channel: the model (model/channel.py), its ladder circuits/channel.sp, and benches/channel.py.

The ladder's ngspice pulse response is held to the exact distributed line's (inverse FFT of SDD21) by:
  peak within 1.5 % of the exact peak, RMS difference over 0..2 ns within 1.2 % of that peak, and
  50 % crossing of the rising edge within 2.5 ps.
The ladder holds about 0.3 %, 0.55 % and 0.9 ps; a factor of 2 in loss (either way), a factor of 2 in the
loss tangent alone, or a delay wrong by 5 ps each fail it (tests below).
"""
import os
import stat
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel as bench  # noqa: E402  (benches/channel.py)
import ngrun  # noqa: E402

from model import channel as ch  # noqa: E402

PEAK_PCT, RMS_PCT, T50_PS = 1.5, 1.2, 2.5
WINDOW_S = 2e-9
RISE_S, DELAY_S = 20e-12, 50e-12           # the test pulse: 1 UI between 50 % points, 20 ps linear edges


# the ngspice pulse response against the exact line

def spice_pulse(folder, netlist=ch.NETLIST):
    """Differential 1-UI pulse (1 V EMF, 20 ps edges) through 50 Ohm a side, into 50 Ohm a side."""
    pw = ch.UI_S - RISE_S
    deck = f"""channel pulse response
.include {netlist}
vp sp 0 pulse(0 0.5 {DELAY_S} {RISE_S} {RISE_S} {pw} 100n)
vn sn 0 pulse(0 -0.5 {DELAY_S} {RISE_S} {RISE_S} {pw} 100n)
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn channel
rtp outp 0 50
rtn outn 0 50
.tran 0.5p 2.5n 0 0.5p
.control
run
wrdata pulse.txt v(outp) v(outn)
.endc
.end
"""
    ngrun.run(deck, folder)
    data = np.loadtxt(Path(folder) / "pulse.txt")
    return data[:, 0], data[:, 1] - data[:, 3]


def exact_pulse(t, transfer=None, sections=ch.CHANNEL):
    return ch.pulse_response(t, rise_s=RISE_S, delay_s=DELAY_S, transfer=transfer, sections=sections)


def crossing(t, v):
    """Time of the first rise through half the peak, interpolated."""
    half = v.max() / 2
    i = int(np.argmax(v > half))
    return t[i - 1] + (half - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])


def compare(t, v, ref):
    """(peak error %, RMS difference % of peak, 50 % crossing difference ps) on 0..2 ns."""
    grid = np.arange(0, WINDOW_S, 0.25e-12)
    vu, ru = np.interp(grid, t, v), np.interp(grid, t, ref)
    peak = ru.max()
    return ((vu.max() / peak - 1) * 100, np.sqrt(np.mean((vu - ru) ** 2)) / peak * 100,
            (crossing(grid, vu) - crossing(grid, ru)) * 1e12)


def within(metrics):
    peak, rms, t50 = metrics
    return abs(peak) <= PEAK_PCT and rms <= RMS_PCT and abs(t50) <= T50_PS


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    return spice_pulse(tmp_path_factory.mktemp("channel_pulse"))


def test_pulse_response_matches_exact_line(spice):
    t, v = spice
    metrics = compare(t, v, exact_pulse(t))
    print("peak %+.2f %%, rms %.2f %%, t50 %+.2f ps" % metrics)
    assert within(metrics), metrics
    assert 0.3 < v.max() < 0.5            # 1 V EMF into a matched 3 dB channel: about 0.42 V


@pytest.mark.parametrize("name, wrong", [
    ("loss x2", lambda h: h * np.abs(h)),
    ("loss x0.5", lambda h: h / np.sqrt(np.abs(h))),
    ("delay +5 ps", None),
    ("delay -5 ps", None),
])
def test_tolerance_catches_a_wrong_channel(spice, name, wrong):
    t, v = spice
    if name.startswith("delay"):
        shift = float(name.split()[1]) * 1e-12
        transfer = lambda f: ch.sdd21_exact(f) * np.exp(-2j * np.pi * f * shift)   # noqa: E731
    else:
        transfer = lambda f: wrong(ch.sdd21_exact(f))                              # noqa: E731
    assert not within(compare(t, v, exact_pulse(t, transfer=transfer))), name


def test_tolerance_catches_double_loss_tangent(spice):
    t, v = spice
    sections = tuple(replace(s, tan_d=2 * s.tan_d) for s in ch.CHANNEL)
    assert not within(compare(t, v, exact_pulse(t, sections=sections)))


# known answers of the exact model

@dataclass(frozen=True)
class TextbookLine(ch.Section):
    """An uncoupled pair with frequency-independent R, L, G, C per metre (the textbook telegrapher line)."""
    r_ohm_per_m: float = 0.0
    g_s_per_m: float = 0.0

    def z_series(self, f_hz):
        w = 2 * np.pi * np.asarray(f_hz, dtype=float)
        return self.r_ohm_per_m + 1j * w * self.l_self_h_per_m, 0 * w

    def y_shunt(self, f_hz):
        w = 2 * np.pi * np.asarray(f_hz, dtype=float)
        return self.g_s_per_m + 1j * w * self.c_ground_f_per_m, 0 * w


def textbook(r=0.0, g=0.0, length=0.05):
    return TextbookLine("textbook", length_m=length, z_odd_ohm=50.0, z_even_ohm=50.0, eps_r=4.0, tan_d=0.0,
                        width_m=1e-4, thickness_m=1e-5, roughness=1.0, r_ohm_per_m=r, g_s_per_m=g)


F_TEST = np.array([1e6, 1e9, 6.4e9, 20e9])


def test_matched_lossless_line_has_no_loss_and_its_delay():
    line = textbook()
    gain = ch.sdd21_exact(F_TEST, (line,))
    assert np.allclose(ch.loss_db(gain), 0, atol=1e-9)
    delay = line.length_m * 2 / ch.C0_M_PER_S                     # eps_r = 4: half the speed of light
    assert np.allclose(gain, np.exp(-2j * np.pi * F_TEST * delay), atol=1e-9)


def test_distortionless_line_loses_r_length_over_z0():
    """Heaviside: G/C = R/L gives Zc = sqrt(L/C) exactly and |S21| = exp(-R l / Z0) at every frequency."""
    r = 40.0
    line = textbook(r=r, g=r * textbook().c_ground_f_per_m / textbook().l_self_h_per_m)
    expected_db = 20 * np.log10(np.e) * r * line.length_m / 50.0
    assert np.allclose(ch.loss_db(ch.sdd21_exact(F_TEST, (line,))), expected_db, rtol=1e-9)
    assert expected_db == pytest.approx(0.3474, abs=1e-4)


def test_series_resistance_at_dc():
    """A series R per side between 100 Ohm differential source and load: SDD21 = 1 / (1 + R/100)."""
    r_total = sum(s.r_dc_ohm_per_m * s.length_m for s in ch.CHANNEL)
    assert abs(ch.sdd21_exact(1.0)[0]) == pytest.approx(1 / (1 + r_total / 100), rel=1e-5)
    assert abs(ch.sdd21_exact(1.0, (textbook(r=100.0),))[0]) == pytest.approx(1 / 1.05, rel=1e-9)


def test_abcd_to_s_agrees_with_scikit_rf():
    import skrf
    f = np.array([1e8, 6.4e9])
    line = textbook(r=30.0)
    zs, _ = line.z_series(f)
    ys, _ = line.y_shunt(f)
    gl, zc = np.sqrt(zs * ys) * line.length_m, np.sqrt(zs / ys)
    two_port = np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]]).transpose(2, 0, 1)
    assert np.allclose(ch.abcd_to_s(two_port), skrf.network.a2s(two_port, 50.0))
    four = ch.abcd_exact(ch.PACKAGE, f)                         # 4-port against the Z-parameter route
    a, b, c, d = four[:, :2, :2], four[:, :2, 2:], four[:, 2:, :2], four[:, 2:, 2:]
    c_inv = np.linalg.inv(c)
    z = np.block([[a @ c_inv, a @ c_inv @ d - b], [c_inv, c_inv @ d]])
    assert np.allclose(ch.abcd_to_s(four), skrf.network.z2s(z, 50.0), atol=1e-9)


def test_sdd21_is_the_odd_mode_through_50_ohm():
    f = np.array([1e9, 6.4e9])
    s = ch.PACKAGE
    zs, zm = s.z_series(f)
    ys, ym = s.y_shunt(f)
    gl, zc = np.sqrt((zs - zm) * (ys - ym)) * s.length_m, np.sqrt((zs - zm) / (ys - ym))
    s21 = 2 / (2 * np.cosh(gl) + zc * np.sinh(gl) / 50 + 50 * np.sinh(gl) / zc)
    assert np.allclose(ch.sdd21_exact(f, (s,)), s21)


def test_modal_lc_gives_the_impedances():
    for s in ch.CHANNEL:
        z_odd = np.sqrt((s.l_self_h_per_m - s.l_mutual_h_per_m) / (s.c_ground_f_per_m + 2 * s.c_mutual_f_per_m))
        z_even = np.sqrt((s.l_self_h_per_m + s.l_mutual_h_per_m) / s.c_ground_f_per_m)
        assert (z_odd, z_even) == pytest.approx((s.z_odd_ohm, s.z_even_ohm))
        assert 45 <= s.z_single_ohm <= 58


# the netlist and the bench

def test_netlist_is_generated_and_current():
    text = ch.NETLIST.read_text()
    fresh = ch.netlist_text()
    # The same elements and nodes, values equal to 1e-4 (the fits' last digits may move with the maths library).
    def body(t):
        return [ln.split() for ln in t.splitlines() if ln and not ln.startswith("*")]
    old, new = body(text), body(fresh)
    assert len(old) == len(new), "circuits/channel.sp is stale: python3 -m model.channel --write"
    for a, b in zip(old, new):
        assert a[:-1] == b[:-1], (a, b)
        if a[0][0] in "RLCK":
            assert float(a[-1]) == pytest.approx(float(b[-1]), rel=1e-4), (a, b)
    head = text.splitlines()[:3]
    assert "GENERATED by model/channel.py" in head[1] and "python3 -m model.channel --write" in head[1]
    assert ".subckt channel inp inn outp outn" in text.splitlines()
    elements = [ln.split() for ln in text.splitlines() if ln and ln[0] not in "*."]
    assert {e[0][0].upper() for e in elements} <= set("RLCK")     # no LTRA (O), TXL or CPL (Y, P), no T line
    nets = {n for e in elements if e[0][0].upper() != "K" for n in e[1:3]}
    assert "eq" not in {n.lower() for n in nets}
    cells = sum(1 for e in elements if e[0].startswith("Lap"))
    assert 20 <= cells <= 48


def test_ngspice_ac_matches_the_ladder_and_the_line(tmp_path):
    f = np.linspace(0.25e9, 20e9, 80)
    spice = ch.ngspice_sdd21(f, folder=tmp_path)
    assert np.max(np.abs(ch.loss_db(spice) - ch.loss_db(ch.sdd21_ladder(f)))) < 0.002
    assert np.max(np.abs(spice / ch.sdd21_ladder(f) - 1)) < 1e-3
    error = np.abs(ch.loss_db(spice) - ch.loss_db(ch.sdd21_exact(f)))
    assert error[f <= 10e9].max() < 0.1 and error.max() < 0.5


def run_bench(tmp_path, *args, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py"), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_prints_the_row(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {k: float(v) for k, v in (ln.split(" = ") for ln in done.stdout.splitlines())}
    assert set(figures) == {"dc_gain", "loss_6g4_db", "loss_12g8_db", "cpu_s"}
    assert 0 < figures["cpu_s"] < 60
    assert 2.85 <= figures["loss_6g4_db"] <= 3.15
    assert figures["loss_6g4_db"] == pytest.approx(ch.loss_db(ch.sdd21_ladder(6.4e9))[0], abs=0.002)
    r_total = sum(s.r_dc_ohm_per_m * s.length_m for s in ch.CHANNEL)
    assert figures["dc_gain"] == pytest.approx(1 / (1 + r_total / 100), abs=1e-3)
    assert figures["loss_12g8_db"] > figures["loss_6g4_db"]


def test_bench_fails_without_its_netlist(tmp_path):
    done = run_bench(tmp_path, "--netlist", str(tmp_path / "missing.sp"))
    assert done.returncode != 0 and "no channel netlist" in done.stderr


def test_bench_fails_on_a_broken_netlist(tmp_path):
    broken = tmp_path / "channel.sp"
    broken.write_text(".subckt channel inp inn outp outn\nxa inp outp nosuchblock\nR1 inn outn 1\n.ends\n")
    done = run_bench(tmp_path, "--netlist", str(broken))
    assert done.returncode != 0 and "ngspice" in done.stderr


@pytest.mark.parametrize("output", [
    "garbage %$# no analysis at all\n",
    "Doing analysis at TEMP = 27\nNo. of Data Rows : 1\nloss_6g4_db = 3.0\n",                   # two figures missing
    "Doing analysis at TEMP = 27\nNo. of Data Rows : 1\ndc_gain = nan\nloss_6g4_db = nan\nloss_12g8_db = 4\n",
    "Doing analysis at TEMP = 27\nNo. of Data Rows : 1\ndc_gain = 1.7\nloss_6g4_db = 3\nloss_12g8_db = 4\n",
])
def test_bench_fails_on_garbled_ngspice_output(tmp_path, output):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\n")
    (fake / "ngspice").chmod(stat.S_IRWXU)
    done = run_bench(tmp_path, path=fake)
    assert done.returncode != 0, done.stdout
    assert done.stderr.startswith("channel:")


def test_read_figures_needs_all_three():
    good = {"dc_gain": 0.95, "loss_6g4_db": 3.0, "loss_12g8_db": 4.7}
    assert bench.read_figures(good) == good
    for name in good:
        with pytest.raises(ngrun.SpiceError):
            bench.read_figures({k: v for k, v in good.items() if k != name})
    with pytest.raises(ngrun.SpiceError):
        bench.read_figures(dict(good, loss_6g4_db=-3.0))
