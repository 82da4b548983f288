"""The model bench: block runs on transistors at one corner, the block-figures table, the model and training.

Signoff runs it as the command bench `model` ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR); by hand,
`python3 benches/model.py --corner tt --folder build/runs/model/tt [--table model/blocks_tt.toml]`.

Steps at the corner:
 a. regulators: the data-mode operating point of sreg and rreg at swing codes 0, 8, 15 (benches/lane.py's
    regulator DC deck at its data-mode loads, solved by benches/regop.py's temperature sweep);
 b. static levels: the driver (txdrv), pads, channel at DC and the 100 Ohm receiver on code 8's rails,
    symbols 0..3 at trims 0, symbols 1 and 2 with trim_up and trim_dn moved; with --table all three codes
    in one static solve (the table of a corner's run holds code 8, where the training runs);
 c. zout: both pads forced at V_s/2 +- 5 mV at symbol 3, pad P pulling up and pad N down, each code;
 d. the step response: txdrv, pads, channel ladder and receiver, inputs from kit buffers, code 8, a step
    from symbol 0 to symbol 3 (de-emphasis off), then one transition of each of the six edge classes, whose
    delays the model takes (model/pulse.py); the quarter phases' UI widths from mux41's block run;
 e. the comparator and the regulators' settling from their block decks; the DAC's code-0 output and step
    from its operating points at a few codes (benches/regop.py's temperature sweep);
 f. the block-figures table (model/blocks_tt.toml's format) into the run folder;
 g. the training (benches/logic.py --train) on that table: the trim codes;
 h. the static levels at code 8 with the trim codes found: rlm;
 i. the model (model.eye) on the step response, its six edge delays fitted on the step run's levels (trims 0)
    and the eyes on the levels at the trim codes found (h), which the lane runs.

With --wscale W every deck of the run, the block decks' included, takes wire loads of W times 0.15 fF.
With --lane (the lane bench's step 0) only what the lane uses: code 8 alone in a, no zout (c), no rlm (h).

Prints `name = number` figures; exits non-zero, with every reason, on a failed run or a missing piece.
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")          # a command bench has one core; threaded BLAS only contends
import numpy as np  # noqa: E402
from scipy import sparse  # noqa: E402
from scipy.sparse.linalg import spsolve  # noqa: E402

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))      # ahead of benches/: `model` is the project's package, not this file
from model import levels   # noqa: E402  (before lane, which puts benches/ first again)
from model.pulse import EDGE_CLASSES   # noqa: E402
import ngrun           # noqa: E402
import static          # noqa: E402
import regop           # noqa: E402
import lane            # noqa: E402

ROOT = ngrun.ROOT
UI_S = 78.125e-12
CODES = (0, 8, 15)
NOMINAL = 8
TRIM_MOVE = 8                      # code units of the sensitivity states
TRIM_MIN, TRIM_MAX = -16, 15
ZOUT_DELTA_V = 5e-3
INPUT_R_OHM = 1e3
RX_TERM_OHM = 100.0
RX_PAD_F = 150e-15
DEEMPH_STEP = 1 / 24
FINE_STEP = 0.01                   # swing_fine: V_s and ib_r scale by 1 + swing_fine / 100
DAC_BITS = 8
WIRING = ("circuits/txdrv.sp", "circuits/channel.sp")
TX_WIRING = ("txdrv", "tx_lane", "channel")          # circuits/ files that wire blocks, not leaf blocks
KIT_CELLS = ["BUFx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L", "INVx1_ASAP7_75t_L",
             "INVx2_ASAP7_75t_L"]
BLOCK_DECKS = {                    # deck: figures it must print
    "mux41_edge": ("ui0_s", "ui1_s", "ui2_s", "ui3_s", "mux41_edge_ps", "mux41_skew_ps"),
    "reg_settle": ("t_vs_rdy_s", "t_vr_rdy_s"),
    "sacmp_offset": ("offset_v",),
    "sacmp_decide": ("t_decide_s", "noise_v"),
}
TXDRV_INPUTS = ("mm", "mmb", "ml", "mlb", "pm", "pmb", "pl", "plb", *(f"tu{k}" for k in range(5)),
                *(f"td{k}" for k in range(5)), "de0", "de1", "idle")
STEP_PRE_S = 0.8e-9                # symbol 0 from the ramp until the step
STEP_POST_S = 1.6e-9               # the channel's tail after the step
STATE_S = 0.35e-9                  # a static state after a symbol change: the predrivers take ~0.25 ns to settle at ss_cold
I_VS_TOL_A = 10e-6                 # the V_s current, printed only, keeps a 50 ps tail at ss_hot; levels hold 0.3 mV
STATIC_MAX_STEP_S = 20e-12         # settled stretches; the symbol changes take the charge control's steps
STATIC_OPTIONS = static.OPTIONS + " chgtol=1e-16"   # the default 10 fC lets one step span a gate's switching
ZOUT_MAX_STEP_S = 10e-12           # three points at least in the last 30 ps of its 0.15 ns states
STEP_REST_MAX_V = 2e-3            # the step record's largest excursion before the step arrives
STEP_ARRIVAL = 0.02                # the step has arrived at 2 % of its static swing
STEP_MAX_S = 2e-12                 # 1 ps moves the edge by ~1 ps and nothing else; it doubles the cost
EDGE_SEQUENCE = (0, 2, 3, 2, 1, 3)  # after the step's 3: the six edge classes once each
EDGE_LEAD_S = 0.25e-9              # the sequence starts this long before the step's record ends: under the channel's delay
EDGE_TAIL_S = 0.6e-9               # the last edge's pulse centre (~0.43 ns) and a UI
EDGE_ARRIVED = 0.01                # the step's share of its final value by EDGE_LEAD_S: none of the sequence in the record


class BenchError(RuntimeError):
    """A step of the bench that failed or lacks a piece."""


def cpu_children_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cpu_self_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def say(name, value, fmt=".6g"):
    print(f"{name} = {value:{fmt}}", flush=True)


# the circuit pieces

def bench_cells():
    """The bench's cells: the model bench's list in signoff/pam4tx.toml, else every leaf block under
    circuits/ and the kit cells that the lane and the block decks use."""
    config = ROOT / "signoff" / "pam4tx.toml"
    for bench in tomllib.loads(config.read_text()).get("bench", []):
        if bench.get("name") == "model" and bench.get("cell"):
            return list(bench["cell"])
    blocks = sorted(p.stem for p in (ROOT / "circuits").glob("*.sp") if p.stem not in TX_WIRING)
    return blocks + KIT_CELLS


def txdrv_ports():
    """txdrv's port list, read from circuits/txdrv.sp."""
    path = ROOT / WIRING[0]
    if not path.exists():
        raise BenchError(f"no {WIRING[0]}")
    text = path.read_text()
    m = re.search(r"(?ims)^\.subckt\s+txdrv\s+(.*?)\n(?!\+)", text)
    if not m:
        raise BenchError(f"{WIRING[0]} has no .subckt txdrv")
    return m[1].replace("\n+", " ").split()


def txdrv_instance(out_p="corep", out_n="coren"):
    """The driver's instance line: inputs on nets of their own names, outputs on the pads' core nets."""
    known = set(TXDRV_INPUTS) | {"outp", "outn", "vs", "vrp", "vrn", "vdd", "vss"}
    ports = txdrv_ports()
    if set(ports) != known:
        raise BenchError(f"txdrv's ports changed: {sorted(set(ports) ^ known)} (bench knows {sorted(known)})")
    nets = {"outp": out_p, "outn": out_n, "vss": "0"}
    return "xtx " + " ".join(nets.get(p, p) for p in ports) + " txdrv"


def channel_has(name):
    return re.search(rf"(?im)^\.subckt\s+{name}\s", (ROOT / WIRING[1]).read_text()) is not None


WSCALE = 1.0                       # wire-load scale of every deck of the run (--wscale)


def wscale_param():
    return f".param wscale={WSCALE:g}"


def wire(net):
    return f"Cw_{net} {net} 0 {{0.15f*cscale*wscale}}"


