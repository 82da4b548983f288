"""Sizing tables of the ASAP7 LVT FinFETs at one corner: gm/ID, triode resistance, inverter delay.

Writes into doc/tables/ (CORNER = tt, ss_hot, ss_cold, ff_cold):
  gmid_nmos_CORNER.csv, gmid_pmos_CORNER.csv  per fin (nfin=1, l=20n), Vgs 0..VDD in 10 mV steps at
      Vds = VDD/2 and VDD: ID, gm, gm/ID, gds, Cgg, gm/gds, fT.  ID from an operating point; gm and Cgg
      from a 1 MHz AC source on the gate (gm = Re(dId/dVg), Cgg = Im(dIg/dVg)/omega), gds from a
      1 MHz AC source on the drain. PMOS figures are magnitudes.
  ron_nmos_CORNER.csv  triode resistance per fin of nmos_lvt, Vgs 0.3..VDD, Vds = 10, 65, 130 mV:
      pull-down (source at 0, the pad on the drain) and pull-up (drain on a 0.26 V supply, source on
      the pad at 0.26 V - Vds). R_static = Vds / ID; R_incr = dV/dI seen at the pad with the gate and
      the supply held (pull-down 1/gds; pull-up 1/(gm + gds), since the pad is the source).
  delay_inv_CORNER.csv  hand-written CMOS inverters, N = 1..8 fins, P fins for equal edges (from the
      tt ID table), at fan-out 1, 2, 4 and into 1, 2, 5, 10 fF: delay and 20-80 % slew per output
      edge, energy from VDD per output edge, and the inverter's switching input capacitance.
      Each inverter is the middle stage of a chain tapered by the fan-out (multiplier m = 1, F, F^2..),
      so its input edge and its load are exactly those of fan-out F; one chain a deck.
  summary_CORNER.csv   the key numbers a designer reads off (threshold, ID, Cgg, R, FO4 delay).
  doc/plots/gmid.png (tt only): gm/ID and ID per fin against Vgs, N and P.

Threshold: constant-current, Vgs where ID = 1 uA per fin (log-linear interpolation), at Vds = VDD.

    python3 benches/tables.py [--corner tt | --all]
"""
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
TABLES = ROOT / "doc" / "tables"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

F_AC = 1e6              # AC probe frequency: far below fT, so Im(Ig)/omega is the quasi-static Cgg
VT_CURRENT = 1e-6       # constant-current threshold: 1 uA per fin
V_SUPPLY_PU = 0.26      # the driver's regulated supply V_s at the nominal swing code
RON_VDS = (0.010, 0.065, 0.130)
FANOUTS = (1, 2, 4)
LOADS_FF = (1, 2, 5, 10)
SIZES = range(1, 9)
# Delay decks, one chain a deck: with all 56 chains in one netlist the operating point or the time
# step failed at ss_hot and ff_cold; each chain alone converges.
# abstol 10 pA: at -40 C the default 1 pA is below the model's current noise into a load capacitor,
# and the time step collapses to ~10 fs (n1c5 at ss_cold: 48 s for one chain).
# Gear integration: with the trapezoidal rule the step collapses at the corner of the input edge at
# ff_cold (n7f1: "timestep too small" at 124 ps). Against trapezoidal with abstol 1 pA and 0.25 ps
# steps at tt (n1f1, n4f4, n1c10), these settings move no delay, slew or energy by more than 0.5 %,
# except at fan-out 1 (delay 2 %, slew 4 %: the 0.5 ps step on 2 ps edges).
ABSTOL_DELAY = 1e-11
TMAX_PS = 0.5           # 1 ps puts the FO1 slew 13 % high; 0.5 ps: 4 %, FO4 0.4 %
HALF_PERIOD_PS = 1000   # long enough for 1 fin into 10 fF to settle at ss_cold (energy window)


# parsing

