"""Tests of sreg's fine code and sacmp's select as drawn in their netlists: ratios, mux paths, ports."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SREG = (ROOT / "circuits" / "sreg.sp").read_text()
SACMP = (ROOT / "circuits" / "sacmp.sp").read_text()


def params(text):
    """The subcircuit's .param values at rscale = 1, evaluated in order."""
    env = {"nint": round, "rscale": 1.0, "k": 1e3, "meg": 1e6, "u": 1e-6}
    for name, expr in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", text):
        env[name] = eval(spice_expr(expr), {}, env)
    return env


def spice_expr(expr):
    expr = expr.strip("{}")
    return re.sub(r"(\d+(?:\.\d+)?)(meg|k|u)\b", r"(\1*\2)", expr)


def resistors(text, env):
    """{name: (node a, node b, ohm)} of every resistor, at rscale = 1."""
    out = {}
    for name, a, b, value in re.findall(r"(?m)^(R\w+)\s+(\S+)\s+(\S+)\s+(\{[^}]*\}|\S+)", text):
        out[name] = (a, b, eval(spice_expr(value), {}, env))
    return out


def string_to_ground(res):
    """Resistance from each node of the tap ladder and fine string down to vss (a series chain)."""
    below = {"vss": 0.0}
    chain = [r for r in res.values() if r[0].startswith(("t", "n")) or r[1].startswith(("t", "n"))]
    for _ in range(len(chain)):
        for a, b, ohm in chain:
            if b in below and a not in below:
                below[a] = below[b] + ohm
    return below


def test_fine_string_scales_every_tap_by_84_plus_k():
    env = params(SREG)
    below = string_to_ground(resistors(SREG, env))
    for k in range(32):
        units = below[f"n{k}"] / env["rlad"] + env["nsh"]
        assert units * (84 + k) / 100 == pytest.approx(env["nl0"], rel=1e-9)
    assert below["t15"] / env["rlad"] == pytest.approx(168)
    assert below["n31"] > below["t15"] > below["t14"]                    # tap 15 at f = +15 stays under V_ref


def test_nominal_and_its_quantised_unit_count():
    env = params(SREG)
    assert env["m_ext"] == 137 and env["beta"] == 0.7
    vs8 = env["vref_nom"] * 140 / env["m_ext"]
    assert vs8 == pytest.approx(0.3066, abs=2e-4)


def test_vrtap_divider_is_0p4_and_its_shunt_is_counted():
    env = params(SREG)
    res = resistors(SREG, env)
    top, bottom = res["Rvt1"], res["Rvt2"]
    assert top[:2] == ("rext", "vrtap") and bottom[:2] == ("vrtap", "vss")
    assert bottom[2] / (top[2] + bottom[2]) == pytest.approx(0.4, rel=1e-12)
    assert env["npar"] == pytest.approx(1 / (1 + 5e3 / (top[2] + bottom[2])))


def mux_paths(text):
    """For each leaf n_k, the gates of the switches on its path up to rext."""
    sw = re.findall(r"(?m)^(Nfm\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+vss\s+nmos_lvt", text)
    up = {s: (d, g) for _, d, g, s in sw}
    paths = {}
    for k in range(32):
        node, gates = f"n{k}", []
        while node != "rext":
            node, g = up[node]
            gates.append(g)
        paths[k] = gates
    return paths


def test_every_leaf_reaches_rext_through_five_switches_selected_by_k():
    paths = mux_paths(SREG)
    for k, gates in paths.items():
        assert len(gates) == 5
        want = [f"f{b}" if (k >> b) & 1 else f"f{b}b" for b in range(4)]
        want.append("f4b" if k >> 4 & 1 else "f4")                      # k4 = not f4: k = f + 16
        assert gates == want


def on_leaf(paths, f):
    """The one leaf whose every switch is on for fine code f (two's complement bits)."""
    bits = {f"f{b}": (f & 0x1F) >> b & 1 for b in range(5)}
    level = {**bits, **{f"f{b}b": 1 - v for b, v in enumerate(bits.values())}}
    on = [k for k, gates in paths.items() if all(level[g] for g in gates)]
    assert len(on) == 1
    return on[0]


def test_fine_code_picks_node_f_plus_16():
    paths = mux_paths(SREG)
    for f in range(-16, 16):
        assert on_leaf(paths, f) == f + 16