def receiver(channel):
    """Pads, the channel (ladder, or its DC equivalent) and the bench receiver: 150 fF pads, 100 Ohm."""
    return ["xpadp padp corep 0 pad", "xpadn padn coren 0 pad", f"xch padp padn rxp rxn {channel}",
            f"crxp rxp 0 {RX_PAD_F}", f"crxn rxn 0 {RX_PAD_F}", f"rterm rxp rxn {RX_TERM_OHM}",
            *(wire(n) for n in ("corep", "coren", "padp", "padn"))]


def rails_sources():
    """The regulators' outputs as bench sources, stepped with the states: V_s through 0.1 Ohm with sreg's
    200 pF bypass (without it the V_s node has no time constant and the solve stalls there at -40 C), the
    predriver rails through 20 Ohm (they carry no static current)."""
    return ["v_vs s_vs 0 0", "r_vs s_vs vs 0.1", "c_vs vs 0 {200p*cscale}", "v_vrp s_vrp 0 0", "r_vrp s_vrp vrp 20",
            "v_vrn s_vrn 0 0", "r_vrn s_vrn vrn 20", wire("vs"), wire("vrp"), wire("vrn")]


def input_sources():
    """Every driver input from a bench source through INPUT_R_OHM (static inputs into CMOS gates)."""
    lines = []
    for n in TXDRV_INPUTS:
        lines += [f"v_{n} s_{n} 0 0", f"r_{n} s_{n} {n} {INPUT_R_OHM:g}", wire(n)]
    return lines


def input_values(symbol, trim_up=0, trim_dn=0, deemph=0, idle=0):
    """Source values for a static symbol (P carries it, N its complement); the post lanes carry the same
    symbol (a long run), de-emphasis and idle as given."""
    hi = "{vdd}"
    m, l = symbol >> 1, symbol & 1
    bits = {"mm": m, "mmb": 1 - m, "ml": l, "mlb": 1 - l, "pm": m, "pmb": 1 - m, "pl": l, "plb": 1 - l,
            "de0": deemph & 1, "de1": deemph >> 1 & 1, "idle": idle}
    bits.update({f"tu{k}": b for k, b in enumerate(levels.trim_bits(trim_up))})
    bits.update({f"td{k}": b for k, b in enumerate(levels.trim_bits(trim_dn))})
    return {f"v_{n}": (hi if b else 0) for n, b in bits.items()}


def rail_values(rails):
    return {"v_vs": rails["vs"], "v_vrp": rails["vrp"], "v_vrn": rails["vrn"]}


# a. regulators

def regulator_op(folder, code, loads, swing_fine=0):
    """sreg and rreg at one code (and fine code), each rail loaded by a resistor drawing loads[rail] at
    lane.RAILS_V[rail]: benches/lane.py's regulator DC deck, solved by a DC temperature sweep from 25 C to
    the corner's (benches/regop.py); at a swing_fine other than 0 the sweep starts from the same code's
    solution at swing_fine 0 (run first, in reg_c<code>). Returns ({'vs', 'vrp', 'vrn'} in volts,
    {node: volts} of sreg and rreg, vrtap among them)."""
    saved = lane.SWING_CODE
    lane.SWING_CODE = code
    try:
        start = regop.start_point(Path(folder) / f"reg_c{code}" / regop.RAW) if swing_fine else None
        deck = lane.reg_dc_deck(lane.RAILS_V, loads, WSCALE, swing_fine, start)
        nodes = regop.solve(folder, f"reg_c{code}" + (f"_f{swing_fine}" if swing_fine else ""), deck,
                            regop.temperature(folder))
    except (ngrun.SpiceError, ValueError) as error:
        raise BenchError(f"regulators at code {code}, swing_fine {swing_fine}: {error}") from None
    finally:
        lane.SWING_CODE = saved
    missing = [n for n in (*lane.REG_RAILS, "vrtap") if n not in nodes]
    if missing:
        raise BenchError(f"regulators at code {code}, swing_fine {swing_fine}: the sweep wrote no {', '.join(missing)}")
    return {n: nodes[n] for n in (*lane.REG_RAILS, "vrtap")}, nodes


# b. and h. static levels

def cases_by_code(rails_by_code, cases):
    """{code: its cases}: cases is one list for every code, or a dict by code."""
    return cases if isinstance(cases, dict) else {code: cases for code in rails_by_code}


def level_states(rails_by_code, cases):
    """States of the static solve: for each code its rails, for each of its cases (symbol, trim_up, trim_dn)."""
    states = []
    by_code = cases_by_code(rails_by_code, cases)
    for code, rails in rails_by_code.items():
        for k, (symbol, tu, td) in enumerate(by_code[code]):
            values = {**rail_values(rails), **input_values(symbol, tu, td)}
            first = not states
            states.append((0.8e-9 if first else (0.45e-9 if k == 0 else STATE_S), values))
    return states


# (symbol, trim_up, trim_dn) in the order run: one data bit changes at a time (symbols 0, 1, 3, 2)
LEVEL_CASES = [(0, 0, 0), (1, 0, 0), (1, TRIM_MOVE, 0), (1, 0, TRIM_MOVE), (3, 0, 0), (2, 0, 0),
               (2, TRIM_MOVE, 0), (2, 0, TRIM_MOVE)]
SYMBOL_CASES = [(0, 0, 0), (1, 0, 0), (3, 0, 0), (2, 0, 0)]


def symbol_cases(trim_up, trim_dn):
    """The four symbols' static cases at the trims given."""
    return [(k, trim_up, trim_dn) for k, _, _ in SYMBOL_CASES]


OUTER_CASES = [(3, 0, 0)]           # the swing trim reads the outer levels alone; symbol 0 is symbol 3 mirrored
LEVEL_PROBES = ["v(padp)", "v(padn)", "v(rxp)", "v(rxn)", "i(v_vs)"]


def static_levels(folder, name, rails_by_code, cases):
    """One static solve of the driver with pads, the channel at DC and the receiver; cases is one list for
    every code or a dict by code; returns {code: [ {padp, padn, rx, i_vs} for each of its cases ]}."""
    if not channel_has("channel_dc"):
        raise BenchError(f"{WIRING[1]} has no channel_dc (the ladder's DC equivalent)")
    body = [wscale_param(), ".option klu", static.ramp("vdd", "vdd", "{vdd}"), *rails_sources(), *input_sources(),
            f".include {ROOT / WIRING[0]}", f".include {ROOT / WIRING[1]}", txdrv_instance(), *receiver("channel_dc")]
    states = level_states(rails_by_code, cases)
    try:
        result = static.solve(folder, name, body, LEVEL_PROBES, states, tol={"i(v_vs)": I_VS_TOL_A},
                              max_step=STATIC_MAX_STEP_S, options=STATIC_OPTIONS)
    except ngrun.SpiceError as error:
        raise BenchError(f"static levels ({name}): {error}") from None
    out, k = {}, 0
    by_code = cases_by_code(rails_by_code, cases)
    for code in rails_by_code:
        rows = []
        for _ in by_code[code]:
            s = result[k]
            k += 1
            rows.append({"p": s["v(padp)"], "n": s["v(padn)"], "rx": s["v(rxp)"] - s["v(rxn)"], "i_vs": -s["i(v_vs)"]})
        out[code] = rows
    return out


def trims_run(trim_up, trim_dn):
    """Whether the level solve's states hold the four symbols at these trim codes."""
    return {(k, trim_up, trim_dn) for k in range(4)} <= set(LEVEL_CASES)


def trimmed_levels(folder, rails, rows, trim_up, trim_dn):
    """The rows of symbols 0..3 at code 8 with the trim codes given: from the level solve's rows
    (LEVEL_CASES order, code 8) where its states hold those codes, else from a static solve of their own."""
    if rows and trims_run(trim_up, trim_dn):
        return by_symbol(rows, LEVEL_CASES, trim_up, trim_dn)
    cases = symbol_cases(trim_up, trim_dn)
    after = static_levels(folder, "trimmed", {NOMINAL: rails}, cases)
    return by_symbol(after[NOMINAL], cases, trim_up, trim_dn)


