"""The lane bench: PRBS7 through the transistor lane, pads, channel and bench receiver at one corner.

Signoff runs it as the command bench `lane` (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works
in $SIGNOFF_DIR); by hand, `python3 benches/lane.py --corner tt [--plot doc/plots/eye_tt.png]`.

Steps:
0. The model bench (benches/model.py --lane) in a sub-folder at the same corner: the block runs the lane
   needs, the model's eye heights for this lane's pattern and de-emphasis, and the trim codes that the
   logic (tx_seq in Icarus) finds on the model; the lane then runs with those codes.
1. Data-mode operating point of the regulators: the regulators alone at first-guess loads give the
   rails; the driver alone (drvsel, drvin, predrivers, legs, pads, channel, receiver) then carries PRBS7
   at 12.8 GBd on bench rails held at those values, started from ramped supplies, and its mean currents
   from V_s, V_rp and V_rn are the data-mode loads; the regulators' DC run at those loads gives the
   operating point of every node of sreg and rreg.
2. The transient: bench quarter-phase clocks (3.2 GHz) and the PRBS7 pattern, both through kit cells
   (real source impedance and edges), rst_n released by the bench so clkdiv starts sclk; the data are
   launched into mux84 from PWL sources through kit inverters, as the logic would. The run starts from
   an operating point in which .ic holds every node: the regulators' and the trim cells' at their
   data-mode DC values, every other node at 0 V (a 2 fs run of the deck lists them); with uic the
   devices' internal nodes started at 0 V and their charges' jump at the first step kicked the
   regulators' loops (doc/failures.md, Lane). It warms up, then counts.
3. The receiver (benches/rx.py): each symbol's centre phase, slicing, PRBS7 alignment, bit errors, eye
   heights; energy per bit of the lane from one bench VDD source and of each supply group (sreg with
   iref, rreg, clocks, data path, trim loop) from its own source, and the charge each regulated rail's
   bypass gave up over the counted window; hand-off margins of the main and post lanes, retime and mux84
   inputs.
4. Energy against DC: each rail's mean load over the counted window, summed from its devices' currents
   in the transient; the regulators' DC deck with the trim loop's cells at those loads; sreg's group
   (with iref) and rreg's, each with its rails' bypass charge, within 5 % of their DC supply currents,
   the trim group (en_trim low) within 0.1 uA of its leakage, or the bench fails after printing every
   figure (after a static or idle start the comparison is printed, not held). The clock and data
   groups switch capacitance and have no DC counterpart.
   `cpu_s` is the CPU time of all ngspice runs of the bench, the model bench's included, and cpu_model_s,
   cpu_regop_s (step 1) and cpu_lane_s (the transient) its parts;
   `eye_error_pct` is the model's worst eye height against the transistors', in % of the transistors'.

With --start static or idle the step into data is the run's subject: step 1 solves the regulators with
the driver holding symbol 0 (in idle for idle); the data sources hold it for 80 symbols (idle at 1 from
a PWL through a kit buffer), then PRBS7 starts (idle falls at the same time); counting starts when the
first PRBS7 frame reaches the receiver by the bench's timing. It prints, besides the figures above, the
PRBS7 symbols sent before the first counted one, each rail's drift over the 16 UI before the step and its
droop after it (largest excursion below its mean over the 8 UI before the step, up to the window's end).
--wscale scales every wire load of the run, the model bench's decks included.

Prints `name = number` figures; exits non-zero, with the reason, on a missing netlist, a failed or
aborted ngspice run, a result it can't read, or a supply group off its DC current.
"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402
import rx     # noqa: E402
import regop   # noqa: E402
import static  # noqa: E402

ROOT = ngrun.ROOT
UI = rx.UI_S
T_CK = 4 * UI                      # 3.2 GHz quarter-phase clocks
T_SCLK = 8 * UI                    # 1.6 GHz
LEAF_BLOCKS = ["clkbuf", "clkdiv", "mux84", "retime", "mux41", "drvsel", "drvin", "predrv", "drv", "pad", "sreg", "rreg",
               "sacmp", "vrefdac"]
KIT_CELLS = ["BUFx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L",
             "INVx2_ASAP7_75t_L"]
REG_NETS = ("vs", "vrp", "vrn", "vref", "ib_r")   # nets between the regulators and the driver, inside tx_lane
REG_PINS = ("iref", "rext", "vrtap", "en_sreg", "en_rreg", "s0", "s1", "s2", "s3", "f0", "f1", "f2", "f3", "f4",
            "vs_rdy", "vr_rdy")   # the bench's nets at the
                                   # regulators' pins: set too, or the regulators start from a reference at 0 V
WIRING = ["circuits/txdrv.sp", "circuits/tx_lane.sp", "circuits/channel.sp"]

# The bench's settings, stated: codes, reference, receiver, run length.
SWING_CODE = 8                     # nominal: 250 mVppd at the receiver (D5)
SWING_FINE = 0                     # sreg's fine swing code, -16..15 (1 % of V_s a step); the logic trains it
TRIM_UP = TRIM_DN = 0              # until the logic's codes are known (step 0)
DEEMPH = 1                         # de-emphasis 1/24 of the driver: opens the middle eye from 28.4 to 34.6 mV at tt
IREF_A = 60e-6
REXT_OHM = 5.00e3
RX_TERM_OHM = 100.0
RX_PAD_F = 150e-15                 # matching pad capacitance, bench side, no spread
CLOCK_EDGE_S = 15e-12
T_RESET_S = 0.15e-9                # rst_n released here: clkdiv raises sclk on the 3rd ck0 edge after (~1.0 ns)
FIRST_DATA_S = 2.0e-9 - 3 * UI     # the first data reach the pads ~0.45 ns after sclk's first rise (~1.0 ns) at tt;
                                   # whole UIs off 2.0 ns keep the counted symbols at the fold's phases
CHANNEL_UI = 4                     # the channel's 0.30 ns (3.9 UI)
WARMUP_SYMBOLS = 32                # at the receiver, after the first data arrive there
COUNT_SYMBOLS = 127                # one whole PRBS7 period of symbols: 254 bits
TAIL_UI = 2                        # run on past the counted window: the fold and eye plot's next UI
LAUNCH_AFTER_CK0_S = 2 * UI        # the logic's data change 2 UI after the ck0 rise that sclk follows: 100 ps
                                   # after sclk's rise at tt (sclk lags ck0 by 56 ps), mid-way in mux84's window
T_MAX_STEP_S = 2e-12               # the transient's largest step: 3 and 4 ps abort at ff_cold
SPICE_OPTIONS = ["abstol=1e-10"]   # abstol 100 pA (default 1 pA): ~15 Newton iterations a step on ASAP7 otherwise
DRIVER_OPTIONS = ["klu"]           # the driver alone only: under KLU the lane's transient stalls in its first clock edges
PHASES = 64
STARTS = ("data", "static", "idle")
STATIC_SYMBOL = 0                  # the held symbol of a static or idle start: the first that training holds
STEP_FRAME = 10                    # a static or idle start's first PRBS7 frame: 80 symbols held (6.1 ns) first;
                                   # V_s still moves 2 mV in 8 UI at 3.6 ns of the data start at tt
DROOP_SETTLED_UI = 8               # a rail's settled value: its mean over the 8 UI before the step


def fail(message):
    sys.exit(f"lane: {message}")


def bench_corner():
    parser = argparse.ArgumentParser(description="PRBS7 through the transistor lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="write a PNG of the eye here")
    parser.add_argument("--wscale", type=float, default=1.0,
                        help="wire-load scale of every deck of the run, the model bench's included (2 in the wire-load study)")
    parser.add_argument("--max-step", type=float, default=T_MAX_STEP_S, help="the transient's largest step (s)")
    parser.add_argument("--option", action="append", help="a .option of the transients in place of the bench's own")
    parser.add_argument("--start", choices=STARTS, default="data",
                        help="data: PRBS7 from the start; static: a held symbol, then PRBS7; idle: electrical idle, "
                             "then idle released as PRBS7 starts")
    return parser.parse_args()


def code_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


CODE_SOURCE_OHM = 1e3               # a register output's impedance


def static_input(net, bit):
    """A static input: the bench's VDD or ground through a register's output impedance, and the net's wire load."""
    return [f"rcode_{net} {'vddb' if bit else '0'} {net} {CODE_SOURCE_OHM:g}", f"Cw_{net} {net} 0 {{0.15f*cscale*wscale}}"]