def parse_rows(text, tag):
    """Rows 'TAG v1 v2 ...' echoed by a deck, as lists of floats."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            rows.append([float(p) for p in parts[1:]])
    return rows


def crossing(xs, ys, level, log=False):
    """First x where ys crosses level (rising), linear (or log-linear) interpolation; None if none."""
    f = (lambda v: math.log(max(v, 1e-30))) if log else (lambda v: v)
    for i in range(1, len(xs)):
        if ys[i - 1] < level <= ys[i]:
            a, b, t = f(ys[i - 1]), f(ys[i]), f(level)
            return xs[i - 1] + (xs[i] - xs[i - 1]) * (t - a) / (b - a)
    return None


def write_csv(path, comments, header, rows):
    with open(path, "w", newline="") as fh:
        for c in comments:
            fh.write(f"# {c}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(header)
        for r in rows:
            w.writerow([fmt(v) for v in r])


def read_csv(path):
    """A table written by write_csv, as a list of dicts (numbers as floats where they parse)."""
    with open(path) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    out = []
    for rec in csv.DictReader(lines):
        out.append({k: _num(v) for k, v in rec.items()})
    return out


def _num(v):
    try:
        return float(v)
    except ValueError:
        return v


def fmt(v):
    if isinstance(v, float):
        return f"{v:.5g}"
    return str(v)


def grid(lo, hi, step=0.01):
    """lo, lo + step, ... up to hi, and hi itself (VDD = 0.665 V is off the 10 mV grid)."""
    pts = [round(lo + k * step, 4) for k in range(int((hi - lo) / step + 1e-9) + 1)]
    return pts if abs(pts[-1] - hi) < 1e-9 else pts + [round(hi, 4)]


# decks

def deck_gmid(dev, vdd):
    """One device, nfin=1, source at 0; PMOS biased with negative voltages (magnitudes reported)."""
    s = 1 if dev == "nmos" else -1
    vgs = " ".join(f"{s * v:.4f}" for v in grid(0, vdd))
    loops = []
    for vds in (vdd / 2, vdd):
        loops.append(f"""alter vd dc = {s * vds:.4f}
foreach vg {vgs}
  alter vgg dc = $vg
  alter vgg ac = 1
  alter vd ac = 0
  op
  let id = {-s}*i(vd)
  echo opr {vds:.4f} $vg $&id
  ac lin 1 {F_AC:g} {F_AC:g}
  let gm = -real(i(vd))
  let cgg = -imag(i(vgg))/(2*pi*{F_AC:g})
  echo acg {vds:.4f} $vg $&gm $&cgg
  alter vgg ac = 0
  alter vd ac = 1
  ac lin 1 {F_AC:g} {F_AC:g}
  let gds = -real(i(vd))
  echo acd {vds:.4f} $vg $&gds
  destroy all
end""")
    return f"""* gm/ID table of {dev}_lvt, nfin=1, l=20n: op, then AC on the gate and on the drain at each Vgs
.include header.spice
.include cells.spice
vd d 0 dc 0 ac 0
vgg g 0 dc 0 ac 1
N1 d g 0 0 {dev}_lvt l=20n nfin=1
.control
{chr(10).join(loops)}
.endc
.end
"""


def deck_ron(vdd):
    """nmos_lvt, nfin=1, in triode: pull-down (pad on the drain) and pull-up (pad on the source)."""
    vgs_list = grid(0.3, vdd)
    blocks = []
    for vds in RON_VDS:
        for mode in ("pd", "pu"):
            if mode == "pd":
                vsup, vpad = 0.0, vds          # source on vss, drain on the pad
            else:
                vsup, vpad = V_SUPPLY_PU, V_SUPPLY_PU - vds   # drain on V_s, source on the pad
            gates = " ".join(f"{(vgs if mode == 'pd' else vpad + vgs):.4f}" for vgs in vgs_list)
            blocks.append(f"""alter vsup dc = {vsup:.4f}
alter vpad dc = {vpad:.4f}
foreach vg {gates}
  alter vgg dc = $vg
  op
  let id = abs(i(vpad))
  echo ron {mode} {vds:.4f} $vg $&id
  ac lin 1 {F_AC:g} {F_AC:g}
  let gpad = -real(i(vpad))
  echo rac {mode} {vds:.4f} $vg $&gpad
  destroy all
end""")
    # BSIM-CMG is source/drain symmetric: with 'pad' above 'sup' (pd) the pad is the drain; with
    # 'sup' above 'pad' (pu) the pad is the source. The gate is set absolute: vsource + Vgs.
    return f"""* triode resistance of nmos_lvt, nfin=1, l=20n: op and AC at the pad node