# c. zout

ZOUT_PROBES = ["i(v_force)", "i(v_forcen)"]


def zout(folder, rails_by_code):
    """dV/dI of both pads forced at V_s/2 +- ZOUT_DELTA_V with the driver at symbol 3: pad P pulling up,
    pad N pulling down, each code. Returns {(code, 'pu'|'pd'): ohm}."""
    body = [wscale_param(), ".option klu reltol=1e-4", static.ramp("vdd", "vdd", "{vdd}"), *rails_sources(),
            *input_sources(), f".include {ROOT / WIRING[0]}", txdrv_instance(),
            "xpadp padp corep 0 pad", "xpadn padn coren 0 pad", "v_force padp 0 0", "v_forcen padn 0 0",
            *(wire(n) for n in ("corep", "coren"))]
    states, keys = [], []
    for code, rails in rails_by_code.items():
        for sign in (+1, -1):
            v = rails["vs"] / 2 + sign * ZOUT_DELTA_V
            values = {**rail_values(rails), **input_values(3), "v_force": v, "v_forcen": v}
            states.append((0.8e-9 if not states else (STATE_S if sign > 0 else 0.15e-9), values))
            keys.append((code, v))
    try:
        result = static.solve(folder, "zout", body, ZOUT_PROBES, states,
                              tol={"i(v_force)": 0.2e-6, "i(v_forcen)": 0.2e-6}, max_step=ZOUT_MAX_STEP_S,
                              options=STATIC_OPTIONS)
    except ngrun.SpiceError as error:
        raise BenchError(f"zout: {error}") from None
    return zout_pairs(keys, result)


def zout_pairs(keys, result):
    """{(code, 'pu'|'pd'): ohm} from states run in pairs (V_s/2 + delta, then - delta) at each code."""
    out = {}
    for k in range(0, len(keys), 2):
        (code, v_hi), (code_lo, v_lo) = keys[k], keys[k + 1]
        if code_lo != code or not v_hi > v_lo:
            raise BenchError(f"zout: states {k} and {k + 1} are not a pair at one code")
        for side, probe in (("pu", "i(v_force)"), ("pd", "i(v_forcen)")):
            i_hi, i_lo = -result[k][probe], -result[k + 1][probe]     # into the pad
            out[(code, side)] = levels.dv_di(v_hi, v_lo, i_hi, i_lo, f"zout {side} code {code}")
    return out


# d. the step response

def channel_rest(v_cm):
    """Node voltages of the channel ladder at rest with both lines at v_cm (R and L conduct, C open): the
    step run starts from them, so its start-up excites no common-mode wave (the receiver leaves it
    unterminated and it rings for nanoseconds)."""
    text = (ROOT / WIRING[1]).read_text()
    body = re.search(r"(?ms)^\.subckt\s+channel\s+inp\s+inn\s+outp\s+outn\s*\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{WIRING[1]}: no .subckt channel inp inn outp outn")
    ports = {"inp", "inn", "outp", "outn"}
    branches = []
    for line in body[1].splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][0].upper() in "RL":
            g = 1e6 if t[0][0].upper() == "L" else 1 / float(t[3])
            branches.append((t[1].lower(), t[2].lower(), g))
    nodes = sorted({n for a, b, _ in branches for n in (a, b)} - ports - {"0"})
    index = {n: k for k, n in enumerate(nodes)}
    g_mat = sparse.lil_matrix((len(nodes), len(nodes)))
    g_mat.setdiag(1e-12)
    rhs = np.zeros(len(nodes))
    for a, b, g in branches:
        for x, y in ((a, b), (b, a)):
            if x in index:
                g_mat[index[x], index[x]] += g
                if y in index:
                    g_mat[index[x], index[y]] -= g
                elif y in ports:
                    rhs[index[x]] += g * v_cm
    return dict(zip(nodes, spsolve(g_mat.tocsc(), rhs)))


def edge_times_s():
    """The input edges of the step (symbol 0 to 3) and of each symbol of EDGE_SEQUENCE, from time 0."""
    first = STEP_PRE_S + STEP_POST_S - EDGE_LEAD_S
    return [STEP_PRE_S] + [first + k * UI_S for k in range(len(EDGE_SEQUENCE))]


def input_pwl(bits, delay_s, edge_s=15e-12):
    """PWL of one driver input: its value before the step, then bits[k] from edge_times_s()[k] + delay."""
    level = bits[0]
    points = ["0 0"] + ([f"{static.T_RAMP_S * 1e12:g}p {{vdd}}"] if level else [])
    for t, bit in zip(edge_times_s(), bits[1:]):
        if bit != level:
            a, b = ("{vdd}", "0") if level else ("0", "{vdd}")
            points.append(f"{(t + delay_s) * 1e12:.3f}p {a} {(t + delay_s + edge_s) * 1e12:.3f}p {b}")
            level = bit
    return " ".join(points)