def fine_line_units(text):
    """{gate: units} of the fine line's N copy: the switch before each unit's drain, by its gate."""
    devices = re.findall(r"(?m)^Ncf\d? (\S+) iref \S+ vss nmos_lvt l=20n nfin=4 nf=6(?: m=(\d+))?", text)
    switches = {src: g for g, src in re.findall(r"(?m)^N(?:swf|wf\d) pdf_d (\S+) (\S+) vss", text)}
    return {switches[d]: int(m or 1) for d, m in devices}


def test_fine_line_copies_84_plus_k_units_into_100():
    units = fine_line_units(SREG)
    assert units == {"en": 84, "f0": 1, "f1": 2, "f2": 4, "f3": 8, "f4b": 16}
    master = re.search(r"(?m)^Npdf pdf_d pbf \S+ vdd pmos_lvt l=20n nfin=4 nf=6 m=(\d+)", SREG)
    diode = re.search(r"(?m)^Npuf pbf pbf \S+ vdd pmos_lvt l=20n nfin=4 nf=6\s", SREG)
    assert master and int(master[1]) + 1 == 100 and diode
    dac = re.findall(r"(?m)^Nd\w+ \S+ (pb|pbf) ", SREG)
    assert dac and set(dac) == {"pbf"}                                   # every ib_r unit on the fine line


def test_ports_follow_the_interface():
    assert re.search(r"(?m)^\.subckt sreg iref rext s0 s1 s2 s3 f0 f1 f2 f3 f4 en vref vrtap vs ib_r rdy vdd vss$", SREG)
    assert re.search(r"(?m)^\.subckt sacmp padp padn vrtap ref sel0 sel1 swap clk en out vdd vss mc=0$", SACMP)


def test_sacmp_every_input_has_one_1_fin_switch():
    sel = re.findall(r"(?m)^N(sel[pnt]|refd) (\S+) (\S+) (\S+) vss nmos_lvt l=20n nfin=(\d+)", SACMP)
    found = {name: (d, g, s, int(fins)) for name, d, g, s, fins in sel}
    assert found["selp"] == ("pad", "gp", "padp", 1)
    assert found["seln"] == ("pad", "gn", "padn", 1)
    assert found["selt"] == ("pad", "gt", "vrtap", 1)
    assert found["refd"][3] == 1 and found["refd"][1] == "vdd"


def nor(a, b):
    return int(not (a or b))


def test_sacmp_select_decode():
    """gp = nor(sel0, sel1), gn = nor(not sel0, sel1), gt = sel1: one gate high for each code."""
    for sel1 in (0, 1):
        for sel0 in (0, 1):
            gp, gn, gt = nor(sel0, sel1), nor(1 - sel0, sel1), sel1
            assert gp + gn + gt == 1
            assert (gp, gn, gt) == ((1, 0, 0) if (sel1, sel0) == (0, 0) else (0, 1, 0) if (sel1, sel0) == (0, 1) else (0, 0, 1))
    # the netlist's gates are those nors: each pull-down pair holds the inputs named
    for out, inputs in (("gp", {"sel0", "sel1"}), ("gn", {"s0b", "sel1"})):
        pulls = set(re.findall(rf"(?m)^Ng{out[1]}_n\d {out} (\S+) vss vss nmos_lvt", SACMP))
        assert pulls == inputs
    assert re.search(r"(?m)^Ngt_n gt s1b vss vss nmos_lvt", SACMP) and re.search(r"(?m)^Ns1b_n s1b sel1 vss", SACMP)


def test_every_local_net_of_the_new_parts_has_its_wire_load():
    loads = set(re.findall(r"(?m)^Cw_(\S+) ", SREG))
    new = {f"n{k}" for k in range(32)} | {f"g{l}_{j}" for l in range(1, 5) for j in range(32 >> l)}
    new |= {f"f{k}b" for k in range(5)} | {"pdf_d", "pdf_s", "pufs", "pbf", "ncf_d", "ncf_s"}
    assert new <= loads
    assert {"gp", "gn", "gt", "gp_m", "gn_m", "s0b", "s1b"} <= set(re.findall(r"(?m)^Cw_(\S+) ", SACMP))