def tie(net, bit):
    """A kit tie cell on net (the model bench's step deck, the regulators' DC deck)."""
    cell = "TIEHIx1_ASAP7_75t_L" if bit else "TIELOx1_ASAP7_75t_L"
    return f"xtie_{net} 0 vddb {net} {cell}"


def static_codes(ties=False, idle=0, idle_lines=None, swing_fine=SWING_FINE):
    """Static code inputs: swing, fine swing, trims, de-emphasis, idle, enables; with ties, from kit tie
    cells (the regulators' DC deck: its operating point converges from them where resistor-fed inputs
    stall at iref, doc/failures.md, Lane bench); idle_lines in place of idle's static input."""
    if not -16 <= swing_fine <= 15:
        fail(f"swing_fine {swing_fine} is outside -16..15")
    source = (lambda net, bit: [tie(net, bit)]) if ties else static_input
    lines = []
    for k, b in enumerate(code_bits(SWING_CODE, 4)):
        lines += source(f"s{k}", b)
    for k, b in enumerate(code_bits(swing_fine & 0x1F, 5)):
        lines += source(f"f{k}", b)
    for k, b in enumerate(code_bits(TRIM_UP & 0x1F, 5)):
        lines += source(f"tu{k}", b)
    for k, b in enumerate(code_bits(TRIM_DN & 0x1F, 5)):
        lines += source(f"td{k}", b)
    for k, b in enumerate(code_bits(DEEMPH, 2)):
        lines += source(f"de{k}", b)
    lines += (idle_lines or source("idle", idle)) + source("en_sreg", 1) + source("en_rreg", 1)
    return lines


def supplies(wscale):
    """The bench's own VDD (tie cells, bench buffers), iref and R_ext."""
    return [
        f".param wscale={wscale}",
        "vddb vddb 0 {vdd}",
        "* bench reference: iref into sreg (an ideal source with 10 MOhm beside it), R_ext to ground, no spread",
        f"iiref vddb iref {IREF_A}", "riref vddb iref 10meg",
        f"rrext rext 0 {REXT_OHM}",
        "Cw_iref iref 0 {0.15f*cscale*wscale}", "Cw_rext rext 0 {0.15f*cscale*wscale}"]


GROUPS = ("sreg", "rreg", "clk", "data", "trim")       # the lane's VDD pins, one a supply group

# the trim loop's inputs as the logic holds them in data mode: en_trim low, the comparator on sreg's tap
# (cmp_sel 2) with its clock low, the DAC at a code (its string is cut, so any)
TRIM_HELD = {"en_trim": 0, "cmp_sel0": 0, "cmp_sel1": 1, "cmp_swap": 0, "cmp_clk": 0, **{f"dac{k}": 0 for k in range(8)}}
TRIM_PINS = tuple(TRIM_HELD) + ("cmp_out",)
TRIM_NETS = ("dacout",)                        # between vrefdac and sacmp, inside tx_lane


def trim_inputs(ties=False):
    """The trim loop's inputs in data mode: en_trim from a kit tie cell; the others as the other static
    codes (ties in the regulators' DC deck)."""
    source = (lambda net, bit: [tie(net, bit)]) if ties else static_input
    lines = [tie("en_trim", TRIM_HELD["en_trim"]), "Cw_en_trim en_trim 0 {0.15f*cscale*wscale}"]
    for net, bit in TRIM_HELD.items():
        if net != "en_trim":
            lines += source(net, bit)
    return lines + ["xcmpo 0 vddb cmp_out cmp_out_b INVx2_ASAP7_75t_L", "Cw_cmp_out cmp_out 0 {0.15f*cscale*wscale}"]


def group_supplies():
    """One bench VDD source (the total) feeding a 0 V source a supply group (each group's current)."""
    return ["vdd vdd 0 {vdd}", *(f"vg_{g} vdd vdd_{g} 0" for g in GROUPS)]


def receiver(wscale):
    """Channel to the bench receiver: pads of 150 fF (no spread), 100 Ohm termination; port wire loads."""
    return [
        "xch padp padn rxp rxn channel",
        f"crxp rxp 0 {RX_PAD_F}", f"crxn rxn 0 {RX_PAD_F}", f"rterm rxp rxn {RX_TERM_OHM}",
        *(f"Cw_{n} {n} 0 {{0.15f*cscale*wscale}}" for n in ("padp", "padn"))]


def spice_options(options):
    return [f".option {o}" for o in options]


# First-guess loads of the regulators (they set the rails only; the regulators hold their rails over
# load): the driver's V_s current and the predrivers' rail currents in data mode at tt.
FIRST_LOADS_A = {"vs": 1.7e-3, "vrp": 130e-6, "vrn": 94e-6}
DRIVER_SYMBOLS = 32                # the driver's data-mode run: PRBS7 symbols, the last DRIVER_COUNT averaged
DRIVER_COUNT = 24
DRIVER_T0_S = 0.3e-9               # first symbol, after the ramped supplies settle
DRIVER_MAX_STEP_S = 2e-12          # 4 ps aborts at ff_cold (timestep too small at padp)
STATIC_LEAK_A = 5e-6               # a held symbol: the predriver rails carry leakage alone, either way (-0.39 uA
                                   # on V_rp at tt); one flowing back is taken as no load


def symbol_pwl(values, t0, edge=10e-12):
    """PWL of a bit per UI from t0 (0 before), at VDD levels."""
    points = ["0 0"]
    level = 0
    for n, bit in enumerate(values):
        t = t0 + n * UI
        v = "{vdd}" if bit else "0"
        if bit != level:
            points.append(f"{t*1e12:.3f}p {'0' if bit else '{vdd}'} {(t + edge)*1e12:.3f}p {v}")
            level = bit
    return " ".join(points)