def step_deck(rails, t_end, v_cm):
    """txdrv, pads, channel ladder and receiver at code 8 rails; every data input from a kit buffer (real
    edges) fed through 100 Ohm by a PWL that steps from symbol 0 to symbol 3 at STEP_PRE_S, then carries
    EDGE_SEQUENCE (post lanes one UI later); static codes from kit tie cells."""
    symbols = (0, 3) + EDGE_SEQUENCE
    lines = ["step response: txdrv, pads, channel and receiver", ".include header.spice", ".include cells.spice",
             wscale_param(), f".include {ROOT / WIRING[0]}", f".include {ROOT / WIRING[1]}",
             static.ramp("vdd", "vdd", "{vdd}"), static.ramp("vddb", "vddb", "{vdd}"),
             static.ramp("v_vs", "s_vs", f"{rails['vs']:.6f}"), "r_vs s_vs vs 0.1", "c_vs vs 0 {200p*cscale}",
             static.ramp("v_vrp", "s_vrp", f"{rails['vrp']:.6f}"), "r_vrp s_vrp vrp 20",
             static.ramp("v_vrn", "s_vrn", f"{rails['vrn']:.6f}"), "r_vrn s_vrn vrn 20",
             wire("vs"), wire("vrp"), wire("vrn")]
    for net in ("mm", "mmb", "ml", "mlb", "pm", "pmb", "pl", "plb"):
        delay = UI_S if net.startswith("p") else 0.0
        bits = [(s >> 1 if net[1] == "m" else s & 1) ^ net.endswith("b") for s in symbols]
        pwl = input_pwl(bits, delay)
        lines += [f"v_{net} s_{net} 0 pwl({pwl})", f"r_{net} s_{net} in_{net} 100",
                  f"xb_{net} 0 vddb in_{net} {net} BUFx2_ASAP7_75t_L", wire(net), wire(f"in_{net}")]
    for net in ("tu0", "tu1", "tu2", "tu3", "tu4", "td0", "td1", "td2", "td3", "td4", "de0", "de1", "idle"):
        lines += [lane.tie(net, 0), wire(net)]
    rest = channel_rest(v_cm)
    lines += [f".ic v(xch.{n})={v:.6f}" for n, v in rest.items()]
    lines += [f".ic v({n})={v_cm:.6f}" for n in ("padp", "padn", "rxp", "rxn", "corep", "coren")]
    lines += [txdrv_instance(), *receiver("channel"), static.OPTIONS, ".option klu",
              ".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
              f"tran 0.5p {t_end * 1e12:.1f}p 0 {STEP_MAX_S * 1e12:g}p uic",
              "wrdata step.dat v(rxp) v(rxn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_free_step(t_s, v, t_step_s, ratio, settled_v):
    """The receiver's step response with the start-up ramp's tail taken out.

    The run ramps from 0 into symbol 0 (a differential step of L0) and steps at t_step to symbol 3 (a step of
    L3 - L0). Where the channel is linear, v(t) = r S(t) + S(t - t_step), with S the 0-to-3 step response and
    r = L0 / (L3 - L0) from the static levels; so, from the end backwards,
        S(tau) = v(t_step + tau) - r S(t_step + tau),
    with S beyond the record taken as its last value moving to settled_v (L3 - L0) as 1/sqrt(t).
    Returns S on t_s - t_step from 0.1 ns before the step."""
    t_s = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    dt = 0.5e-12
    tau = np.arange(0.0, t_s[-1] - t_step_s + dt / 2, dt)
    raw = np.interp(t_step_s + tau, t_s, v)
    s = np.zeros_like(tau)
    end = tau[-1]
    a = np.sqrt(end / (t_step_s + end))
    s[-1] = (raw[-1] - ratio * settled_v * (1 - a)) / (1 + ratio * a)      # S(end) holds its own extrapolation
    for k in range(tau.size - 2, -1, -1):
        u = t_step_s + tau[k]
        if u <= end:
            later = np.interp(u, tau[k + 1:], s[k + 1:])
        else:
            later = settled_v + (s[-1] - settled_v) * np.sqrt(end / u)
        s[k] = raw[k] - ratio * later
    before = np.arange(-0.1e-9, 0.0, dt)
    pre = np.interp(t_step_s + before, t_s, v) - ratio * np.interp(t_step_s + before, tau, s)
    return np.concatenate([before, tau]), np.concatenate([pre, s])


def causal_step(t_s, s_v, swing_v):
    """The step record held at its value one UI before it first reaches STEP_ARRIVAL of swing_v: what the
    record shows earlier is the start-up's echo, not the step's (the ramp's wave returns from the
    receiver's pads and the driver after a round trip of the channel, about 0.6 ns, and the ramp is not a
    scaled symbol step, so ramp_free_step leaves it). Returns (S_v, the window's time, the largest
    excursion it removed)."""
    t_s, s_v = np.asarray(t_s, dtype=float), np.asarray(s_v, dtype=float)
    reached = np.nonzero(s_v >= STEP_ARRIVAL * swing_v)[0]
    if reached.size == 0 or t_s[reached[0]] - UI_S <= t_s[0]:
        raise BenchError("step response: the step does not arrive inside its record")
    t_w = t_s[reached[0]] - UI_S
    held = np.interp(t_w, t_s, s_v)
    early = t_s < t_w
    out = np.where(early, held, s_v)
    return out, t_w, float(np.abs(s_v[early] - held).max()) if early.any() else 0.0


def step_record(t, v, rx_levels):
    """The step's part of the step run's receiver waveform v(t) (to STEP_PRE_S + STEP_POST_S; the edge
    sequence follows it), the start-up ramp taken out: (t_s from the inputs' step, S_v)."""
    l0, l3 = rx_levels[0], rx_levels[3]
    mine = t <= STEP_PRE_S + STEP_POST_S
    return ramp_free_step(t[mine], v[mine], STEP_PRE_S, l0 / (l3 - l0), l3 - l0)


def step_response(folder, rails, rx_levels, v_cm):
    """The 0-to-3 step at the receiver, code 8 rails, and the edge sequence's record after it:
    (t_s from the inputs' step, S_v, edges) with edges {t_s, v, symbols, edges_s} on the same time axis;
    rx_levels: the static differential levels at the receiver (symbols 0..3) on the same rails."""
    sub = ngrun.beside(folder, "step")
    t_record = STEP_PRE_S + STEP_POST_S
    t_end = edge_times_s()[-1] + EDGE_TAIL_S
    try:
        ngrun.run(step_deck(rails, t_end, v_cm), sub)
        t, col = static.read_table(sub / "step.dat", ["v(rxp)", "v(rxn)"])
    except ngrun.SpiceError as error:
        raise BenchError(f"step response: {error}") from None
    if t[-1] < t_end * 0.999:
        raise BenchError(f"step response: the run ended at {t[-1] * 1e9:.3f} ns")
    v = col["v(rxp)"] - col["v(rxn)"]
    t_s, s_v = step_record(t, v, rx_levels)
    arrived = np.interp(EDGE_LEAD_S, t_s, s_v) / s_v[-1]
    if arrived > EDGE_ARRIVED:
        raise BenchError(f"step response: the step reaches {arrived:.1%} of its final value within {EDGE_LEAD_S * 1e9:.2f} ns, "
                         f"so the edge sequence reaches the step's record")
    return t_s, s_v, edge_record(t, v)


def edge_record(t, v):
    """The edge sequence's part of the step run's receiver waveform v(t), on the step record's time axis:
    {t_s, v, symbols, edges_s} for pulse.edge_delays_s."""
    later = t > STEP_PRE_S + STEP_POST_S
    return {"t_s": t[later] - STEP_PRE_S, "v": v[later], "symbols": (3,) + EDGE_SEQUENCE,
            "edges_s": np.array(edge_times_s()) - STEP_PRE_S}


def channel_dc_error_pct(folder):
    """The DC channel against the ladder: both between 50 Ohm Thevenin sources (+-0.1 V) and the receiver,
    at DC (.op of linear parts only: it converges at every temperature); |difference| of the receiver's
    level in per cent."""
    rx = {}
    for name in ("channel", "channel_dc"):
        deck = "\n".join([f"channel at DC: {name}", f".include {ROOT / WIRING[1]}", "vp sp 0 0.1", "vn sn 0 -0.1",
                          "rsp sp padp 50", "rsn sn padn 50", f"xch padp padn rxp rxn {name}",
                          f"crxp rxp 0 {RX_PAD_F}", f"crxn rxn 0 {RX_PAD_F}", f"rterm rxp rxn {RX_TERM_OHM}",
                          ".control", "op", "let d = v(rxp) - v(rxn)", 'echo "rx_v = $&d"', ".endc", ".end"]) + "\n"
        sub = folder / f"dc_{name}"
        sub.mkdir(parents=True, exist_ok=True)
        try:
            _, figures = ngrun.run(deck, sub)
        except ngrun.SpiceError as error:
            raise BenchError(f"channel at DC: {error}") from None
        if "rx_v" not in figures:
            raise BenchError(f"channel at DC ({name}): no receiver level printed")
        rx[name] = figures["rx_v"]
    return levels.agreement_pct(rx["channel_dc"], rx["channel"], "channel at DC")


# e. block decks of the other cells

def adapted_deck(name):
    """A block deck's text; mux41_edge also prints the four UI widths it measures (uiw); sacmp_offset runs
    its first search alone (pad P straight: offset_v), a quarter of its run."""
    path = ROOT / "benches" / "blocks" / f"{name}.sp"
    if not path.exists():
        raise BenchError(f"no block deck {path.relative_to(ROOT)}")
    text, found = re.subn(r"(?m)^\.param\s+wscale\s*=\s*\S+[ \t]*$", wscale_param(), path.read_text())
    if found != 1:
        raise BenchError(f"{name}.sp sets wscale {found} times (once is needed: the run's wire-load scale replaces it)")
    if name == "mux41_edge":
        if "let uiw = vector(4)" not in text or not re.search(r"(?m)^print mux41_edge_ps", text):
            raise BenchError("mux41_edge.sp no longer measures its UI widths as uiw")
        widths = "".join(f"let ui{k}_s = uiw[{k}]\n" for k in range(4))
        text = re.sub(r"(?m)^print mux41_edge_ps", widths.replace("\\", "\\\\") + "print ui0_s ui1_s ui2_s ui3_s mux41_edge_ps", text)
    if name == "sacmp_offset":
        text, found = re.subn(r"(?m)^let searches = 4$", "let searches = 1", text)
        if found != 1:
            raise BenchError("sacmp_offset.sp sets its searches (let searches = 4) " + f"{found} times, not once")
    return text


def block_figures(folder, name, cells):
    """Run one block deck in its own sub-folder; the figures it must print (BLOCK_DECKS)."""
    text = adapted_deck(name)
    used = set(re.findall(r"\b(\w+_ASAP7_75t_\w+)\b", text))
    lacking = sorted(used - set(cells))
    if lacking:
        raise BenchError(f"{name}.sp uses kit cells that the bench's cell list lacks: {', '.join(lacking)}")
    sub = ngrun.beside(folder, name)
    (sub / f"{name}.sp").write_text(text)
    try:
        _, figures = ngrun.run(sub / f"{name}.sp", sub)
    except ngrun.SpiceError as error:
        raise BenchError(f"{name}: {error}") from None
    missing = [k for k in BLOCK_DECKS[name] if k not in figures]
    if missing:
        raise BenchError(f"{name}: the deck printed no {', '.join(missing)}")
    return {k: figures[k] for k in BLOCK_DECKS[name]}


# f. the block-figures table

def by_symbol(rows, cases, trim_up, trim_dn):
    """The rows of symbols 0..3 at the trims given, from rows run in the order of cases."""
    by_case = dict(zip(cases, rows))
    try:
        return [by_case[(k, trim_up, trim_dn)] for k in range(4)]
    except KeyError as error:
        raise BenchError(f"no static state {error} among those run") from None


def outer_rows(row3, full_row, vs_ratio):
    """A table row of a code solved at symbol 3 alone (OUTER_CASES), for the swing trim's training there:
    symbol 0 is symbol 3 mirrored (pad P's level is pad N's of symbol 3; the two sides are one circuit),
    the inner levels lie 1/3 and 2/3 of the way between (not solved: the swing trim reads only the outer
    levels), and the trims' change per unit is full_row's (a code solved in full) scaled by vs_ratio."""
    p3, n3, rx3 = row3["p"], row3["n"], row3["rx"]
    p = [n3 + (p3 - n3) * k / 3 for k in range(4)]
    n = [p3 + (n3 - p3) * k / 3 for k in range(4)]
    out = {"p_v": p, "n_v": n, "rx_v": [-rx3 + 2 * rx3 * k / 3 for k in range(4)]}
    for key in ("dp_dtu", "dn_dtu", "dp_dtd", "dn_dtd"):
        out[key] = [v * vs_ratio for v in full_row[key]]
    return out


def level_table(rails_by_code, rows_by_code, outer_codes=()):
    """[levels] of the table from the static rows at each code: LEVEL_CASES order, or OUTER_CASES for the
    codes of outer_codes (outer_rows, from the first code solved in full)."""
    if not set(outer_codes) <= set(rails_by_code) or not set(rails_by_code) - set(outer_codes):
        raise BenchError(f"level table: codes {sorted(rails_by_code)} with outer-only codes {sorted(outer_codes)}")
    codes = sorted(rails_by_code)
    out = {"codes": codes, "vs_v": [rails_by_code[c]["vs"] for c in codes]}
    keys = ("p_v", "n_v", "rx_v", "dp_dtu", "dn_dtu", "dp_dtd", "dn_dtd")
    by_code = {}
    for code in (c for c in codes if c not in outer_codes):
        by_code[code] = full_levels(code, rows_by_code[code])
    full = min(by_code)
    for code in outer_codes:
        by_code[code] = outer_rows(rows_by_code[code][0], by_code[full],
                                   rails_by_code[code]["vs"] / rails_by_code[full]["vs"])
    for key in keys:
        out[key] = [by_code[c][key] for c in codes]
    out["fine"] = [0] * len(codes)
    out["trim_min"], out["trim_max"] = TRIM_MIN, TRIM_MAX
    return out


def full_levels(code, rows):
    """One code's table row from its static rows in LEVEL_CASES order."""
    by_case = dict(zip(LEVEL_CASES, rows))
    base = [by_case[(k, 0, 0)] for k in range(4)]
    out = {"p_v": [r["p"] for r in base], "n_v": [r["n"] for r in base], "rx_v": [r["rx"] for r in base]}
    for trim, case in (("tu", lambda k: (k, TRIM_MOVE, 0)), ("td", lambda k: (k, 0, TRIM_MOVE))):
        for pad in ("p", "n"):
            row = [0.0, 0.0, 0.0, 0.0]   # symbols 0 and 3: every trim leg equals the main legs there
            for sym in (1, 2):
                row[sym] = levels.per_unit(by_case[case(sym)][pad], base[sym][pad], TRIM_MOVE,
                                           f"d{pad}/d{trim} symbol {sym} code {code}")
            out[f"d{pad}_dt{trim[1]}"] = row
    return out


def sreg_figures(rails):
    """[sreg] of the table: the V_ref tap that the swing trim measures, from the regulators' operating
    point at code 8, and the fine step."""
    if "vrtap" not in rails:
        raise BenchError("sreg: the regulators' operating point has no vrtap (sreg's V_ref tap, which the "
                         "swing trim measures): the node is not in the regulators' result")
    return {"vrtap_v": rails["vrtap"], "fine_step": FINE_STEP}


def toml_value(x):
    if isinstance(x, (list, tuple)):
        return "[" + ", ".join(toml_value(v) for v in x) + "]"
    if isinstance(x, int):
        return str(x)
    if isinstance(x, str):
        return f'"{x}"'
    return f"{x:.7g}" if "e" in f"{x:.7g}" or "." in f"{x:.7g}" else f"{x:.7g}.0"


def table_text(corner, level_tab, dac, comparator, regulators, sreg, head):
    lines = [*(f"# {h}" for h in head), f'corner = "{corner}"', "", "[levels]"]
    lines += [f"{k} = {toml_value(v)}" for k, v in level_tab.items()]
    lines += ["", "[dac]", *(f"{k} = {toml_value(v)}" for k, v in dac.items())]
    lines += ["", "[comparator]", *(f"{k} = {toml_value(v)}" for k, v in comparator.items())]
    lines += ["", "[regulators]", *(f"{k} = {toml_value(v)}" for k, v in regulators.items())]
    lines += ["", "[deemph]", f"step = {toml_value(DEEMPH_STEP)}"]
    lines += ["", "[sreg]", *(f"{k} = {toml_value(v)}" for k, v in sreg.items())]
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)                       # the table must read back
    return text


