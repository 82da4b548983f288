"""The lane bench: PRBS7 through the transistor lane, pads, channel and bench receiver at one corner.

Signoff runs it as the command bench `lane` (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works
in $SIGNOFF_DIR); by hand, `python3 benches/lane.py --corner tt [--plot doc/plots/eye_tt.png]`.

Steps:
1. Regulators' operating point (D8): two DC runs of the regulators with the driver, pads, channel and
   receiver, the driver held at an outer and at an inner symbol; the data-mode operating point of every
   node of sreg and rreg is the mean of the two (the four PAM4 levels are equally likely, and the
   V_s load of the outer and inner symbols brackets the data-mode mean).
2. The transient: bench quarter-phase clocks (3.2 GHz) and the PRBS7 pattern, both through kit cells
   (real source impedance and edges), rst_n released by the bench so clkdiv starts sclk (D6); the data
   are launched into mux84 by kit flops clocked from the lane's own sclk, as the logic would. The run
   starts at the data-mode operating point of the regulators (.ic), warms up, then counts.
3. The receiver (benches/rx.py): finds each symbol's centre phase, slices at the mid-points between
   the four levels, aligns with PRBS7 and counts bit errors; eye heights at each eye's centre phase;
   energy of the analog path (the lane's VDD, with iref's 42 uW) over the counted bits; hand-off
   margins of every main and post lane around its 4:1 select window, and of the retime and mux84
   inputs around their capture edges.

Prints `name = number` figures; exits non-zero, with the reason, on a missing netlist, a failed or
aborted ngspice run, or a result it can't read.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402
import rx     # noqa: E402

ROOT = ngrun.ROOT
UI = rx.UI_S
T_CK = 4 * UI                      # 3.2 GHz quarter-phase clocks
T_SCLK = 8 * UI                    # 1.6 GHz
LEAF_BLOCKS = ["clkbuf", "clkdiv", "mux84", "retime", "mux41", "drvin", "predrv", "drv", "pad", "sreg", "rreg"]
KIT_CELLS = ["BUFx4_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L",
             "INVx2_ASAP7_75t_L"]
REG_NETS = ("vs", "vrp", "vrn", "vref", "ib_r")   # nets between the regulators and the driver, inside tx_lane
WIRING = ["circuits/txdrv.sp", "circuits/tx_lane.sp", "circuits/channel.sp"]

# The bench's settings, stated: codes, reference, receiver, run length.
SWING_CODE = 8                     # nominal: 250 mVppd at the receiver (D5)
TRIM_UP = TRIM_DN = 0              # mid-scale
DEEMPH = 1                         # de-emphasis 1/24 of the driver: opens the middle eye from 28.4 to 34.6 mV at tt
IREF_A = 60e-6
REXT_OHM = 5.00e3
RX_TERM_OHM = 100.0
RX_PAD_F = 150e-15                 # matching pad capacitance, bench side, no spread
CLOCK_EDGE_S = 15e-12
T_RESET_S = 0.15e-9                # rst_n released here: clkdiv raises sclk on the 3rd ck0 edge after (~1.0 ns)
FIRST_DATA_S = 2.0e-9              # data launched at sclk's first rise reach the pads ~1 ns later
WARMUP_SYMBOLS = 36                # >= 32 after data first reach the pads, plus the channel's 0.30 ns (3.9 UI)
COUNT_SYMBOLS = 128                # >= 127: one whole PRBS7 period of symbols (254 bits) and one more
LAUNCH_AFTER_CK0_S = 2 * UI        # the logic's data change 2 UI after a bench ck0 rise: 100 ps after sclk's
                                   # rise at tt (sclk follows ck0 by 56 ps), mid-way in mux84's capture window
T_MAX_STEP_S = 2e-12               # the transient's largest step
PHASES = 64


def fail(message):
    sys.exit(f"lane: {message}")


def bench_corner():
    parser = argparse.ArgumentParser(description="PRBS7 through the transistor lane at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="write a PNG of the eye here")
    parser.add_argument("--wscale", type=float, default=1.0, help="wire-load scale (2 in the wire-load study)")
    return parser.parse_args()


def code_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(net, bit):
    cell = "TIEHIx1_ASAP7_75t_L" if bit else "TIELOx1_ASAP7_75t_L"
    return f"xtie_{net} 0 vddb {net} {cell}"


def static_codes():
    """Static code inputs through kit tie cells: swing, trims, de-emphasis, idle, enables."""
    lines = []
    for k, b in enumerate(code_bits(SWING_CODE, 4)):
        lines.append(tie(f"s{k}", b))
    for k, b in enumerate(code_bits(TRIM_UP & 0x1F, 5)):
        lines.append(tie(f"tu{k}", b))
    for k, b in enumerate(code_bits(TRIM_DN & 0x1F, 5)):
        lines.append(tie(f"td{k}", b))
    for k, b in enumerate(code_bits(DEEMPH, 2)):
        lines.append(tie(f"de{k}", b))
    lines += [tie("idle", 0), tie("en_sreg", 1), tie("en_rreg", 1)]
    return lines


def supplies(wscale):
    """Supplies and the bench reference: the lane's VDD (measured), the bench's own VDD, iref, R_ext."""
    return [
        f".param wscale={wscale}",
        "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}",
        "* bench reference: iref into sreg (an ideal source with 10 MOhm beside it), R_ext to ground, no spread",
        f"iiref vddb iref {IREF_A}", "riref vddb iref 10meg",
        f"rrext rext 0 {REXT_OHM}",
        "Cw_iref iref 0 {0.15f*cscale*wscale}", "Cw_rext rext 0 {0.15f*cscale*wscale}"]


def receiver(wscale):
    """Channel to the bench receiver: pads of 150 fF (no spread), 100 Ohm termination; port wire loads."""
    return [
        "xch padp padn rxp rxn channel",
        f"crxp rxp 0 {RX_PAD_F}", f"crxn rxn 0 {RX_PAD_F}", f"rterm rxp rxn {RX_TERM_OHM}",
        *(f"Cw_{n} {n} 0 {{0.15f*cscale*wscale}}" for n in ("padp", "padn"))]


# Rails at which the driver's own DC runs hold V_s, V_rp and V_rn (typical values; the regulators then
# set their own), and the predrivers' mean rail currents in data mode (random symbols at 12.8 GBd,
# benches/blocks/txdrv_tran.sp at tt), which load the regulators' DC run as resistors.
RAILS_V = {"vs": 0.258, "vrp": 0.46, "vrn": 0.40}
PREDRIVER_RAIL_A = {"vrp": 149e-6, "vrn": 70.5e-6}


def driver_dc_deck(symbol, wscale):
    """A DC deck of the driver held at one symbol (0..3) on bench rails: its V_s current at that symbol."""
    m, l = symbol >> 1, symbol & 1
    data = {"smm": m, "smmb": 1 - m, "sml": l, "smlb": 1 - l, "spm": m, "spmb": 1 - m, "spl": l, "spla": 1 - l}
    lines = [f"driver at symbol {symbol}", ".include header.spice", ".include cells.spice",
             f".include {ROOT / WIRING[0]}", f".include {ROOT / WIRING[2]}", *supplies(wscale)[:3],
             *receiver(wscale), *static_codes()]
    lines += [tie(net, bit) for net, bit in data.items()]
    lines += [f"vrail_{n} {n} 0 {v}" for n, v in RAILS_V.items()]
    lines += [".option klu"]            # the op of the driver with the channel's ladder is ~4x faster on KLU
    lines += [
        "xtxdrv smm smmb sml smlb spm spmb spl spla tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle",
        "+ corep coren vs vrp vrn vdd 0 txdrv",
        "xpadp padp corep 0 pad", "xpadn padn coren 0 pad",
        ".control", "op", "print i(vrail_vs) v(rxp) v(rxn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reg_dc_deck(i_vs, wscale):
    """A DC deck of the regulators at their data-mode loads: the driver's mean V_s current and the
    predrivers' mean rail currents, each as a resistor at its rail's typical voltage."""
    lines = ["regulators at the data-mode load", ".include header.spice", ".include cells.spice",
             *supplies(wscale), *static_codes(),
             "xsreg iref rext s0 s1 s2 s3 en_sreg vref vs ib_r vs_rdy vdd 0 sreg",
             "xrreg ib_r vref vs en_rreg vrn vrp vr_rdy vdd 0 rreg",
             f"rload_vs vs 0 {RAILS_V['vs'] / i_vs:.4f}",
             *(f"rload_{n} {n} 0 {RAILS_V[n] / i:.4f}" for n, i in PREDRIVER_RAIL_A.items()),
             "cl_rdy1 vs_rdy 0 0.5f", "cl_rdy2 vr_rdy 0 0.5f",
             ".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_nodes(text, prefixes):
    """Node voltages 'name = value' of op's print all, for nodes under the instances named."""
    nodes = {}
    for name, value in re.findall(r"(?m)^\s*(?:v\()?([\w.#:]+)\)?\s*=\s*([-+\d.eE]+)\s*$", text):
        if name.lower().startswith(prefixes) and "#" not in name:
            nodes[name.lower()] = float(value)
    return nodes