def driver_tran_deck(rails, wscale, options, symbol=None, idle=0):
    """The driver alone in data mode: PRBS7 symbols through kit buffers (as the 4:1 muxes drive it) on
    bench rails held at the regulators' values, from ramped supplies; mean currents from V_s, V_rp, V_rn.
    With symbol, that symbol held instead of PRBS7; idle sets the driver's idle input."""
    levels = rx.gray_levels(rx.prbs7(2 * DRIVER_SYMBOLS))
    if symbol is not None:
        levels = np.full(DRIVER_SYMBOLS, symbol)
    m = [int(x >> 1) for x in levels]
    l = [int(x & 1) for x in levels]
    bits = {"mm": m, "ml": l, "pm": [0] + m[:-1], "pl": [0] + l[:-1]}
    lines = ["driver in data mode", ".include header.spice", ".include cells.spice",
             f".include {ROOT / WIRING[0]}", f".include {ROOT / WIRING[2]}", supplies(wscale)[0],
             static.ramp("vddb", "vddb", "{vdd}"), static.ramp("vdd", "vdd", "{vdd}"), *receiver(wscale),
             *static_codes(idle=idle)]
    lines += [static.ramp(f"vrail_{n}", n, f"{v:.6f}") for n, v in rails.items()]
    for name, values in bits.items():
        for suffix, vals in (("", values), ("b", [1 - v for v in values])):
            net = name + suffix
            lines += [f"vsrc_{net} src_{net} 0 pwl({symbol_pwl(vals, DRIVER_T0_S)})", f"rsrc_{net} src_{net} in_{net} 100",
                      f"xbuf_{net} 0 vddb in_{net} {net} BUFx4_ASAP7_75t_L", f"Cw_{net} {net} 0 {{0.15f*cscale*wscale}}"]
    lines += ["xtxdrv mm mmb ml mlb pm pmb pl plb tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle",
              "+ corep coren vs vrp vrn vdd 0 txdrv", "xpadp padp corep 0 pad", "xpadn padn coren 0 pad",
              "Cw_corep corep 0 {0.15f*cscale*wscale}", "Cw_coren coren 0 {0.15f*cscale*wscale}"]
    t1 = DRIVER_T0_S + DRIVER_SYMBOLS * UI
    t0 = t1 - DRIVER_COUNT * UI
    lines += spice_options([*options, *DRIVER_OPTIONS])
    lines += [f".meas tran i_{n} avg i(vrail_{n}) from={t0*1e12:.1f}p to={t1*1e12:.1f}p" for n in rails]
    lines += [f".tran 0.5p {t1*1e12:.1f}p 0 {DRIVER_MAX_STEP_S*1e12:g}p uic", ".end"]
    return "\n".join(lines) + "\n"


def reg_body(rails, loads, wscale, swing_fine=SWING_FINE, trim=False):
    """The regulators at their data-mode loads, each a resistor at its rail's voltage; vrtap into its
    wire load (sacmp's input is off while the driver carries data). With trim, the trim loop's cells as
    the lane holds them in data mode, on vrtap and V_s, their pad inputs on 50 Ohm."""
    lines = [*supplies(wscale), *group_supplies(), *static_codes(ties=True, swing_fine=swing_fine),
             "xsreg iref rext s0 s1 s2 s3 f0 f1 f2 f3 f4 en_sreg vref vrtap vs ib_r vs_rdy vdd_sreg 0 sreg",
             "Cw_vrtap vrtap 0 {0.15f*cscale*wscale}",
             "xrreg ib_r vref vs en_rreg vrn vrp vr_rdy vdd_rreg 0 rreg",
             *(f"rload_{n} {n} 0 {rails[n] / loads[n]:.4f}" for n in REG_RAILS if loads[n] > 0),
             "cl_rdy1 vs_rdy 0 0.5f", "cl_rdy2 vr_rdy 0 0.5f"]
    if trim:
        lines += [*trim_inputs(ties=True), "rpad_p padp 0 50", "rpad_n padn 0 50",
                  "xdac vs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en_trim dacout vdd_trim 0 vrefdac",
                  "xsacmp padp padn vrtap dacout cmp_sel0 cmp_sel1 cmp_swap cmp_clk en_trim cmp_out vdd_trim 0 sacmp",
                  "Cw_dacout dacout 0 {0.15f*cscale*wscale}"]
    return lines


REG_DC_OPTIONS = ".option pivrel=0.1"   # the default 1e-3 lost the 25 C point at code 15 (ss, iref's node): doc/failures.md
REG_DC_FROM_ZERO = ".option gminsteps=0"  # from 0 V, source stepping at once: gmin stepping fails at ss and ff first