# g. training

TRAIN_KEYS = ("trim_up", "trim_dn", "swing_fine", "swing_lim", "train_us", "trained", "trim_oor", "reg_timeout")


def train(folder, table_path, codes=(), name="train"):
    """benches/logic.py --train on the table: {'trim_up', 'trim_dn', 'swing_fine', 'train_us', 'trained', ...}
    at code 8; with codes, a retraining at each after it (a swing write each), their codes and flags in
    by_code {code: {...}}."""
    logic = ROOT / "benches" / "logic.py"
    if not logic.exists():
        raise BenchError("no benches/logic.py (the logic's training bench)")
    out = folder / f"{name}.json"
    out.unlink(missing_ok=True)
    extra = ["--codes", *(str(c) for c in codes)] if codes else []
    done = subprocess.run([sys.executable, str(logic), "--train", str(table_path), "--json", str(out),
                           "--folder", str(folder / name), *extra], capture_output=True, text=True, cwd=ROOT)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"training: benches/logic.py exited {done.returncode}: "
                         f"{(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    try:
        result = json.loads(out.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"training: can't read {out}: {error}") from None
    for key in TRAIN_KEYS:
        if key not in result:
            raise BenchError(f"training: {out.name} has no {key}")
    by_code = result.get("by_code", {})
    if codes and sorted(by_code) != sorted({str(c) for c in (NOMINAL, *codes)}):
        raise BenchError(f"training: {out.name} has codes {sorted(by_code)}, asked for {sorted(codes)} after 8")
    if not result["trained"]:
        result["train_us"] = train_limit_us()
    return result


def fine_of(trained, code):
    """The swing_fine that training ended with at a swing code."""
    return int(trained["swing_fine"] if code == NOMINAL else trained["by_code"][str(code)]["swing_fine"])


# h. the codes found

RAIL_MARGIN_V = 60e-3               # V_rp and V_rn stay this far under VDD


def codes_of(trained):
    """(swing_fine, trim_up, trim_dn) that training ended with at code 8."""
    return int(trained["swing_fine"]), int(trained["trim_up"]), int(trained["trim_dn"])


def corner_vdd(folder):
    """VDD of the corner, from the run's header."""
    return regop.supply(folder)