def run_beside(folder, name, deck, what):
    """Run a deck in a sub-folder of the bench's run folder, with the same header and cells."""
    sub = folder / name
    sub.mkdir(exist_ok=True)
    for f in ("header.spice", "cells.spice"):
        (sub / f).write_text((folder / f).read_text())
    try:
        text, _ = ngrun.run(deck, sub)
    except ngrun.SpiceError as error:
        fail(f"{what}: {error}")
    return text


def regulator_op(folder, wscale):
    """The regulators' data-mode operating point: the driver's V_s current at an outer and an inner
    symbol (the four levels are equally likely: the data-mode mean is their mean), then the regulators
    at that load and the predrivers' mean rail currents. Returns (mean V_s current, {node: volts})."""
    currents = []
    for symbol in (0, 1):
        text = run_beside(folder, f"drv{symbol}", driver_dc_deck(symbol, wscale), "driver operating point")
        found = re.search(r"(?m)^i\(vrail_vs\)\s*=\s*(\S+)", text)
        if not found:
            fail(f"driver operating point at symbol {symbol}: no V_s current printed")
        currents.append(-float(found[1]))
    i_vs = sum(currents) / 2
    if not 0.2e-3 < i_vs < 10e-3:
        fail(f"the driver's mean V_s current {i_vs*1e3:.3f} mA is not a driver's")
    text = run_beside(folder, "reg", reg_dc_deck(i_vs, wscale), "regulator operating point")
    nodes = op_nodes(text, ("xsreg.", "xrreg.", *REG_NETS))
    ics = {"xlane." + n: v for n, v in nodes.items() if n.startswith(("xsreg.", "xrreg.")) or n in REG_NETS}
    if not all("xlane." + n in ics for n in REG_NETS):
        fail("the regulators' operating point lacks one of " + ", ".join(REG_NETS))
    return i_vs, ics