.include header.spice
.include cells.spice
vsup sup 0 dc 0
vpad pad 0 dc 0 ac 1
vgg g 0 dc 0
N1 pad g sup 0 nmos_lvt l=20n nfin=1
.control
{chr(10).join(blocks)}
.endc
.end
"""


def p_fins(n, ratio):
    return max(1, round(n * ratio))


def chain_lines(name, n, p, stages, loads_ff):
    """A chain of inverters, stage i with multiplier stages[i]; the third stage is the device under test.

    Stage 0 is driven from 'in' through 1 kOhm. The DUT (stage 2) has its own supply v_NAME (energy)
    and a 0 V ammeter va_NAME in front of its gate (input charge). loads_ff is the capacitor on the
    DUT output (already multiplied by the DUT's m), or None.
    """
    out = [f"* chain {name}: N {n} fins, P {p} fins, stage multipliers {stages}"]
    out.append(f"r_{name} in {name}_x {1000}")
    out.append(f"v_{name} {name}_vd 0 {{vdd}}")
    out.append(f"va_{name} {name}_2 {name}_2g 0")
    prev = f"{name}_x"
    for i, m in enumerate(stages):
        node = f"{name}_{i + 1}"
        gate = f"{name}_2g" if i == 2 else prev
        sup = f"{name}_vd" if i == 2 else "vdd"
        out.append(f"N{name}n{i} {node} {gate} 0 0 nmos_lvt l=20n nfin={n} m={m}")
        out.append(f"N{name}p{i} {node} {gate} {sup} {sup} pmos_lvt l=20n nfin={p} m={m}")
        prev = node
    if loads_ff:
        out.append(f"c_{name} {name}_3 0 {loads_ff:g}f")
    # the DC state (input low), as a hint to the operating point
    levels = ["0", "0"] + ["{vdd}" if i % 2 == 0 else "0" for i in range(len(stages))]
    nodes = [f"{name}_x", f"{name}_2g"] + [f"{name}_{i + 1}" for i in range(len(stages))]
    out.append(".nodeset " + " ".join(f"v({nd})={lv}" for nd, lv in zip(nodes, levels)))
    return out


def delay_chains(ratio):
    """(name, N fins, P fins, load label, stage multipliers, load capacitance in fF or None, DUT m)."""
    out = []
    for n in SIZES:
        p = p_fins(n, ratio)
        for f in FANOUTS:
            out.append((f"n{n}f{f}", n, p, f"fo{f}", [1, f, f * f, f ** 3, f ** 4], None, f * f))
        for c in LOADS_FF:
            out.append((f"n{n}c{c}", n, p, f"{c}fF", [1, 4, 16], 16 * c, 16))
    return out


def deck_delay(vdd, ratio, chain):
    """The deck of one chain (one chain a deck: the 56 chains in one netlist lose their operating point or their time step at
    ss_hot and ff_cold, while each alone converges."""
    name, n, p, load, stages, cload, m = chain
    hp = HALF_PERIOD_PS
    t_rise, t_fall, t_end = 100, 100 + hp, 100 + 2 * hp   # one input period from the DC point
    lines = [f"* inverter delay, {load}: hand-written CMOS inverter N {n} / P {p} fins "
             f"(P:N = {ratio:.3f} from the tt ID table)",
             ".include header.spice", ".include cells.spice",
             f".options abstol={ABSTOL_DELAY:g} method=gear",
             "vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {{vdd}} 100p 20p 20p {hp - 20}p {2 * hp}p)"]
    lines += chain_lines(name, n, p, stages, cload)
    a, y = f"{name}_2", f"{name}_3"
    lines += [
        f".meas tran {name}_tphl trig v({a}) val={{vdd/2}} rise=1 targ v({y}) val={{vdd/2}} fall=1",
        f".meas tran {name}_tplh trig v({a}) val={{vdd/2}} fall=1 targ v({y}) val={{vdd/2}} rise=1",
        f".meas tran {name}_tf trig v({y}) val={{0.8*vdd}} fall=1 targ v({y}) val={{0.2*vdd}} fall=1",
        f".meas tran {name}_tr trig v({y}) val={{0.2*vdd}} rise=1 targ v({y}) val={{0.8*vdd}} rise=1",
        f".meas tran {name}_tin trig v({a}) val={{0.2*vdd}} rise=1 targ v({a}) val={{0.8*vdd}} rise=1",
        f".meas tran {name}_qf integ i(v_{name}) from={t_rise}p to={t_fall}p",
        f".meas tran {name}_qr integ i(v_{name}) from={t_fall}p to={t_end}p",
        f".meas tran {name}_qin integ i(va_{name}) from={t_rise}p to={t_fall}p",
        f".tran 1p {t_end + 10}p 0 {TMAX_PS}p", ".control", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# tables

def gmid_table(corner, vdd, dev, folder):
    ngrun.prepare(folder, corner, [])
    text, _ = ngrun.run(deck_gmid(dev, vdd), folder)
    return gmid_rows(text)


def gmid_rows(text):
    """Join the op and AC rows of a gm/ID deck: [vds, vgs, id, gm, gm/id, gds, cgg, gm/gds, ft]."""
    ops = {(r[0], abs(r[1])): r[2] for r in parse_rows(text, "opr")}
    acg = {(r[0], abs(r[1])): r[2:4] for r in parse_rows(text, "acg")}
    acd = {(r[0], abs(r[1])): r[2] for r in parse_rows(text, "acd")}
    rows = []
    for key in sorted(ops):
        vds, vgs = key
        i_d = ops[key]
        gm, cgg = acg[key]
        gds = acd[key]
        rows.append([vds, vgs, i_d, gm, gm / i_d if i_d > 0 else float("nan"), gds, cgg,
                     gm / gds if gds > 0 else float("nan"), gm / (2 * math.pi * cgg) if cgg > 0 else float("nan")])
    return rows


def threshold(rows, vds):
    pts = [(r[1], r[2]) for r in rows if abs(r[0] - vds) < 1e-6]
    return crossing([p[0] for p in pts], [p[1] for p in pts], VT_CURRENT, log=True)


def ron_rows(text, vdd):
    """[mode, vds, vgs, vg, vsource, id, r_static, r_incr] per fin."""
    dc = {(r[0], r[1], r[2]): r[3] for r in _mode_rows(text, "ron")}
    ac = {(r[0], r[1], r[2]): r[3] for r in _mode_rows(text, "rac")}
    rows = []
    for key in sorted(dc, key=lambda k: (k[0], k[1], k[2])):
        mode, vds, vg = key
        vsrc = 0.0 if mode == "pd" else V_SUPPLY_PU - vds
        i_d = dc[key]
        g = ac[key]
        rows.append([mode, vds, round(vg - vsrc, 4), vg, vsrc, i_d, vds / i_d, 1 / g])
    return rows


def _mode_rows(text, tag):
    out = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            out.append([parts[1]] + [float(p) for p in parts[2:]])
    return out


def delay_rows(values, chains, vdd):
    """[n, p, load, tphl, tplh, tpd, tf, tr, tin, e_fall, e_rise, e_mean, cin_per_fin] per inverter."""
    rows = []
    for name, n, p, load, _, _, m in chains:
        v = {k: values[f"{name}_{k}"] for k in ("tphl", "tplh", "tf", "tr", "tin", "qf", "qr", "qin")}
        e_fall = -v["qf"] * vdd / m     # supply current flows out of the + terminal: i(v) < 0
        e_rise = -v["qr"] * vdd / m
        cin = v["qin"] / vdd / m
        rows.append([n, p, load, v["tphl"], v["tplh"], (v["tphl"] + v["tplh"]) / 2, v["tf"], v["tr"], v["tin"],
                     e_fall, e_rise, (e_fall + e_rise) / 2, cin / (n + p)])
    return rows


def pn_ratio():
    """P fins per N fin for equal edges: ID_n / ID_p at Vgs = Vds = VDD/2..VDD (tt table)."""
    ns, ps = read_csv(TABLES / "gmid_nmos_tt.csv"), read_csv(TABLES / "gmid_pmos_tt.csv")
    vdd = max(r["vgs_V"] for r in ns)

    def mean_on(rows):
        # mean of the saturation current at Vds = VDD and at VDD/2, Vgs = VDD: the two ends of an edge
        return sum(r["id_A"] for r in rows if abs(r["vgs_V"] - vdd) < 1e-6) / 2
    return mean_on(ns) / mean_on(ps)


def run_corner(corner):
    c = ngrun.corner(corner)
    vdd = float(c["vdd"])
    base = ROOT / "build" / "runs" / "tables" / corner
    TABLES.mkdir(parents=True, exist_ok=True)
    how = (f"generated by benches/tables.py --corner {corner} (ngspice, ASAP7 7nm_{c['process'].upper()}.pm, "
           f"VDD {vdd} V, {c['temp']} C)")
    summary = []
    gm = {}
    for dev in ("nmos", "pmos"):
        rows = gmid_table(corner, vdd, dev, base / f"gmid_{dev}")
        gm[dev] = rows
        vt = threshold(rows, round(vdd, 4))
        write_csv(TABLES / f"gmid_{dev}_{corner}.csv",
                  [how, f"{dev}_lvt nfin=1 l=20n, source at 0; per fin; PMOS as magnitudes. ID: operating point; "
                        f"gm, Cgg: 1 MHz AC on the gate (Re dId/dVg, Im dIg/dVg / omega); gds: 1 MHz AC on the drain",
                   f"threshold (ID = 1 uA per fin at Vds = VDD): {vt:.4f} V"],
                  ["vds_V", "vgs_V", "id_A", "gm_S", "gm_id_per_V", "gds_S", "cgg_F", "gm_gds", "ft_Hz"], rows)
        at = {(r[0], r[1]): r for r in rows}
        top = at[(round(vdd, 4), round(vdd, 4))]
        half = at[(round(vdd / 2, 4), round(vdd, 4))]
        summary += [(f"{dev}_vt_1uA", vt, "V", "Vgs at ID = 1 uA per fin, Vds = VDD"),
                    (f"{dev}_id_vdd", top[2], "A", "ID per fin, Vgs = Vds = VDD"),
                    (f"{dev}_id_vdd_half", half[2], "A", "ID per fin, Vgs = VDD, Vds = VDD/2"),
                    (f"{dev}_cgg_on", half[6], "F", "Cgg per fin, Vgs = VDD, Vds = VDD/2"),
                    (f"{dev}_cgg_off", at[(round(vdd / 2, 4), 0.0)][6], "F", "Cgg per fin, Vgs = 0, Vds = VDD/2"),
                    (f"{dev}_id_off", at[(round(vdd, 4), 0.0)][2], "A", "ID per fin, Vgs = 0, Vds = VDD")]
        print(f"{corner} {dev}: vt {vt:.3f} V, id(vdd) {top[2] * 1e6:.1f} uA/fin, cgg {half[6] * 1e18:.1f} aF/fin")

    folder = base / "ron"
    ngrun.prepare(folder, corner, [])
    text, _ = ngrun.run(deck_ron(vdd), folder)
    rows = ron_rows(text, vdd)
    write_csv(TABLES / f"ron_nmos_{corner}.csv",
              [how, "nmos_lvt nfin=1 l=20n in triode; per fin. pd: source at 0, pad on the drain at vds. "
                    f"pu: drain on a {V_SUPPLY_PU} V supply, source on the pad at {V_SUPPLY_PU} - vds; vg = vsource + vgs",
               "r_static = vds / id; r_incr = dV/dI at the pad, gate and supply held (1 MHz AC): "
               "pd 1/gds, pu 1/(gm + gds)"],
              ["mode", "vds_V", "vgs_V", "vg_V", "vsource_V", "id_A", "r_static_ohm", "r_incr_ohm"], rows)
    for mode in ("pd", "pu"):
        r = [x for x in rows if x[0] == mode and abs(x[1] - 0.065) < 1e-6 and abs(x[2] - 0.6) < 1e-6][0]
        summary += [(f"ron_{mode}_static_0v6", r[6], "ohm", f"{mode}: Vds/ID per fin, Vgs = 0.6 V, Vds = 65 mV"),
                    (f"ron_{mode}_incr_0v6", r[7], "ohm", f"{mode}: dV/dI per fin at the pad, Vgs = 0.6 V, Vds = 65 mV")]
        print(f"{corner} ron {mode} at Vgs 0.6 V, 65 mV: {r[6]:.0f} ohm static, {r[7]:.0f} ohm incremental (per fin)")

    ratio = pn_ratio()
    chains = delay_chains(ratio)
    values = {}
    for chain in chains:
        folder = base / "delay" / chain[0]
        ngrun.prepare(folder, corner, [])
        values.update(ngrun.run(deck_delay(vdd, ratio, chain), folder)[1])
    rows = delay_rows(values, chains, vdd)
    write_csv(TABLES / f"delay_inv_{corner}.csv",
              [how, f"hand-written inverters, nmos_lvt N fins / pmos_lvt P fins, l=20n; P = round({ratio:.3f} x N) "
                    "from the tt ID table (equal edges); no wire load added",
               "load foN: an inverter chain tapered by N (stage m = 1, N, N^2, N^3, N^4; DUT is stage N^2), so the "
               "input edge and the load are those of fan-out N; load xfF: C on the output, input edge of fan-out 4",
               "tphl: output falling, tplh: output rising (50 %); tf, tr: 20-80 % output slew; tin: 20-80 % input "
               "rise; e_fall, e_rise: energy from VDD per output edge; cin_per_fin: input charge / VDD / (N + P)"],
              ["n_fins", "p_fins", "load", "tphl_s", "tplh_s", "tpd_s", "tf_s", "tr_s", "tin_s",
               "e_fall_J", "e_rise_J", "e_mean_J", "cin_per_fin_F"], rows)
    fo4 = [r for r in rows if r[2] == "fo4"]
    fo4_mean = sum(r[5] for r in fo4) / len(fo4)
    cin = sum(r[12] for r in fo4) / len(fo4)
    n2c2 = [r for r in rows if r[0] == 2 and r[2] == "2fF"][0]
    summary += [("pn_ratio", ratio, "", "P fins per N fin for equal edges (tt ID table)"),
                ("fo4_tpd", fo4_mean, "s", "FO4 delay, mean of both edges and of N = 1..8"),
                ("fo4_tphl", fo4[1][3], "s", "FO4, output falling, N = 2"),
                ("fo4_tplh", fo4[1][4], "s", "FO4, output rising, N = 2"),
                ("fo4_e_per_fin", fo4[1][11] / (fo4[1][0] + fo4[1][1]), "J",
                 "FO4 energy from VDD per transition, per fin (N + P)"),
                ("cin_per_fin", cin, "F", "inverter switching input capacitance per gate fin (FO4)"),
                ("n2_2fF_tpd", n2c2[5], "s", "N = 2 inverter into 2 fF, mean of both edges")]
    print(f"{corner} FO4 {fo4_mean * 1e12:.2f} ps, cin {cin * 1e18:.1f} aF/fin, P:N {ratio:.3f}")
    write_csv(TABLES / f"summary_{corner}.csv", [how, "key numbers of gmid_*, ron_nmos_*, delay_inv_* at this corner"],
              ["name", "value", "unit", "what"], summary)
    if corner == "tt":
        plot_gmid(gm["nmos"], gm["pmos"], vdd)


def plot_gmid(nrows, prows, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for rows, dev, col in ((nrows, "nmos_lvt", "C0"), (prows, "pmos_lvt", "C3")):
        for vds, ls in ((round(vdd / 2, 4), "--"), (round(vdd, 4), "-")):
            pts = [r for r in rows if abs(r[0] - vds) < 1e-6]
            x = [r[1] for r in pts]
            a1.plot(x, [r[4] for r in pts], ls, color=col, label=f"{dev}, Vds {vds:g} V")
            a2.semilogy(x, [r[2] * 1e6 for r in pts], ls, color=col, label=f"{dev}, Vds {vds:g} V")
    a1.set(xlabel="|Vgs| (V)", ylabel="gm/ID (1/V)", title="gm/ID, tt, 25 C")
    a2.set(xlabel="|Vgs| (V)", ylabel="|ID| per fin (uA)", title="ID per fin, tt, 25 C")
    for a in (a1, a2):
        a.grid(True, alpha=0.3)
    a1.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(PLOTS / "gmid.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--all", action="store_true", help="the four corners, tt first, one after another")
    args = parser.parse_args(argv)
    try:
        for corner in (CORNERS if args.all else [args.corner]):
            run_corner(corner)
    except ngrun.SpiceError as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