def at_codes(folder, code, fine, trim_up, trim_dn):
    """The regulators at (code, swing_fine) and the four symbols' static levels at the trims there:
    (rails, {'vs', 'vrp', 'vrn', ...} nodes, [rows of symbols 0..3])."""
    rails, nodes = regulator_op(folder, code, lane.FIRST_LOADS_A, fine)
    cases = symbol_cases(trim_up, trim_dn)
    rows = static_levels(folder, f"at_c{code}_f{fine}", {code: rails}, cases)[code]
    return rails, nodes, by_symbol(rows, cases, trim_up, trim_dn)


def span_error(after, tab, trained, fine_step=FINE_STEP):
    """The pads' span Vdiff(3) - Vdiff(0) at the codes found against the plant's at swing_fine (the table's
    fine-0 span x (1 + fine_step x swing_fine), the trims at 0: they move the inner levels alone), in
    steps of swing_fine."""
    i = tab["codes"].index(NOMINAL)
    p, n = tab["p_v"][i], tab["n_v"][i]
    plant = ((p[3] - n[3]) - (p[0] - n[0])) * (1 + fine_step * trained["swing_fine"])
    found = (after[3]["p"] - after[3]["n"]) - (after[0]["p"] - after[0]["n"])
    return (found / plant - 1) / fine_step


def codes_found(folder, corner, tab, blocks, head, trained):
    """The regulators and the four symbols' static levels at the codes training found at code 8. Where the
    pads' span there lies more than 3/4 of a step of swing_fine off the plant's (the driver's gain moves
    with V_s, which a table row at swing_fine 0 can't show), the logic's second correction is reproduced:
    the table gains a code-8 row at that swing_fine from these transistor levels and the logic trains
    again on it, and the levels are solved again at any codes that moved. Returns (trained, (rails, nodes,
    rows), the first span error in steps, (swing_fine of the second row,) or ())."""
    found = at_codes(folder, NOMINAL, *codes_of(trained))
    error = span_error(found[2], tab, trained)
    if abs(error) <= 0.75 or trained["swing_fine"] == 0:
        return trained, found, error, ()
    first = int(trained["swing_fine"])
    table2 = Path(folder) / f"blocks_{corner}_f{first}.toml"
    table2.write_text(table_text(corner, with_row(tab, found[0], found[2], trained), *blocks, head))
    again = train(folder, table2, (), "train2")
    if codes_of(again) != codes_of(trained):
        found = at_codes(folder, NOMINAL, *codes_of(again))
    merged = {**trained, **{k: again[k] for k in TRAIN_KEYS if k != "train_us"}}
    merged["by_code"] = {**trained.get("by_code", {}), str(NOMINAL): {k: again[k] for k in TRAIN_KEYS if k != "train_us"}}
    return merged, found, error, (first,)


def with_row(tab, rails, after, trained):
    """The table with a second code-8 row at the swing_fine found: the transistors' V_s and levels there,
    the inner levels less the trims' change (the trims per unit scaled by V_s from the fine-0 row)."""
    i = tab["codes"].index(NOMINAL)
    if tab["fine"][i] != 0 or tab["codes"].count(NOMINAL) != 1:
        raise BenchError("level table: code 8 must have one row, at swing_fine 0, before a second is added")
    fine, tu, td = int(trained["swing_fine"]), int(trained["trim_up"]), int(trained["trim_dn"])
    if fine == 0:
        raise BenchError("level table: the second code-8 row would repeat swing_fine 0")
    ratio = rails["vs"] / tab["vs_v"][i]
    row = {"p_v": [r["p"] - (tu * tab["dp_dtu"][i][k] + td * tab["dp_dtd"][i][k]) * ratio for k, r in enumerate(after)],
           "n_v": [r["n"] - (tu * tab["dn_dtu"][i][k] + td * tab["dn_dtd"][i][k]) * ratio for k, r in enumerate(after)]}
    gain = (after[3]["rx"] - after[0]["rx"]) / ((after[3]["p"] - after[3]["n"]) - (after[0]["p"] - after[0]["n"]))
    row["rx_v"] = [r["rx"] - gain * ((r["p"] - p) - (r["n"] - n)) for r, p, n in zip(after, row["p_v"], row["n_v"])]
    for key in ("dp_dtu", "dn_dtu", "dp_dtd", "dn_dtd"):
        row[key] = [v * ratio for v in tab[key][i]]
    row.update(vs_v=rails["vs"], fine=fine)
    out = {k: (list(v) if isinstance(v, list) else v) for k, v in tab.items()}
    j = i + 1 if fine > 0 else i
    for key in ("codes", "vs_v", "fine", "p_v", "n_v", "rx_v", "dp_dtu", "dn_dtu", "dp_dtd", "dn_dtd"):
        out[key].insert(j, NOMINAL if key == "codes" else row[key])
    return out


def train_limit_us():
    """The simulated time the logic's training bench waits for trained before it gives up: the time
    reported for a training that did not finish (it fails the train_time row)."""
    path = ROOT / "benches" / "logic" / "test_tx_digital.py"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"training: can't read {path}: {error}") from None
    limit = re.search(r"(?m)^TRAIN_LIMIT_US\s*=\s*([\d.]+)\s*$", text)
    wait = re.search(r"wait_done\(dut, limit_us \+ ([\d.]+)\)", text)
    if not (limit and wait):
        raise BenchError(f"training: {path.name} no longer shows TRAIN_LIMIT_US and its wait")
    return float(limit[1]) + float(wait[1])


# the bench

class Steps:
    """Runs the bench's steps in order, each timed in CPU seconds (this process and its ngspice and
    logic subprocesses); a step that fails is recorded and the steps that need it are not run."""

    def __init__(self):
        self.cpu = {}
        self.problems = []

    def __call__(self, name, fn, *args, needs=()):
        lacking = [n for n in needs if n is None]
        if lacking:
            self.problems.append(f"{name}: not run, a step it needs failed")
            return None
        start = cpu_children_s() + cpu_self_s()
        try:
            return fn(*args)
        except (BenchError, levels.LevelError, ngrun.SpiceError, OSError, ValueError) as error:
            self.problems.append(f"{name}: {error}")
            return None
        finally:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu_children_s() + cpu_self_s() - start


def regulator_ops(folder, codes=CODES):
    """{code: (rails, nodes)} at swing_fine 0 (regulator_op)."""
    return {code: regulator_op(folder, code, lane.FIRST_LOADS_A) for code in codes}


def regulators_all(folder, codes=CODES):
    return {code: op[0] for code, op in regulator_ops(folder, codes).items()}


def comparator_figures(folder, cells):
    offset = block_figures(folder, "sacmp_offset", cells)
    decide = block_figures(folder, "sacmp_decide", cells)
    return {"offset_v": offset["offset_v"], "noise_v": decide["noise_v"], "t_decide_s": decide["t_decide_s"]}


DAC_CODES = (0, 128, 255)          # the ends, and the major carry against the line through them
DAC_VS_V = 1.2 * 0.25 / 0.9565     # V_s of code 15, as vrefdac_static