def reg_dc_deck(rails, loads, wscale, swing_fine=SWING_FINE, start=None, trim=False, stepping=True):
    """A DC deck (op) of the regulators at their data-mode loads; benches/regop.py runs it as a
    temperature sweep. start: where its 25 C point starts (reg_start); without it, from 0 V by source
    stepping at once, or (stepping False) by ngspice's own order, gmin stepping first. trim: the trim
    loop's cells too (reg_body). The sweep's raw file keeps each group's supply current, i(vg_<group>)."""
    lines = ["regulators at the data-mode load", ".include header.spice", ".include cells.spice",
             *reg_body(rails, loads, wscale, swing_fine, trim), REG_DC_OPTIONS,
             *(reg_start(start, swing_fine) if start is not None else [REG_DC_FROM_ZERO] * stepping),
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CODE_NETS = ("s0", "s1", "s2", "s3", "f0", "f1", "f2", "f3", "f4")   # sreg's code pins; sreg.sp names each complement <pin>b


def reg_start(start, swing_fine=SWING_FINE):
    """.nodeset lines of the regulators' DC deck from start, {node: volts} at the 25 C point of a solved
    sweep at the same corner and swing code (regop.start_point), usually swing_fine 0: every node of sreg,
    rreg and their pins, the code pins and sreg's complements of them set to this deck's codes at the
    start's enable level. Newton's first try at 25 C fails from 0 V (gmin and source stepping follow, and
    at ss_cold, code 8, swing_fine +2 they fail) and from a start whose complement of a code bit sits at
    the other rail; from this start it converges (doc/failures.md, Model bench)."""
    high = start.get("en_sreg")
    if high is None or not 0.3 < high < 1.2:
        raise ValueError(f"regulator start: its enable level {high} is not a supply's")
    bits = dict(zip(CODE_NETS, code_bits(SWING_CODE, 4) + code_bits(swing_fine & 0x1F, 5)))
    nodes = {n: v for n, v in start.items() if n.startswith(("xsreg.", "xrreg.")) or n in REG_NETS + REG_PINS}
    for net, bit in bits.items():
        if f"xsreg.{net}b" not in nodes:
            raise ValueError(f"regulator start: no xsreg.{net}b (sreg's complement of {net}) in the start")
        nodes[net], nodes[f"xsreg.{net}b"] = high * bit, high * (1 - bit)
    lacking = [n for n in REG_NETS if n not in nodes]
    if lacking:
        raise ValueError(f"regulator start: no {', '.join(lacking)} in the start")
    return [f".nodeset v({n})={v:.9g}" for n, v in sorted(nodes.items())]


REG_RAILS = ("vs", "vrp", "vrn")


def run_beside(folder, name, deck, what):
    """Run a deck in a sub-folder of the bench's run folder, with the same header and cells."""
    try:
        return ngrun.run(deck, ngrun.beside(folder, name))
    except ngrun.SpiceError as error:
        fail(f"{what}: {error}")


def regulators(folder, name, rails, loads, wscale, swing_fine=SWING_FINE, start=None, trim=False):
    """The regulators' DC operating point at loads: {node: volts} of every node of sreg and rreg (and of
    the bench's nets at their pins, vrtap among them), by benches/regop.py's temperature sweep from 25 C
    to the corner's (ngspice's op of this deck fails at -40 C); start: the raw file of a sweep at the same
    corner and swing code that the sweep starts from (reg_start). With trim, the trim loop's cells' nodes too."""
    try:
        first = regop.start_point(start) if start is not None else None
        nodes = regop.solve(folder, name, reg_dc_deck(rails, loads, wscale, swing_fine, first, trim),
                            regop.temperature(folder))
    except (ngrun.SpiceError, ValueError) as error:
        fail(f"regulator operating point: {error}")
    inside = ("xsreg.", "xrreg.") + (("xsacmp.", "xdac.") if trim else ())
    nodes = {n: v for n, v in nodes.items() if n.startswith(inside) or n in REG_NETS + REG_PINS + TRIM_NETS * trim}
    if not all(n in nodes for n in REG_NETS + REG_PINS):
        fail("the regulators' operating point lacks one of " + ", ".join(REG_NETS + REG_PINS))
    return nodes


SUPPLY_NETS = ("vdd", "vddb", *(f"vdd_{g}" for g in GROUPS))


def lane_ics(nodes, vdd):
    """The regulators' nodes as the lane names them (the bench's nets at their pins stay top level), and
    the supply nets: uic takes an unlisted node as 0 V for the capacitors on it (those to VDD too)."""
    ics = {(n if n in REG_PINS else "xlane." + n): v for n, v in nodes.items()}
    ics.update({n: vdd for n in SUPPLY_NETS})
    return ics


def driver_loads(folder, rails, wscale, options, symbol=None, idle=0):
    """The driver's mean currents from V_s, V_rp and V_rn in data mode (or holding symbol, or in idle),
    on rails held at rails."""
    mode = "data mode" if symbol is None else ("idle" if idle else f"symbol {symbol} held")
    _, figures = run_beside(folder, "drv", driver_tran_deck(rails, wscale, options, symbol, idle), f"driver in {mode}")
    loads = {}
    for n in REG_RAILS:
        if f"i_{n}" not in figures:
            fail(f"driver in {mode}: no mean current from {n}")
        loads[n] = -figures[f"i_{n}"]
    low = 1e-6 if symbol is None else -STATIC_LEAK_A
    if not 0.2e-3 < loads["vs"] < 10e-3 or not all(low < loads[n] < 5e-3 for n in ("vrp", "vrn")):
        fail(f"the driver's loads in {mode} {loads} are not a driver's")
    if symbol is not None:
        print(f"# driver in {mode}: V_rp {loads['vrp']*1e6:.3f} uA, V_rn {loads['vrn']*1e6:.3f} uA (leakage)")
        loads.update({n: max(loads[n], 0.0) for n in ("vrp", "vrn")})
    return loads


def regulator_op(folder, wscale, options, vdd, symbol=None, idle=0, swing_fine=SWING_FINE):
    """The regulators' data-mode operating point: rails from first-guess loads, the driver's data-mode
    loads on those rails, then the regulators at those loads, the first started from the model run's
    solution at swing code 8, swing_fine 0, the second from the first. Returns (loads, {node: volts} of
    the lane). With symbol (and idle), the operating point with the driver holding that symbol (in idle)."""
    first = regulators(folder, "reg0", RAILS_V, FIRST_LOADS_A, wscale, swing_fine, folder / "model" / "reg_c8" / regop.RAW)
    rails = {n: first[n] for n in REG_RAILS}
    loads = driver_loads(folder, rails, wscale, options, symbol, idle)
    return loads, lane_ics(regulators(folder, "reg", rails, loads, wscale, swing_fine, folder / "reg0" / regop.RAW,
                                      trim=True), vdd)


RAILS_V = {"vs": 0.258, "vrp": 0.46, "vrn": 0.40}      # where the first-guess loads are taken as resistors


def data_pwl(bits_per_sclk, n_periods, t0, edge=10e-12):
    """PWL sources of the 16 flop inputs: the value for sclk period j (j >= 1) is set at t0 + j*T_SCLK
    by an edge of 10 ps from the value before it; period 0's value holds from the start."""
    pwl = {}
    for lane in range(16):
        level = ["0" if frame[lane] else "{vdd}" for frame in bits_per_sclk[:n_periods]]   # the kit inverter inverts
        points = [f"0 {level[0]}"]
        for j in range(1, n_periods):
            if level[j] != level[j - 1]:
                t = t0 + j * T_SCLK
                points.append(f"{t*1e12:.3f}p {level[j - 1]} {(t + edge)*1e12:.3f}p {level[j]}")
        pwl[lane] = " ".join(points)
    return pwl


def static_frame(symbol):
    """One sclk period's 16 bits (dm0..dm7, dl0..dl7) holding symbol."""
    return [symbol >> 1] * 8 + [symbol & 1] * 8


def pattern(n_symbols):
    """PRBS7 levels and, per sclk period, the 16 bits (dm0..dm7, dl0..dl7) that carry them."""
    levels = rx.gray_levels(rx.prbs7(2 * n_symbols))
    frames = []
    for j in range(n_symbols // 8):
        sym = levels[8 * j: 8 * j + 8]
        frames.append([int(s >> 1) for s in sym] + [int(s & 1) for s in sym])
    return levels, frames


def idle_source(t_release, edge=10e-12):
    """The driver's idle input held at 1, released at t_release: a PWL through 100 Ohm into a kit buffer."""
    return [f"vsrc_idle src_idle 0 pwl(0 {{vdd}} {t_release*1e12:.3f}p {{vdd}} {(t_release + edge)*1e12:.3f}p 0)",
            "rsrc_idle src_idle in_idle 100", "xbuf_idle 0 vddb in_idle idle BUFx2_ASAP7_75t_L",
            "Cw_idle idle 0 {0.15f*cscale*wscale}"]


def lane_deck(ics, t_end, wscale, frames, options=SPICE_OPTIONS, max_step=T_MAX_STEP_S, idle_release=None,
              swing_fine=SWING_FINE, rail_loads=None, uic=True):
    idle = idle_source(idle_release) if idle_release is not None else None
    lines = ["pam4tx lane: PRBS7 through the transistor lane, pads and channel", ".include header.spice",
             ".include cells.spice", *(f".include {ROOT / w}" for w in WIRING), *supplies(wscale), *group_supplies(),
             *receiver(wscale), *static_codes(idle_lines=idle, swing_fine=swing_fine), *trim_inputs()]
    # quarter-phase clocks: PULSE through 100 Ohm into kit buffers (real edges and source impedance)
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = k * UI
        lines += [f"vsrc_{name} src_{name} 0 pulse(0 {{vdd}} {delay*1e12:.4f}p {CLOCK_EDGE_S*1e12}p {CLOCK_EDGE_S*1e12}p "
                  f"{(T_CK/2 - CLOCK_EDGE_S)*1e12:.4f}p {T_CK*1e12:.4f}p)",
                  f"rsrc_{name} src_{name} in_{name} 100", f"xbuf_{name} 0 vddb in_{name} {name} BUFx4_ASAP7_75t_L",
                  f"Cw_{name} {name} 0 {{0.15f*cscale*wscale}}"]
    lines += [f"vsrc_rst src_rst 0 pwl(0 0 {T_RESET_S*1e12:.1f}p 0 {(T_RESET_S + 20e-12)*1e12:.1f}p {{vdd}})",
              "rsrc_rst src_rst in_rst 100", "xbuf_rst 0 vddb in_rst rst_n BUFx2_ASAP7_75t_L",
              "Cw_rst_n rst_n 0 {0.15f*cscale*wscale}"]
    # the logic's outputs: one sclk period a frame, through 100 Ohm into kit inverters (real edges and
    # source impedance), changing LAUNCH_AFTER_CK0_S after the odd ck0 rises, which sclk follows
    pwl = data_pwl(frames, len(frames), LAUNCH_AFTER_CK0_S - T_CK)
    names = [f"dm{k}" for k in range(8)] + [f"dl{k}" for k in range(8)]
    for lane, name in enumerate(names):
        lines += [f"vsrc_{name} src_{name} 0 pwl({pwl[lane]})", f"rsrc_{name} src_{name} in_{name} 100",
                  f"xob_{name} 0 vddb in_{name} {name} INVx2_ASAP7_75t_L",
                  f"Cw_{name} {name} 0 {{0.15f*cscale*wscale}}"]
    lines += ["xlane dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7",
              "+ ck0 ck90 ck180 ck270 rst_n s0 s1 s2 s3 f0 f1 f2 f3 f4 tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle",
              "+ en_sreg en_rreg iref rext vrtap padp padn sclk sclkb wclk vs_rdy vr_rdy",
              "+ " + " ".join(TRIM_PINS),
              "+ " + " ".join(f"vdd_{g}" for g in GROUPS) + " 0 tx_lane",
              *(f"Cw_{n} {n} 0 {{0.15f*cscale*wscale}}" for n in ("sclk", "sclkb", "wclk", "vrtap")),
              "xwclk 0 vddb wclk wclk_b INVx2_ASAP7_75t_L", "xsclkb 0 vddb sclkb sclkb_b INVx2_ASAP7_75t_L", "cl_rdy1 vs_rdy 0 0.5f", "cl_rdy2 vr_rdy 0 0.5f"]
    # the regulators start at their data-mode operating point; every other node starts at 0 and settles in
    # warm-up (the lane's own DC solution is not found at -40 C): with every node held by .ic (uic False)
    # the operating point solves only the devices' internal nodes
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(ics.items())]
    probes = ["v(rxp)", "v(rxn)", "v(xlane.vs)", "v(xlane.vrp)", "v(xlane.vrn)", "i(vdd)",
              *(f"i(vg_{g})" for g in GROUPS), "v(sclk)",
              *(f"v(xlane.{n}{k})" for n in ("mm", "ml", "om", "ol", "lm", "ll", "p", "q") for k in range(4)),
              *(f"v(xlane.{r}.r{k})" for r in ("xrtm", "xrtl") for k in (1, 2, 3)),
              *(f"v(dm{k})" for k in range(8)), *(f"v(dl{k})" for k in range(8)), *(["v(idle)"] if idle else [])]
    lines += spice_options(options)
    # each rail's load in the lane (rail_load_terms): the sum of its device currents, column load_<rail>
    terms = rail_loads or {}
    save = ["save all " + " ".join(v for n in terms for v, _ in terms[n])] if terms else []
    sums = [f"let load_{n} = {f'load_{n} + ' if k else ''}{f:g}*{v}" for n in terms for k, (v, f) in enumerate(terms[n])]
    probes += [f"load_{n}" for n in terms]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option noinit", *save,
              f"tran 0.5p {t_end*1e12:.1f}p 0 {max_step*1e12:g}p{' uic' * uic}", *sums, f"wrdata lane.dat {' '.join(probes)}",
              "rusage traniter tranpoints accept rejected trantime", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def subckt_lines(text, name):
    """The device lines of subcircuit name in a netlist text, continuations joined, comments dropped."""
    block = re.search(rf"(?msi)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not block:
        raise rx.MeasureError(f"rail loads: no subcircuit {name}")
    joined = re.sub(r"\n\+", " ", block[0])
    return [line.split(";")[0].split() for line in joined.splitlines()[1:-1]
            if line.strip() and not line.lstrip().startswith("*")]


def rail_load_terms(cells, txdrv):
    """The lane's load on each regulated rail as (vector, factor) terms whose sum is the current that
    the rail gives: V_s, the current in the resistor on every pull-up leg's source (drv); V_rp and V_rn,
    minus ids x m of every predriver PMOS whose source is on the rail (ids is per unit, negative as the
    rail sources it). cells: the netlist holding drv and predrv; txdrv: circuits/txdrv.sp's text."""
    drv = subckt_lines(cells, "drv")
    terms = {"vs": [], "vrp": [], "vrn": []}
    for words in drv:
        if words[0][0].lower() == "n" and words[1].lower() == "vs":
            source = words[3].lower()
            found = [w for w in drv if w[0][0].lower() == "r" and source in (w[1].lower(), w[2].lower())]
            if len(found) != 1:
                raise rx.MeasureError(f"rail loads: drv's pull-up {words[0]} has {len(found)} resistors on its source")
            sign = 1 if found[0][1].lower() == source else -1          # positive from its first node
            terms["vs"].append((f"@r.xlane.xtxdrv.xdrv.{found[0][0].lower()}[i]", sign))
    predrv = subckt_lines(cells, "predrv")
    head = re.search(r"(?msi)^\.subckt\s+predrv\s+(.*?)$", re.sub(r"\n\+", " ", cells))
    ports = [w.lower() for w in head[1].split() if "=" not in w]
    defaults = dict(w.lower().split("=", 1) for w in head[1].split() if "=" in w)
    fets = []
    for words in predrv:
        if words[0][0].lower() == "n" and words[3].lower() in ("vrp", "vrn"):
            if "pmos" not in words[5].lower():
                raise rx.MeasureError(f"rail loads: predrv's {words[0]} on {words[3]} is not a PMOS")
            m = re.fullmatch(r"m=\{?(\w+)\}?", next((w for w in words if w.lower().startswith("m=")), "m=1").lower())
            fets.append((words[0].lower(), words[3].lower(), m[1]))
    for words in subckt_lines(txdrv, "txdrv"):
        if words[0][0].lower() != "x" or "predrv" not in [w.lower() for w in words]:
            continue
        at = [w.lower() for w in words].index("predrv")
        nodes = [w.lower() for w in words[1:at]]
        params = {**defaults, **dict(w.lower().split("=", 1) for w in words[at + 1:] if "=" in w)}
        if len(nodes) != len(ports):
            raise rx.MeasureError(f"rail loads: txdrv's {words[0]} has {len(nodes)} nodes for predrv's {len(ports)} ports")
        for name, rail, m in fets:
            net = nodes[ports.index(rail)]
            value = float(m) if re.fullmatch(r"[\d.]+", m) else float(params.get(m, "nan"))
            if net not in terms or not value > 0:
                raise rx.MeasureError(f"rail loads: {words[0]}.{name} on {net}, m = {m}: not a predriver on a rail")
            terms[net].append((f"@n.xlane.xtxdrv.{words[0].lower()}.{name}[ids]", -value))
    for n, found in terms.items():
        if not found:
            raise rx.MeasureError(f"rail loads: no device found on {n}")
    return terms


def group_dc_currents(folder, rails, loads, wscale, swing_fine):
    """Each DC_GROUPS group's supply current (A) in the regulators' DC deck with the trim loop's cells, at
    rails and loads (the lane's means), by regop's sweep, read as the group's source current i(vg_<group>);
    sreg's with the bench's iref, as the lane counts it. The deck runs ngspice's own stepping from 0 V: at
    ss_cold neither the lane's own operating point as a start nor source stepping at once solves it, and
    the supply currents as controlled sources' voltages left it unsolved too (doc/failures.md, Lane)."""
    try:
        nodes = regop.solve(folder, "reg_energy", reg_dc_deck(rails, loads, wscale, swing_fine, trim=True,
                                                              stepping=False), regop.temperature(folder),
                            currents=True)
    except ngrun.SpiceError as error:
        fail(f"the regulators' DC deck at the lane's loads: {error}")
    lacking = [g for g in DC_GROUPS if f"i(vg_{g})" not in nodes]
    if lacking:
        fail(f"the regulators' DC deck at the lane's loads wrote no supply current of {', '.join(lacking)}")
    amps = {g: nodes[f"i(vg_{g})"] for g in DC_GROUPS}
    amps["sreg"] += IREF_A
    return amps


def window_mean(t, y, t0, t1):
    """The mean of y over [t0, t1]."""
    return rx.energy_per_bit(t, y, 1.0, t0, t1, 1) / (t1 - t0)


GROUP_DC_PCT = 5.0                 # a group against its block's DC current at the lane's loads
TRIM_LEAK_FLOOR_A = 0.1e-6         # the trim group's current resolved in the transient: 70 nW, against ~10 uA
                                   # of vrefdac's string and ~50 uA of sacmp enabled
DC_GROUPS = {"sreg": ("vs",), "rreg": ("vrp", "vrn"), "trim": ()}     # a group's rails, their bypass added


def dc_comparison(lane_e, dc_e, floors=None):
    """{group: (lane - dc) / dc in %} and the problems: a group further than GROUP_DC_PCT % from its DC
    figure, or, where floors gives a larger one, than floors[group] (joules a bit). lane_e, dc_e: {group:
    J/bit}, each of DC_GROUPS in both, finite; a DC figure positive, or not negative where floors gives one."""
    floors = floors or {}
    diffs, problems = {}, []
    for g in DC_GROUPS:
        if g not in lane_e or g not in dc_e:
            raise rx.MeasureError(f"energy: no {'lane' if g not in lane_e else 'DC'} figure of group {g}")
        a, b = lane_e[g], dc_e[g]
        if not (np.isfinite(a) and np.isfinite(b)) or b < 0 or (b == 0 and g not in floors):
            raise rx.MeasureError(f"energy: group {g}: lane {a!r}, DC {b!r}; a finite lane and a positive DC figure are needed")
        diffs[g] = (a - b) / b * 100 if b > 0 else float("inf") * np.sign(a)
        allowed = max(GROUP_DC_PCT / 100 * b, floors.get(g, 0.0))
        if abs(a - b) > allowed:
            problems.append(f"energy: group {g} {a*1e12:.5f} pJ/b against its DC {b*1e12:.5f} pJ/b ({diffs[g]:+.2f} %; "
                            f"allowed +-{allowed*1e12:.5f} pJ/b)")
    return diffs, problems


def raw_node_names(text):
    """The node voltages named in the header of a raw file (ascii or binary), without v( ) and without
    devices' internal nodes (name#...)."""
    head = text.split("Binary:")[0].split("Values:")[0]
    if "Variables:" not in head:
        raise rx.MeasureError("node list: the raw file has no Variables section")
    names = []
    for line in head.split("Variables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[2] == "voltage":
            name = re.fullmatch(r"v\((.*)\)", words[1])
            names.append((name[1] if name else words[1]).lower())
    names = [n for n in names if "#" not in n]
    if not names:
        raise rx.MeasureError("node list: no node voltage in the raw file")
    return names


def lane_nodes(folder, deck):
    """Every node of the lane's deck, from a 2 fs run of it that writes its raw file's header."""
    listing = re.sub(r"(?ms)^\.control\s*$.*?^\.endc\s*$",
                     ".control\ntran 1f 2f 0 1f uic\nwrite nodes.raw\n.endc", deck, count=1)
    sub = ngrun.beside(folder, "nodes")
    run_beside(folder, "nodes", listing, "the lane's node list")
    try:
        return raw_node_names((sub / "nodes.raw").read_bytes().decode("latin-1"))
    except (OSError, rx.MeasureError) as error:
        fail(f"the lane's node list: {error}")


def start_ics(ics, nodes):
    """.ic of every node for a start from an operating point: the regulators' (and the trim cells') DC
    values, and 0 V for every other node, as uic would take them, bar the bench's source nodes (src_*)."""
    full = {n.lower(): v for n, v in ics.items()}
    for n in nodes:
        if n not in full and not n.startswith("src_"):
            full[n] = 0.0
    return full


def header_param(path, name):
    """A .param of the corner's header (cscale, rscale)."""
    try:
        found = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*([-+\d.eE]+)\s*$", Path(path).read_text())
    except OSError as error:
        fail(f"can't read {path}: {error}")
    if not found:
        fail(f"{path} sets no {name}")
    return float(found[1])


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def bypass_farads(cells, subckt, net, cscale):
    """The capacitance from net to vss inside subckt (its bypass; wire loads Cw_* excluded), at cscale."""
    block = re.search(rf"(?ms)^\.subckt\s+{subckt}\s.*?^\.ends", cells)
    if not block:
        fail(f"the netlist has no subcircuit {subckt}")
    total = 0.0
    for line in block[0].splitlines():
        words = line.split(";")[0].split()
        if len(words) < 4 or not words[0].lower().startswith("c") or words[0].lower().startswith("cw_"):
            continue
        if {words[1].lower(), words[2].lower()} != {net, "vss"}:
            continue
        value = 1.0
        try:
            for factor in words[3].strip("{}").split("*"):
                value *= cscale if factor.strip() == "cscale" else spice_number(factor)
        except ValueError as error:
            fail(f"{subckt}: can't read the capacitor {words[0]}: {error}")
        total += value
    if total <= 0:
        fail(f"{subckt} has no bypass capacitor on {net}")
    return total


def rail_mean(t, v, t_mid, half):
    inside = (t >= t_mid - half) & (t <= t_mid + half)
    if np.count_nonzero(inside) < 2:
        raise rx.MeasureError(f"no samples around {t_mid*1e9:.3f} ns")
    return float(np.mean(v[inside]))


def rail_droop(t, v, t_step, t1, settled_ui=DROOP_SETTLED_UI):
    """A rail's largest excursion below its settled value (its mean over settled_ui before t_step) over
    [t_step, t1], in volts: positive when the rail fell, 0 when it never went below."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise rx.MeasureError("droop: time and a finite rail of the same length are needed")
    before = (t >= t_step - settled_ui * UI) & (t < t_step)
    after = (t >= t_step) & (t <= t1)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise rx.MeasureError(f"droop: no samples before or after the step at {t_step*1e9:.3f} ns")
    return max(0.0, float(np.mean(v[before]) - v[after].min()))


def rail_drift(t, v, t0, t1):
    """A rail's change over [t0, t1]: its means over 4 UI around each end (ripple averaged out)."""
    return rail_mean(t, v, t1, 2 * UI) - rail_mean(t, v, t0, 2 * UI)


def bypass_energy(t, v, farads, volts, t0, t1, bits):
    """The charge a rail's bypass gave up over [t0, t1], as energy from a supply at volts, per bit (J):
    positive when the rail fell (the regulator drew less from VDD than its load took)."""
    if bits <= 0:
        raise rx.MeasureError("bypass: no bits counted")
    return -farads * rail_drift(t, v, t0, t1) * volts / bits


def groups_error_pct(groups, total):
    """How far the supply groups' sum is from the total, in % of the total."""
    if not total > 0:
        raise rx.MeasureError("energy: the total is not positive")
    return (sum(groups.values()) - total) / total * 100


def cpu_seconds():
    """CPU seconds of all finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_columns(path, probes):
    try:
        with open(path) as f:
            head = f.readline().split()
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        fail(f"can't read {path}: {error}")
    if data.ndim != 2 or data.shape[1] != len(probes) + 1 or data.shape[0] < 100:
        fail(f"{path}: {data.shape} values, expected time and {len(probes)} columns")
    columns = {"time": data[:, 0]}
    for k, p in enumerate(probes):
        columns[p] = data[:, k + 1]
    return columns


MODEL_BENCH = ROOT / "benches" / "model.py"
MODEL_FIGURES = ("trim_up", "trim_dn", "swing_fine", "train_us", "eye_model_lower_mv", "eye_model_middle_mv", "eye_model_upper_mv")


def model_run(folder, corner, deemph, wscale=1.0):
    """The model bench in folder/model at this corner and wire-load scale, its lane part only (--lane), its
    model eyes at the lane's de-emphasis: its figures {name: value}; fails if it fails or lacks a figure the lane uses."""
    sub = folder / "model"
    sub.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([sys.executable, str(MODEL_BENCH), "--corner", corner, "--folder", str(sub),
                           "--deemph", str(deemph), "--lane", "--wscale", f"{wscale:g}"], cwd=ROOT,
                          capture_output=True, text=True)
    (sub / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"model bench: exited {done.returncode}: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    figures = ngrun.values(done.stdout)
    lacking = [n for n in MODEL_FIGURES if n not in figures]
    if lacking:
        fail(f"model bench: printed no {', '.join(lacking)}")
    return figures


def eye_error_pct(model_v, lane_v):
    """Worst of the three eyes' |model - transistors| / transistors, in %."""
    model_v, lane_v = np.asarray(model_v, float), np.asarray(lane_v, float)
    if model_v.shape != (3,) or lane_v.shape != (3,) or not np.all(np.isfinite(model_v)) \
            or not np.all(np.isfinite(lane_v)):
        raise rx.MeasureError("eye error: three finite eye heights each are needed")
    if np.any(lane_v <= 0):
        raise rx.MeasureError("eye error: a transistor eye is closed; the model can't be compared with it")
    return float(np.max(np.abs(model_v - lane_v) / lane_v) * 100)


def counted_window(warmup=WARMUP_SYMBOLS):
    """(start, end) of the counted symbols at the receiver (s), after warmup symbols."""
    t0 = FIRST_DATA_S + (CHANNEL_UI + warmup) * UI
    return t0, t0 + COUNT_SYMBOLS * UI


def main():
    global TRIM_UP, TRIM_DN
    args = bench_corner()
    corner = ngrun.corner(args.corner) if not os.environ.get("SIGNOFF_CORNER") else None
    vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else corner["vdd"]
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "lane" / args.corner)
    for w in WIRING:
        if not (ROOT / w).exists():
            fail(f"no {w}")
    try:
        ngrun.prepare(folder, args.corner, LEAF_BLOCKS + KIT_CELLS)
    except (ngrun.SpiceError, OSError) as error:
        fail(str(error))

    options = args.option or SPICE_OPTIONS
    cscale = header_param(folder / "header.spice", "cscale")
    bypass = {n: bypass_farads((folder / "cells.spice").read_text(), sub, n, cscale)
              for sub, n in (("sreg", "vs"), ("rreg", "vrp"), ("rreg", "vrn"))}

    if args.wscale != 1:
        print(f"wscale = {args.wscale:g}")
    # 0. the model bench: block runs, the model's eyes, the trim codes the logic finds
    model = model_run(folder, args.corner, DEEMPH, args.wscale)
    TRIM_UP, TRIM_DN = int(model["trim_up"]), int(model["trim_dn"])
    if not (-16 <= TRIM_UP <= 15 and -16 <= TRIM_DN <= 15):
        fail(f"model bench: trim codes {TRIM_UP}, {TRIM_DN} are out of -16..15")
    fine = int(model["swing_fine"])
    if not -16 <= fine <= 15:
        fail(f"model bench: swing_fine {fine} is out of -16..15")
    print(f"trim_up_code = {TRIM_UP}")
    print(f"trim_dn_code = {TRIM_DN}")
    print(f"swing_fine_code = {fine}")
    print(f"model_train_us = {model['train_us']:.3f}")
    cpu = {"model": cpu_seconds()}

    # 1. the regulators' data-mode operating point
    held = None if args.start == "data" else STATIC_SYMBOL
    loads, ics = regulator_op(folder, args.wscale, options, vdd, held, int(args.start == "idle"), fine)
    print(f"vs_load_ma = {loads['vs']*1e3:.4f}")
    print(f"vrp_load_ua = {loads['vrp']*1e6:.2f}")
    print(f"vrn_load_ua = {loads['vrn']*1e6:.2f}")
    for n in REG_RAILS:
        print(f"{n}_op_mv = {ics['xlane.' + n]*1e3:.2f}")
    cpu["regop"] = cpu_seconds() - cpu["model"]

    # 2. the transient
    warmup = WARMUP_SYMBOLS
    t_step = None
    if args.start != "data":
        # the step: frame STEP_FRAME is PRBS7's first, set at the data sources at t_step (idle released
        # there too); counting starts when it reaches the receiver by the bench's timing (FIRST_DATA_S)
        t_step = LAUNCH_AFTER_CK0_S - T_CK + STEP_FRAME * T_SCLK
        warmup = 8 * (STEP_FRAME - 1)
    t_count0, t_count1 = counted_window(warmup)
    t_end = t_count1 + TAIL_UI * UI
    levels, frames = pattern(int((t_end // T_SCLK + 2) * 8))
    if t_step is not None:
        frames = [static_frame(STATIC_SYMBOL)] * STEP_FRAME + frames
    try:
        terms = rail_load_terms((folder / "cells.spice").read_text(), (ROOT / WIRING[0]).read_text())
    except (OSError, rx.MeasureError) as error:
        fail(str(error))
    idle_at = t_step if args.start == "idle" else None
    listing, _ = lane_deck(ics, t_end, args.wscale, frames, options, args.max_step, idle_at, fine, terms)
    deck, probes = lane_deck(start_ics(ics, lane_nodes(folder, listing)), t_end, args.wscale, frames, options,
                             args.max_step, idle_at, fine, terms, uic=False)
    try:
        ngrun.run(deck, folder)
    except ngrun.SpiceError as error:
        fail(f"transient: {error}")
    col = read_columns(folder / "lane.dat", probes)
    t = col["time"]

    # 3. the receiver
    period = rx.gray_levels(rx.prbs7(254))
    vdiff = col["v(rxp)"] - col["v(rxn)"]
    try:
        got = rx.receive(t, vdiff, t_count0, COUNT_SYMBOLS, period, UI, PHASES)
        heights, means = got["heights"], got["means"]
        errors, bits, shift = got["errors"], got["bits"], got["shift"]
        model_eyes = [model[f"eye_model_{k}_mv"] * 1e-3 for k in ("lower", "middle", "upper")]
        eye_error = eye_error_pct(model_eyes, heights)
        n_bits = 2 * COUNT_SYMBOLS
        e_iref = vdd * IREF_A * (t_count1 - t_count0) / n_bits
        e_total = rx.energy_per_bit(t, -col["i(vdd)"], vdd, t_count0, t_count1, n_bits) + e_iref
        e_group = {g: rx.energy_per_bit(t, col[f"i(vg_{g})"], vdd, t_count0, t_count1, n_bits) for g in GROUPS}
        e_group["sreg"] += e_iref                                   # iref feeds sreg
        e_bypass = {n: bypass_energy(t, col[f"v(xlane.{n})"], bypass[n], vdd, t_count0, t_count1, n_bits)
                    for n in REG_RAILS}
        drift = {n: rail_drift(t, col[f"v(xlane.{n})"], t_count0, t_count1) for n in REG_RAILS}
        e_bit = e_total + sum(e_bypass.values())
        rail_v = {n: window_mean(t, col[f"v(xlane.{n})"], t_count0, t_count1) for n in REG_RAILS}
        rail_a = {n: window_mean(t, col[f"load_{n}"], t_count0, t_count1) for n in REG_RAILS}
        points = int(np.count_nonzero((t >= t_count0) & (t <= t_count1)))
        # hand-off: every main and post lane around its select window p_k at the 4:1 mux
        half = vdd / 2
        inside = (t > t_count0 - 8 * UI) & (t < t_count1)
        tw = t[inside]
        margins = {}
        for k in range(4):
            opens = rx.crossings(tw, col[f"v(xlane.p{k})"][inside], half, "rise")
            closes = rx.crossings(tw, col[f"v(xlane.p{k})"][inside], half, "fall")
            closes = closes[closes > opens[0]]
            n = min(opens.size, closes.size)
            for lane in ("mm", "ml", "om", "ol"):
                changes = rx.crossings(tw, col[f"v(xlane.{lane}{k})"][inside], half)
                if changes.size == 0:
                    continue                                     # a lane that never changed has no hand-off
                margins[f"{lane}{k}"] = rx.window_margin(changes, opens[:n], closes[:n]) / UI
        # retime flop inputs around their capture edges (rising q at the flop): rank 1 on q2; main lane k
        # (k = 1..3) re-captured from rank-1 node r_k on q(k+2); post lane k from main lane k-1 on q(k+2)
        rise = {k: rx.crossings(tw, col[f"v(xlane.q{k})"][inside], half, "rise") for k in range(4)}
        flops = {}
        for bit, inst in (("m", "xrtm"), ("l", "xrtl")):
            for k in range(4):
                flops[f"rank1_{bit}{k}"] = (col[f"v(xlane.l{bit}{k})"], rise[2])
                flops[f"post_{bit}{k}"] = (col[f"v(xlane.m{bit}{(k - 1) % 4})"], rise[(k + 2) % 4])
            for k in (1, 2, 3):
                flops[f"main_{bit}{k}"] = (col[f"v(xlane.{inst}.r{k})"], rise[(k + 2) % 4])
        retime_in = {}
        for name, (wave, edges) in flops.items():
            changes = rx.crossings(tw, wave[inside], half)
            if changes.size:
                retime_in[name] = rx.edge_margin(changes, edges) / UI
        flop_name, flop_margin = rx.worst(retime_in)
        margins[flop_name] = flop_margin
        lane_name, handoff = rx.worst(margins)
        # mux84 inputs around the rising edge of sclk that captures them
        sclk_rise = rx.crossings(tw, col["v(sclk)"][inside], half, "rise")
        mux_in = {}
        for name in [f"dm{k}" for k in range(8)] + [f"dl{k}" for k in range(8)]:
            changes = rx.crossings(tw, col[f"v({name})"][inside], half)
            if changes.size:
                mux_in[name] = rx.edge_margin(changes, sclk_rise) / UI
        mux_name, mux_margin = rx.worst(mux_in)
        vs = col["v(xlane.vs)"]
        vs_count = vs[(t >= t_count0) & (t <= t_count1)].mean()
        vs_before = vs[(t >= t_count0 - 4 * UI) & (t <= t_count0)].mean()
        vs_ripple = np.ptp(vs[(t >= t_count0) & (t <= t_count1)])
        if t_step is not None:
            droop = {n: rail_droop(t, col[f"v(xlane.{n})"], t_step, t_count1) for n in REG_RAILS}
            hold_drift = {n: rail_drift(t, col[f"v(xlane.{n})"], t_step - 18 * UI, t_step - 2 * UI) for n in REG_RAILS}
    except rx.MeasureError as error:
        fail(str(error))

    # each group with its rails' bypass against its block's DC current at the lane's mean loads
    cpu["lane"] = cpu_seconds() - cpu["model"] - cpu["regop"]
    if not all(0 < rail_a[n] < 10e-3 for n in REG_RAILS):
        fail(f"the lane's mean rail loads {rail_a} are not a driver's")
    dc_a = group_dc_currents(folder, rail_v, rail_a, args.wscale, fine)
    per_bit = vdd * (t_count1 - t_count0) / n_bits
    e_dc = {g: a * per_bit for g, a in dc_a.items()}
    e_lane = {g: e_group[g] + sum(e_bypass[n] for n in DC_GROUPS[g]) for g in DC_GROUPS}
    try:
        dc_diff, problems = dc_comparison(e_lane, e_dc, {"trim": TRIM_LEAK_FLOOR_A * per_bit})
    except rx.MeasureError as error:
        fail(str(error))
    cpu["energy_dc"] = cpu_seconds() - cpu["model"] - cpu["regop"] - cpu["lane"]

    if t_step is not None:
        print(f"# start {args.start}: symbol {STATIC_SYMBOL} held{' in idle' if args.start == 'idle' else ''}, "
              f"PRBS7 from {t_step*1e9:.4f} ns at the data sources")
        print(f"hold_symbols = {8 * STEP_FRAME}")
        print(f"skipped_symbols = {shift}")      # PRBS7 symbols sent before the first one counted
        for n in REG_RAILS:
            print(f"{n}_hold_drift_mv = {hold_drift[n]*1e3:.3f}")
        for n in REG_RAILS:
            print(f"{n}_droop_mv = {droop[n]*1e3:.3f}")
    print(f"warmup_symbols = {warmup}")
    print(f"vs_error_mv = {(vs_before - vs_count)*1e3:.3f}")
    print(f"vs_mean_mv = {vs_count*1e3:.2f}")
    print(f"vs_ripple_pct = {vs_ripple / vs_count * 100:.2f}")
    print(f"deemph_code = {DEEMPH}")
    print(f"swing_code = {SWING_CODE}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {bits}")
    print(f"eye_lower_mv = {heights[0]*1e3:.2f}")
    print(f"eye_middle_mv = {heights[1]*1e3:.2f}")
    print(f"eye_upper_mv = {heights[2]*1e3:.2f}")
    for k, name in enumerate(("lower", "middle", "upper")):
        print(f"model_eye_{name}_mv = {model_eyes[k]*1e3:.2f}")
    print(f"eye_error_pct = {eye_error:.2f}")
    print(f"level_span_rx_mvppd = {(means[3] - means[0])*1e3:.2f}")   # mean levels at the slicing phase, PRBS run (not the static swing)
    for n in REG_RAILS:
        print(f"{n}_drift_mv = {drift[n]*1e3:.3f}")
    print(f"energy_total_pj_per_bit = {e_total*1e12:.4f}")
    for g in GROUPS:
        print(f"energy_{'clock' if g == 'clk' else g}_pj_per_bit = {e_group[g]*1e12:.4f}")
    print(f"energy_groups_error_pct = {groups_error_pct(e_group, e_total):.3f}")
    for n in REG_RAILS:
        print(f"bypass_{n}_pj_per_bit = {e_bypass[n]*1e12:.4f}")
    print("# each group against its block's DC current at the lane's mean loads (sreg with iref, its own DC deck "
          "with the trim cells): the group's energy with its rails' bypass charge; clock and data switch "
          "capacitance, no DC counterpart: their share is checked by energy_groups_error_pct")
    for n in REG_RAILS:
        print(f"lane_{n}_load_ua = {rail_a[n]*1e6:.2f}")
    for g in DC_GROUPS:
        print(f"energy_{g}_bypassed_pj_per_bit = {e_lane[g]*1e12:.5f}")
        print(f"energy_{g}_dc_pj_per_bit = {e_dc[g]*1e12:.5f}")
        print(f"energy_{g}_dc_error_pct = {dc_diff[g]:.2f}")
    print(f"trim_group_ua = {e_group['trim'] / per_bit * 1e6:.4f}")
    print(f"trim_group_dc_ua = {dc_a['trim']*1e6:.4f}")
    print(f"energy_pj_per_bit = {e_bit*1e12:.4f}")
    print(f"power_mw = {e_bit * 25.6e9 * 1e3:.3f}")
    print(f"handoff_margin_ui = {handoff:.3f}")
    print(f"# worst hand-off: {lane_name}; worst retime flop input: {flop_name}; worst mux84 input: {mux_name}")
    print(f"mux84_input_margin_ui = {mux_margin:.3f}")
    print(f"retime_input_margin_ui = {flop_margin:.3f}")
    print(f"points_per_ui = {points / COUNT_SYMBOLS:.1f}")
    for step, seconds in cpu.items():
        print(f"cpu_{step}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if args.plot:
        import plots
        plots.eye_png(got, args.plot, f"lane at {args.corner}, schematic: PRBS7, {bits} bits, {errors} errors\n"
                                      f"run: {folder}")
    if problems and t_step is not None:
        # after a step into data the regulators still move over the window: printed, not held
        for p in problems:
            print(f"# after the step, not held: {p}")
    elif problems:
        for p in problems:
            print(f"lane: {p}", file=sys.stderr)
        sys.exit(f"lane: {len(problems)} supply groups disagree with their DC currents; the first: {problems[0]}")


if __name__ == "__main__":
    main()