def data_pwl(bits_per_sclk, n_periods, t0):
    """PWL sources of the 16 flop inputs: the value for sclk period j is set at t0 + j*T_SCLK."""
    pwl = {}
    for lane in range(16):
        points = []
        for j in range(n_periods):
            v = "{vdd}" if not bits_per_sclk[j][lane] else "0"      # the kit inverter inverts: feed the inverse
            t = t0 + j * T_SCLK
            points.append(f"{t*1e12:.3f}p {v} {(t + 10e-12)*1e12:.3f}p {v}")
        pwl[lane] = " ".join(points)
    return pwl


def pattern(n_symbols):
    """PRBS7 levels and, per sclk period, the 16 bits (dm0..dm7, dl0..dl7) that carry them."""
    levels = rx.gray_levels(rx.prbs7(2 * n_symbols))
    frames = []
    for j in range(n_symbols // 8):
        sym = levels[8 * j: 8 * j + 8]
        frames.append([int(s >> 1) for s in sym] + [int(s & 1) for s in sym])
    return levels, frames


def lane_deck(ics, t_end, wscale, frames):
    lines = ["pam4tx lane: PRBS7 through the transistor lane, pads and channel", ".include header.spice",
             ".include cells.spice", *(f".include {ROOT / w}" for w in WIRING), *supplies(wscale), *receiver(wscale), *static_codes()]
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
    # source impedance), changing LAUNCH_AFTER_CK0_S after a bench ck0 rise (both parities of sclk are safe)
    pwl = data_pwl(frames, len(frames), LAUNCH_AFTER_CK0_S)
    names = [f"dm{k}" for k in range(8)] + [f"dl{k}" for k in range(8)]
    for lane, name in enumerate(names):
        lines += [f"vsrc_{name} src_{name} 0 pwl({pwl[lane]})", f"rsrc_{name} src_{name} in_{name} 100",
                  f"xob_{name} 0 vddb in_{name} {name} INVx2_ASAP7_75t_L",
                  f"Cw_{name} {name} 0 {{0.15f*cscale*wscale}}"]
    lines += ["xlane dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7",
              "+ ck0 ck90 ck180 ck270 rst_n s0 s1 s2 s3 tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle",
              "+ en_sreg en_rreg iref rext padp padn sclk sclkb wclk vs_rdy vr_rdy vdd 0 tx_lane",
              *(f"Cw_{n} {n} 0 {{0.15f*cscale*wscale}}" for n in ("sclk", "sclkb", "wclk")),
              "xwclk 0 vddb wclk wclk_b INVx2_ASAP7_75t_L", "xsclkb 0 vddb sclkb sclkb_b INVx2_ASAP7_75t_L", "cl_rdy1 vs_rdy 0 0.5f", "cl_rdy2 vr_rdy 0 0.5f"]
    # the regulators start at their data-mode operating point (uic: no operating point of the whole lane,
    # whose DC solution ngspice does not find at -40 C); every other node starts at 0 and settles in warm-up
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(ics.items())]
    probes = ["v(rxp)", "v(rxn)", "v(xlane.vs)", "v(xlane.vrp)", "v(xlane.vrn)", "i(vdd)", "v(sclk)",
              *(f"v(xlane.{n}{k})" for n in ("mm", "ml", "om", "ol", "lm", "ll", "p", "q") for k in range(4)),
              *(f"v(xlane.{r}.r{k})" for r in ("xrtm", "xrtl") for k in (1, 2, 3)),
              *(f"v(dm{k})" for k in range(8)), *(f"v(dl{k})" for k in range(8))]
    # abstol 100 pA (default 1 pA): the default needs ~15 Newton iterations a step on ASAP7, 10x the run time
    lines += [".option abstol=1e-10"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
              f"tran 0.5p {t_end*1e12:.1f}p 0 {T_MAX_STEP_S*1e12:g}p uic", f"wrdata lane.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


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


def main():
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

    # 1. the regulators' data-mode operating point
    i_vs, ics = regulator_op(folder, args.wscale)
    print(f"vs_load_ma = {i_vs*1e3:.4f}")
    vs_dc = ics["xlane.vs"]
    print(f"vs_op_mv = {vs_dc*1e3:.2f}")
    print(f"vrp_op_mv = {ics['xlane.vrp']*1e3:.2f}")
    print(f"vrn_op_mv = {ics['xlane.vrn']*1e3:.2f}")

    # 2. the transient
    n_symbols = ((FIRST_DATA_S // UI + WARMUP_SYMBOLS + COUNT_SYMBOLS + 40) // 8 + 1) * 8
    levels, frames = pattern(int(n_symbols))
    t_count0 = FIRST_DATA_S + WARMUP_SYMBOLS * UI
    t_count1 = t_count0 + COUNT_SYMBOLS * UI
    t_end = t_count1 + 12 * UI
    deck, probes = lane_deck(ics, t_end, args.wscale, frames)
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
        samples = rx.fold(t, vdiff, t_count0, COUNT_SYMBOLS, UI, PHASES)
        # blind first pass: the phase of widest spread, thresholds from the quarters, then alignment
        spread = [np.ptp(rx.blind_thresholds(samples[:, p])) for p in range(PHASES)]
        p0 = int(np.argmax(spread))
        decided = rx.slice_levels(samples[:, p0], rx.blind_thresholds(samples[:, p0]))
        shift, _ = rx.align(decided, period)
        sent = period[(np.arange(COUNT_SYMBOLS) + shift) % period.size]
        heights, phases = rx.eyes_at_centre(samples, sent)
        p_slice = phases[1]                                   # one sampling phase: the middle eye's centre
        means = rx.level_means(samples[:, p_slice], sent)
        thresholds = (means[:-1] + means[1:]) / 2
        decided = rx.slice_levels(samples[:, p_slice], thresholds)
        errors, bits = rx.bit_errors(decided, sent)
        e_bit = rx.energy_per_bit(t, -col["i(vdd)"], vdd, t_count0, t_count1, 2 * COUNT_SYMBOLS)
        e_bit += vdd * IREF_A * (t_count1 - t_count0) / (2 * COUNT_SYMBOLS)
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
    except rx.MeasureError as error:
        fail(str(error))

    print(f"warmup_symbols = {WARMUP_SYMBOLS}")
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
    print(f"level_span_rx_mvppd = {(means[3] - means[0])*1e3:.2f}")   # mean levels at the slicing phase, PRBS run (not the static swing)
    print(f"energy_pj_per_bit = {e_bit*1e12:.4f}")
    print(f"power_mw = {e_bit * 25.6e9 * 1e3:.3f}")
    print(f"handoff_margin_ui = {handoff:.3f}")
    print(f"# worst hand-off: {lane_name}; worst retime flop input: {flop_name}; worst mux84 input: {mux_name}")
    print(f"mux84_input_margin_ui = {mux_margin:.3f}")
    print(f"retime_input_margin_ui = {flop_margin:.3f}")
    if args.plot:
        plot_eye(samples, p_slice, args.plot, args.corner, errors, bits)


def plot_eye(samples, p_slice, path, corner, errors, bits):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    x = (np.arange(2 * PHASES) / PHASES - 0.5 + 0.0)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    for n in range(samples.shape[0] - 1):
        trace = np.concatenate([samples[n], samples[n + 1]]) * 1e3
        ax.plot(np.arange(2 * PHASES) / PHASES, trace, color="tab:blue", alpha=0.25, lw=0.6)
    ax.axvline(p_slice / PHASES, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("V(rxp) - V(rxn) (mV)")
    ax.set_title(f"lane at {corner}: PRBS7, {bits} bits, {errors} errors (transistors)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    main()