def dac_deck(code):
    """vrefdac at one code on V_s (sreg's output resistance), its code pins from kit buffers fed by bench
    sources through 1 kOhm, its output into sacmp's reference input (comparator in reset), as
    vrefdac_static loads it: an op deck for benches/regop.py's temperature sweep."""
    lines = [f"vrefdac at code {code}", ".include header.spice", ".include cells.spice", wscale_param(),
             "vdd vdd 0 {vdd}", f"vvs vsrc 0 {DAC_VS_V:.6f}", "rvs vsrc vs 0.5", "cvs vs 0 {200p*cscale}", wire("vs")]
    for k in range(DAC_BITS):
        level = "{vdd}" if code >> k & 1 else "0"
        lines += [f"v_c{k} s_c{k} 0 {level}", f"r_c{k} s_c{k} in_c{k} 1k",
                  f"xb_c{k} 0 vdd in_c{k} code{k} BUFx2_ASAP7_75t_L", wire(f"in_c{k}"), wire(f"code{k}")]
    lines += ["xd vs " + " ".join(f"code{k}" for k in range(DAC_BITS)) + " vdd out vdd 0 vrefdac", wire("out"),
              "vpad pad 0 0.13", "rpp pad padp 50", "rpn pad padn 50", "vtp tp 0 0.1193", "rvt tp vrtap 240k",
              "xc padp padn vrtap out 0 0 0 0 vdd cmpout vdd 0 sacmp", wire("cmpout"), ".control", "op", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_fractions(codes, v_out, v_s):
    """frac0 and frac_step (vrefdac_static's: the line through codes 0 and 2**bits - 1, over V_s) from
    the outputs at codes run; every code's output off that line by less than one lsb."""
    top = 2 ** DAC_BITS - 1
    by_code = {c: (v / vs) for c, v, vs in zip(codes, v_out, v_s)}
    if 0 not in by_code or top not in by_code:
        raise BenchError(f"dac: codes 0 and {top} are both needed, ran {sorted(by_code)}")
    frac0, frac_step = by_code[0], (by_code[top] - by_code[0]) / top
    if not frac_step > 0:
        raise BenchError(f"dac: the output falls from code 0 to {top}")
    for c, f in by_code.items():
        if abs(f - frac0 - c * frac_step) > frac_step:
            raise BenchError(f"dac: code {c} lies {(f - frac0) / frac_step - c:+.2f} lsb off the line")
    return frac0, frac_step


def dac_figures(folder, cells):
    """frac0 and frac_step from the operating points at DAC_CODES."""
    lacking = sorted({"BUFx2_ASAP7_75t_L", "vrefdac", "sacmp"} - set(cells))
    if lacking:
        raise BenchError(f"dac: the bench's cell list lacks {', '.join(lacking)}")
    temp = regop.temperature(folder)
    out, vs = [], []
    for code in DAC_CODES:
        try:
            nodes = regop.solve(folder, f"dac_c{code}", dac_deck(code), temp, klu=True)
        except ngrun.SpiceError as error:
            raise BenchError(f"dac at code {code}: {error}") from None
        if "out" not in nodes or "vs" not in nodes:
            raise BenchError(f"dac at code {code}: the sweep wrote no out or vs")
        out.append(nodes["out"])
        vs.append(nodes["vs"])
    frac0, frac_step = dac_fractions(DAC_CODES, out, vs)
    return {"frac0": frac0, "frac_step": frac_step, "bits": DAC_BITS}


def regulator_times(folder, cells):
    return block_figures(folder, "reg_settle", cells)


def ui_widths(folder, cells):
    f = block_figures(folder, "mux41_edge", cells)
    widths = [f[f"ui{k}_s"] for k in range(4)]
    if not all(0.5 * UI_S < w < 1.5 * UI_S for w in widths):
        raise BenchError(f"mux41_edge: UI widths {widths} are not near {UI_S * 1e12:.3f} ps")
    return widths


def link_model(t_s, step_v, widths, rx_levels, deemph=0, edges=None, eye_levels=None):
    """The model's eyes and width from the step: the six edge classes' delays fitted to the edge sequence on
    the step run's own levels rx_levels (trims 0); the step held before it arrives (causal_step) and its
    tail carried on to their static swing and counted as ISI; the eyes on eye_levels (the levels at the
    trim codes the lane uses; rx_levels if None)."""
    from model import eye, pulse
    try:
        delays = None
        if edges is not None:
            step = pulse.step_from_record(t_s, step_v)
            delays = pulse.edge_delays_s(step, edges["t_s"], edges["v"], edges["symbols"], edges["edges_s"], rx_levels)
        levels_v = rx_levels if eye_levels is None else eye_levels
        causal, t_window, removed = causal_step(t_s, step_v, rx_levels[3] - rx_levels[0])
        result = eye.link(t_s, causal, widths, levels_v, deemph, kind="step", delays_s=delays,
                          settled_v=rx_levels[3] - rx_levels[0])
    except Exception as error:         # the model's own input checks (MeasureError) and any slip in it
        raise BenchError(f"model: {type(error).__name__}: {error}") from None
    result["edge_delays_s"] = delays
    result["levels_v"] = np.asarray(levels_v, dtype=float)
    result["step_window_s"], result["step_echo_v"] = t_window, removed
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--table", help="also write the block-figures table here, codes 0, 8, 15 (typical corner only)")
    parser.add_argument("--deemph", type=int, default=0, choices=range(4),
                        help="de-emphasis code of the model's eyes (the lane's, when the lane runs this bench)")
    parser.add_argument("--wscale", type=float, default=1.0,
                        help="wire-load scale of every deck of the run (2 in the wire-load study)")
    parser.add_argument("--lane", action="store_true",
                        help="the lane's part only: swing code 8 alone, no zout, no rlm at the codes found")
    args = parser.parse_args()
    global WSCALE
    if not args.wscale > 0:
        sys.exit(f"model: --wscale {args.wscale} is not a positive scale")
    WSCALE = args.wscale
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "model" / args.corner)
    if args.table and args.corner != "tt":
        sys.exit("model: --table writes the typical table: run it at --corner tt")
    if args.table and args.lane:
        sys.exit("model: --table needs every code: run it without --lane")
    codes = (NOMINAL,) if args.lane else CODES
    level_codes = CODES if args.table else (NOMINAL,)
    cells = bench_cells()
    try:
        ngrun.prepare(folder, args.corner, cells)
    except (ngrun.SpiceError, OSError) as error:
        sys.exit(f"model: {error}")
    run = Steps()
    print(f"# model bench at {args.corner}: transistor block runs, then the model and training", flush=True)
    if WSCALE != 1:
        say("wscale", WSCALE, "g")

    # a. regulators at codes 0, 8, 15, swing_fine 0
    ops = run("regulators", regulator_ops, folder, codes)
    rails = {code: op[0] for code, op in ops.items()} if ops else None
    if rails:
        for code, r in rails.items():
            for n in lane.REG_RAILS:
                say(f"{n}_c{code}_f0_mv", r[n] * 1e3, ".2f")

    # b. static levels at swing_fine 0: code 8 in full; codes 0 and 15 (the swing trim's training there,
    # for zout at their codes) at symbol 3 alone, unless the table wants them in full
    outer_codes = () if args.table or args.lane else tuple(c for c in codes if c != NOMINAL)
    level_rails = {c: rails[c] for c in (*level_codes, *outer_codes)} if rails else None
    cases = {c: (OUTER_CASES if c in outer_codes else LEVEL_CASES) for c in (*level_codes, *outer_codes)}
    rows = run("static levels", static_levels, folder, "levels", level_rails, cases, needs=(rails,))
    rx8 = None
    if rows:
        sym = {code: by_symbol(rows[code], LEVEL_CASES, 0, 0) for code in level_codes}
        rx8 = [r["rx"] for r in sym[NOMINAL]]
        for code in level_codes:
            print(f"# code {code}, swing_fine 0: receiver levels " + ", ".join(f"{r['rx'] * 1e3:.2f}" for r in sym[code]) +
                  f" mV; V_s current, static mean {np.mean([r['i_vs'] for r in sym[code]]) * 1e3:.3f} mA")
        swing0 = run("swing at swing_fine 0", levels.swing, rx8)
        if swing0 is not None:
            say("swing_f0_mvppd", swing0 * 1e3, ".2f")
        pre = run("rlm before trim", levels.rlm, rx8)
        if pre is not None:
            say("rlm_pretrim", pre, ".4f")
    dc_err = run("channel at DC", channel_dc_error_pct, folder)
    if dc_err is not None:
        say("channel_dc_error_pct", dc_err, ".4f")
        if dc_err > 0.5:
            run.problems.append(f"channel at DC: the DC channel differs from the ladder by {dc_err:.3f} % (> 0.5 %)")

    # c. block decks
    widths = run("mux41_edge", ui_widths, folder, cells)
    if widths:
        print("# quarter-phase UI widths (mux41_edge): " + ", ".join(f"{w * 1e12:.2f}" for w in widths) + " ps")
    regs = run("reg_settle", regulator_times, folder, cells)
    comp = run("sacmp", comparator_figures, folder, cells)
    dac = run("dac", dac_figures, folder, cells)
    if regs:
        say("t_vs_rdy_us", regs["t_vs_rdy_s"] * 1e6, ".3f")
        say("t_vr_rdy_us", regs["t_vr_rdy_s"] * 1e6, ".3f")
    if comp:
        say("cmp_offset_mv", comp["offset_v"] * 1e3, ".3f")
        say("cmp_noise_mv", comp["noise_v"] * 1e3, ".3f")
        say("cmp_decide_ps", comp["t_decide_s"] * 1e12, ".1f")
    if dac:
        say("dac_frac0", dac["frac0"], ".5f")
        say("dac_frac_step", dac["frac_step"], ".6g")

    # d. the block-figures table
    table_path = None
    tab = run("level table", level_table, level_rails, rows, outer_codes, needs=(rails, rows))
    sreg = run("sreg", sreg_figures, rails[NOMINAL], needs=(rails,)) if rails else None
    if sreg:
        say("vrtap_mv", sreg["vrtap_v"] * 1e3, ".3f")
    head = [f"Block figures at {args.corner}: generated by benches/model.py from transistor block runs "
            f"(schematic); do not edit."]
    if tab and regs and comp and dac and sreg:
        text = run("table", table_text, args.corner, tab, dac, comp, regs, sreg, head)
        if text:
            table_path = folder / f"blocks_{args.corner}.toml"
            table_path.write_text(text)
            if args.table:
                committed = ["Generated by `make blocktable` (benches/model.py --table) from the model bench's "
                             "block runs at tt; do not edit."]
                Path(args.table).write_text(table_text(args.corner, tab, dac, comp, regs, sreg, committed))
    else:
        run.problems.append("table: not written, a block figure it needs is missing")

    # e. training: code 8, then a swing write to each other code and its retraining
    other_codes = tuple(c for c in codes if c != NOMINAL)
    trained = run("training", train, folder, table_path, other_codes, needs=(table_path,))

    # f. the regulators and static levels at the codes found at code 8, the logic's second correction
    # of swing_fine reproduced where the pads' span lands off the plant's
    settled = run("codes found", codes_found, folder, args.corner, tab, (dac, comp, regs, sreg), head, trained,
                  needs=(trained, tab))
    found = None
    if settled:
        trained, found, error, second = settled
        say("span_error_steps", error, ".3f")
        if second:
            print(f"# the pads' span at swing_fine {second[0]} lay {error:+.2f} steps off the plant's: the table gained "
                  f"a code-8 row there and the logic trained again on it (swing_fine {trained['swing_fine']})")
    if trained:
        say("train_us", trained["train_us"], ".3f")
        say("trim_up", trained["trim_up"], "d")
        say("trim_dn", trained["trim_dn"], "d")
        say("swing_fine", trained["swing_fine"], "d")
        for flag in ("trained", "trim_oor", "swing_lim", "reg_timeout"):
            say(flag, int(bool(trained[flag])), "d")
        if not trained["trained"]:
            print("# training did not finish: train_us is the logic's time limit; the rows at the codes it ended with")
    after = found[2] if found else None
    rails_found = {NOMINAL: found[0]} if found else {}
    nodes_found = {NOMINAL: found[1]} if found else {}
    if found:
        rx = [r["rx"] for r in after]
        swing_v = run("swing", levels.swing, rx)
        if swing_v is not None:
            say("swing_mvppd", swing_v * 1e3, ".2f")
        if not args.lane:
            value = run("rlm", levels.rlm, rx)
            if value is not None:
                say("rlm", value, ".4f")
    else:
        run.problems.append("swing and rlm: not run, the training or the regulators at its codes failed")

    # g. the regulators at the other codes' swing_fine, zout at codes 0, 8, 15, and the rails' headroom
    if trained and not args.lane:
        for code in other_codes:
            fine = fine_of(trained, code)
            if fine == 0:             # step a's solve at this code
                r = ops[code] if ops else None
            else:
                r = run(f"regulators at code {code}", regulator_op, folder, code, lane.FIRST_LOADS_A, fine)
            if r:
                rails_found[code], nodes_found[code] = r
                say(f"swing_fine_c{code}", fine_of(trained, code), "d")
    if not args.lane:
        at_found = {c: rails_found[c] for c in codes} if set(codes) <= set(rails_found) else None
        z = run("zout", zout, folder, at_found, needs=(at_found,))
        if z:
            for (code, side), ohm in z.items():
                say("zout_ohm", ohm, ".3f")
            for (code, side), ohm in z.items():
                say(f"zout_{side}_c{code}_ohm", ohm, ".3f")
    vdd = run("vdd", corner_vdd, folder)
    if vdd:
        for code, r in sorted(rails_found.items()):
            say(f"vs_c{code}_mv", r["vs"] * 1e3, ".2f")
            for n in ("vrp", "vrn"):
                say(f"{n}_c{code}_mv", r[n] * 1e3, ".2f")
                say(f"{n}_headroom_c{code}_mv", (vdd - RAIL_MARGIN_V - r[n]) * 1e3, ".1f")
            for n in ("vs_rdy", "vr_rdy"):        # the regulators' ready outputs there: a low one would stall training
                if n in nodes_found.get(code, {}):
                    say(f"{n}_c{code}_v", nodes_found[code][n], ".3f")

    # h. the step response at code 8 at the codes found
    v_cm = (after[0]["p"] + after[0]["n"]) / 2 if after else None
    step = run("step response", step_response, folder, found[0] if found else None, [r["rx"] for r in after] if after else None,
               v_cm, needs=(found,))
    if step:
        t_step, s_step, edges = step
        rest = float(np.max(np.abs(s_step[t_step < 0.2e-9])))
        say("step_rest_mv", rest * 1e3, ".3f")         # before the step reaches the receiver: the start-up's residue
        say("step_final_mv", s_step[-1] * 1e3, ".2f")
        if rest > STEP_REST_MAX_V:
            run.problems.append(f"step response: {rest * 1e3:.2f} mV before the step arrives (start-up not removed)")

    # i. the model on the levels at the codes found
    if step and widths and after:
        rx_found = [r["rx"] for r in after]
        result = run("model", link_model, t_step, s_step, widths, rx_found, args.deemph, edges, rx_found)
        if result:
            for k, level in enumerate(result["levels_v"]):
                say(f"model_level{k}_mv", level * 1e3, ".4f")
            for (a, b), tau in zip(EDGE_CLASSES, result["edge_delays_s"] if result["edge_delays_s"] is not None else []):
                say(f"edge_delay_{a}{b}_ps", tau * 1e12, ".2f")
            for k, name in enumerate(("lower", "middle", "upper")):
                say(f"eye_model_{name}_mv", result["eye_v"][k] * 1e3, ".2f")
                say(f"eye_pd_{name}_mv", result["eye_pd_v"][k] * 1e3, ".2f")
            say("eye_width_ui", result["eye_width_ui"], ".4f")
            static = rx_found[3] - rx_found[0]
            say("step_static_mv", static * 1e3, ".2f")
            say("step_record_short_pct", (1 - result["step_final_v"] / static) * 100, ".2f")
            say("step_carried_ns", result["tail_end_s"] * 1e9, ".2f")      # the record and its tail, to 0.5 % of the static swing
            say("step_window_ns", result["step_window_s"] * 1e9, ".3f")
            say("step_echo_mv", result["step_echo_v"] * 1e3, ".3f")        # the start-up's echo held out before the window
            print(f"# worst eye at 1e-12: {result['eye_width_worst']} (model, an estimate)")
    else:
        run.problems.append("model: not run, the step response, the UI widths or the levels at the codes found are missing")
    if args.lane:
        print("# --lane: code 8 alone; no zout, no rlm")

    for name, seconds in run.cpu.items():
        print(f"# cpu {name}: {seconds:.1f} s")
    say("cpu_s", sum(run.cpu.values()), ".1f")
    if run.problems:
        for p in run.problems:
            print(f"model: {p}", file=sys.stderr)
        sys.exit(f"model: {len(run.problems)} steps failed or not run; the first: {run.problems[0]}")


if __name__ == "__main__":
    main()
