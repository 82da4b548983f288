"""tx_digital in Icarus, its loops closed around the trim plant (model/trim_plant.py).

Environment: LOGIC_TABLE (block table), LOGIC_RESULTS (JSON lines, one a case, appended),
LOGIC_SEED (noise seed). Each case counts its failed checks; a case that raises writes no line,
and benches/logic.py counts it as not run.
"""
import copy
import importlib.util
import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]


def _load(name, path):
    # by path: benches/model.py would shadow the package model/ wherever benches/ comes first
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


trim_plant = _load("trim_plant", ROOT / "model" / "trim_plant.py")
rx = _load("lane_rx", ROOT / "benches" / "rx.py")      # the lane's own prbs7 and Gray mapping
TrimPlant, load_table, rlm = trim_plant.TrimPlant, trim_plant.load_table, trim_plant.rlm
FINE_MIN, FINE_MAX = trim_plant.FINE_MIN, trim_plant.FINE_MAX

HALF_SCLK_PS = 312.5                 # ck0 period: sclk = ck0 / 2, wclk = ck0 / 4
DIVIDER_START_PS = 3 * HALF_SCLK_PS   # clkdiv's first sclk edge: the third ck0 edge after release
TRAIN_LIMIT_US = 20.0
TIMEOUT_US = 8.0
RLM_MIN = 0.95

OUTPUTS = ("reg_rdata", "d_m", "d_l", "swing", "deemph", "idle", "trim_up", "trim_dn", "swing_fine", "en_sreg",
           "en_rreg", "en_trim", "cmp_clk", "cmp_swap", "cmp_sel", "dac", "trained", "trim_oor", "swing_lim", "reg_timeout")

(REG_CTRL, REG_SWING, REG_DEEMPH, REG_UP_OVR, REG_DN_OVR, REG_TRIM_UP, REG_TRIM_DN, REG_STATUS, REG_FINE_OVR,
 REG_FINE) = range(10)
CTRL_CAL, CTRL_TRIM_OVR, CTRL_FINE_OVR = 0x04, 0x08, 0x10
TAP = 2
RX_SWING_V = 0.250                   # the specification's swing at the receiver, code 8


def swing_units(code):
    """sreg's code ladder: V_s(c) = V_s(8) x u(c) / 140."""
    return 84 + 7 * code if code <= 8 else 108 + 4 * code


def rx_target_v(code):
    return RX_SWING_V * swing_units(code) / 140


def table():
    return load_table(os.environ["LOGIC_TABLE"])


def seed():
    return int(os.environ.get("LOGIC_SEED", "1"))


def now_us():
    return cocotb.utils.get_sim_time("ns") / 1000.0


def known(sig):
    s = str(sig.value)
    return not any(c in s for c in "xXzZuUwW-")


def uint(sig):
    return int(sig.value) if known(sig) else None


def sint5(value):
    return value - 32 if value is not None and value >= 16 else value


class Case:
    """Checks of one case: each failed check is counted and logged."""

    def __init__(self, dut, name):
        self.dut, self.name = dut, name
        self.checks, self.failures, self.unknown = 0, [], 0
        self.figures = {}
        self.t0_us = None

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures.append(what)
            self.dut._log.error(f"{self.name}: {what}")
        return ok

    def check_known(self, when):
        bad = [name for name in OUTPUTS if not known(getattr(self.dut, name))]
        self.unknown += len(bad)
        self.check(not bad, f"unknown outputs {when}: {', '.join(bad)}")

    def write(self):
        line = {"case": self.name, "checks": self.checks, "failures": self.failures,
                "unknown_outputs": self.unknown, **self.figures}
        with open(os.environ["LOGIC_RESULTS"], "a") as f:
            f.write(json.dumps(line) + "\n")


class Bench:
    """Clocks (stopped in reset, as clkdiv's), regulators and comparator around the logic."""

    def __init__(self, dut, plant, case):
        self.dut, self.plant, self.case = dut, plant, case
        self.cmp_clocks = 0
        self.sent_deemph = set()
        self.seen = set()
        self.trace = []
        self.fines = []

    async def clocks(self):
        dut = self.dut
        s = w = 0
        while True:
            if dut.rst_n.value != 1:
                dut.sclk.value = 0
                dut.wclk.value = 0
                await RisingEdge(dut.rst_n)
                await Timer(DIVIDER_START_PS, "ps")
                s = w = 0
                if dut.rst_n.value != 1:
                    continue
            s ^= 1
            if s:
                w ^= 1
            dut.sclk.value = s
            dut.wclk.value = w
            await Timer(HALF_SCLK_PS, "ps")

    async def reset_watch(self):
        # clkdiv's flops clear at once when rst_n falls
        while True:
            await FallingEdge(self.dut.rst_n)
            self.dut.sclk.value = 0
            self.dut.wclk.value = 0

    async def regulator(self, en, rdy, which):
        rdy.value = 0
        while True:
            if en.value != 1:
                await RisingEdge(en)
            t_rdy = self.plant.t_vs_rdy_s if which == "vs" else self.plant.t_vr_rdy_s
            if not math.isfinite(t_rdy):
                await FallingEdge(en)
                continue
            await First(Timer(t_rdy * 1e12, "ps", round_mode="round"), FallingEdge(en))
            if en.value == 1:
                rdy.value = 1
                await FallingEdge(en)
            rdy.value = 0

    async def comparator(self):
        dut, plant, case = self.dut, self.plant, self.case
        t_decide_ps = plant.t_decide_s * 1e12
        while True:
            await RisingEdge(dut.cmp_clk)
            self.cmp_clocks += 1
            if uint(dut.en_trim) != 1:
                case.check(False, f"comparator clocked with en_trim low (its bias off), {now_us():.3f} us")
            d_m, d_l = uint(dut.d_m), uint(dut.d_l)
            codes = [uint(dut.swing), uint(dut.trim_up), uint(dut.trim_dn), uint(dut.deemph), uint(dut.dac),
                     uint(dut.cmp_sel), uint(dut.cmp_swap), uint(dut.idle), uint(dut.swing_fine)]
            if None in codes or d_m is None or d_l is None:
                case.check(False, f"unknown analog code at a comparator clock, {now_us():.3f} us")
                continue
            swing, tu, td, deemph, dac, sel, swap, idle, fine = codes
            fine = sint5(fine)
            self.sent_deemph.add(deemph)
            static = d_m in (0, 0xFF) and d_l in (0, 0xFF)
            if not static or idle:
                case.check(False, f"comparator clocked while the pads carry no static symbol, {now_us():.3f} us")
                continue
            if sel > TAP:
                case.check(False, f"cmp_sel {sel} (not used) at a comparator clock, {now_us():.3f} us")
                continue
            symbol = 2 * (d_m & 1) + (d_l & 1)
            self.seen.add(("tap", TAP, swap) if sel == TAP else (symbol, sel, swap))
            decision = plant.decide(symbol, sel, swap, dac, swing, sint5(tu), sint5(td), deemph, fine=fine)
            self.trace.append((round(now_us(), 4), symbol, sel, swap, round(plant.dac_v(swing, dac, fine), 6),
                               sint5(tu), sint5(td), fine, int(decision)))
            await Timer(t_decide_ps, "ps", round_mode="round")
            dut.cmp_out.value = int(decision)

    async def fine_watch(self):
        # every move of swing_fine on the pins
        while True:
            await self.dut.swing_fine.value_change
            self.fines.append((now_us(), sint5(uint(self.dut.swing_fine))))

    def fine_moves(self, since_us):
        return [f for t, f in self.fines if t > since_us]

    def start(self):
        cocotb.start_soon(self.fine_watch())
        cocotb.start_soon(self.clocks())
        cocotb.start_soon(self.reset_watch())
        cocotb.start_soon(self.regulator(self.dut.en_sreg, self.dut.vs_rdy, "vs"))
        cocotb.start_soon(self.regulator(self.dut.en_rreg, self.dut.vr_rdy, "vr"))
        cocotb.start_soon(self.comparator())


async def reset(dut, case, hold_ns=20):
    """rst_n low with the clocks stopped, outputs checked, then released."""
    dut.rst_n.value = 0
    await Timer(hold_ns, "ns")
    case.check_known("in reset")
    case.check(uint(dut.en_sreg) == 0 and uint(dut.en_trim) == 0 and uint(dut.trained) == 0 and uint(dut.d_m) == 0,
               "reset values: en_sreg, en_trim, trained and d_m not 0 in reset")
    dut.rst_n.value = 1
    case.t0_us = now_us()


async def begin(dut, name, plant):
    case = Case(dut, name)
    dut.rst_n.value = 0
    for sig in ("din", "reg_we", "reg_addr", "reg_wdata", "cmp_out", "vs_rdy", "vr_rdy"):
        getattr(dut, sig).value = 0
    bench = Bench(dut, plant, case)
    bench.start()
    await reset(dut, case)
    await Timer(50, "ns")
    case.check_known("50 ns after release")
    return case, bench


async def wclk_fall(dut, n=1):
    for _ in range(n):
        await FallingEdge(dut.wclk)


async def write(dut, addr, data):
    await wclk_fall(dut)
    dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, addr, data
    await wclk_fall(dut)
    dut.reg_we.value = 0


async def read(dut, addr):
    await wclk_fall(dut)
    dut.reg_addr.value = addr
    await Timer(100, "ps")
    return uint(dut.reg_rdata)


async def wait_done(dut, limit_us):
    """Until trained, trim_oor or reg_timeout rises, or limit_us from now; returns the flags."""
    flags = ("trained", "trim_oor", "reg_timeout")
    if not any(uint(getattr(dut, f)) for f in flags):
        await First(*(RisingEdge(getattr(dut, f)) for f in flags), Timer(limit_us, "us"))
    await Timer(1, "ns")
    return {f: uint(getattr(dut, f)) for f in flags}


async def trained_levels(dut, case, plant, expect_reach=True, label="", swing_trim=True):
    """Status, read-back, RLM and the swing at the receiver from the plant's levels at the codes on the pins."""
    status = await read(dut, REG_STATUS)
    tu_reg, td_reg, fine_reg = await read(dut, REG_TRIM_UP), await read(dut, REG_TRIM_DN), await read(dut, REG_FINE)
    tu, td, code = sint5(uint(dut.trim_up)), sint5(uint(dut.trim_dn)), uint(dut.swing)
    fine = sint5(uint(dut.swing_fine))
    case.check(None not in (status, tu_reg, td_reg, fine_reg), f"{label}register read unknown")
    if None in (status, tu, td, fine, fine_reg):
        return None
    case.check(sint5(tu_reg) == tu and sint5(td_reg) == td, f"{label}trim read-back {tu_reg}, {td_reg} against pins {tu}, {td}")
    case.check(sint5(fine_reg) == fine, f"{label}swing_fine read-back {sint5(fine_reg)} against pins {fine}")
    case.check((status >> 3) & 1 == 0, f"{label}sequencer still busy when done (status 0x{status:02x})")
    case.check(uint(dut.en_trim) == 0, f"{label}en_trim still high when done: the trim cells draw in data mode")
    case.check(uint(dut.cmp_sel) == TAP, f"{label}cmp_sel {uint(dut.cmp_sel)} when done: a pad's switch on in data mode")
    case.check(status >> 7 == uint(dut.swing_lim), f"{label}status swing_lim {status >> 7} against pin {uint(dut.swing_lim)}")
    case.figures[f"{label}passes"] = (status >> 4) & 7
    case.figures[f"{label}trim_up"], case.figures[f"{label}trim_dn"] = tu, td
    case.figures[f"{label}swing_fine"], case.figures[f"{label}swing_lim"] = fine, bool(status >> 7)
    pre = rlm(plant.rx_levels(code, fine=fine))
    post = rlm(plant.rx_levels(code, tu, td, fine))
    case.figures[f"{label}rlm_pretrim"], case.figures[f"{label}rlm"] = round(pre, 4), round(post, 4)
    swing, steps = swing_error(plant, code, fine, tu, td)
    case.figures[f"{label}swing_rx_mv"], case.figures[f"{label}swing_error_steps"] = round(1e3 * swing, 2), round(steps, 2)
    if expect_reach:
        case.check(uint(dut.trained) == 1 and uint(dut.trim_oor) == 0 and uint(dut.reg_timeout) == 0,
                   f"{label}flags trained/trim_oor/reg_timeout = {uint(dut.trained)}/{uint(dut.trim_oor)}/{uint(dut.reg_timeout)}, expected 1/0/0")
        case.check(post >= RLM_MIN, f"{label}RLM after trim {post:.4f} < {RLM_MIN} (before {pre:.4f}; codes {tu}, {td})")
        if swing_trim and fine not in (FINE_MIN, FINE_MAX):
            limit = swing_limit_steps(plant, code, fine)
            case.check(abs(steps) <= limit, f"{label}swing at the receiver {1e3 * swing:.2f} mVppd, {steps:+.2f} steps of "
                       f"swing_fine from {1e3 * rx_target_v(code):.2f} (code {code}, swing_fine {fine}; limit {limit:.2f})")
            case.check(uint(dut.swing_lim) == 0, f"{label}swing_lim set at swing_fine {fine}")
    return post


def swing_limit_steps(plant, code, fine):
    """A step of swing_fine at code 8, the swing row's code. Elsewhere half a step of rounding and the
    DAC's resolution: half a DAC step on the tap and a step on the span, each over a step of swing_fine."""
    if code == 8:
        return 1.0
    lsb = plant.dac_v(code, 1, fine) - plant.dac_v(code, 0, fine)
    resolution = (lsb / 2 / plant.t["vrtap_v"] + lsb / plant.pad_span(code, fine)) / plant.t["fine_step"]
    return max(1.0, 0.5 + resolution)


def swing_error(plant, code, fine, tu=0, td=0):
    """The receiver's swing at the codes given, and its error from the target in steps of swing_fine there."""
    def swing(f):
        rx = plant.rx_levels(code, tu, td, f)
        return rx[3] - rx[0]
    step = swing(fine + 1) - swing(fine) if fine < FINE_MAX else swing(fine) - swing(fine - 1)
    return swing(fine), (swing(fine) - rx_target_v(code)) / step


async def train_case(dut, name, plant, limit_us=TRAIN_LIMIT_US, case=None, bench=None):
    if case is None:
        case, bench = await begin(dut, name, plant)
    flags = await wait_done(dut, limit_us + 5)
    case.figures["train_us"] = round(now_us() - case.t0_us, 3)
    case.figures.update({k: bool(v) for k, v in flags.items()})
    case.check(flags["trained"] == 1, f"not trained: flags {flags}")
    case.check(now_us() - case.t0_us <= limit_us, f"reset to trained {now_us() - case.t0_us:.2f} us > {limit_us} us")
    case.check(bench.sent_deemph <= {0}, f"de-emphasis codes {sorted(bench.sent_deemph)} at the comparator while training")
    check_searches(case, bench)
    moves = bench.fine_moves(case.t0_us)
    case.figures["fine_moves"] = moves
    case.check(len(moves) <= 2, f"swing_fine moved {len(moves)} times in one training ({moves}), at most 2")
    await trained_levels(dut, case, plant)
    return case, bench


def check_searches(case, bench, tap=True):
    """Every pad at every symbol, and the tap, compared straight and swapped."""
    want = [(k, pad, swap) for k in range(4) for pad in (0, 1) for swap in (0, 1)]
    want += [("tap", TAP, swap) for swap in (0, 1)] if tap else []
    missing = [w for w in want if w not in bench.seen]
    case.check(not missing, f"inputs never compared (symbol, sel, swap): {missing}")
    if not tap:
        case.check(not any(s[0] == "tap" for s in bench.seen), "the tap compared although the swing trim is skipped")


def plant_of(tbl=None, **kw):
    return TrimPlant(tbl or table(), seed=seed(), **kw)


def shifted_table(units_up, units_dn, trim_gain=1.0, tbl=None):
    """The table with the inner levels moved by so many of the table's trim units, and the trims'
    effect scaled by trim_gain."""
    t = copy.deepcopy(tbl or table())
    for side in ("p", "n"):
        t[f"{side}_v"][:, 2] += units_up * t[f"d{side}_dtu"][:, 2]
        t[f"{side}_v"][:, 1] += units_dn * t[f"d{side}_dtd"][:, 1]
        t[f"d{side}_dtu"] *= trim_gain
        t[f"d{side}_dtd"] *= trim_gain
    rx_gain = (t["rx_v"][:, 3] - t["rx_v"][:, 0]) / ((t["p_v"][:, 3] - t["n_v"][:, 3]) - (t["p_v"][:, 0] - t["n_v"][:, 0]))
    for k in (1, 2):
        t["rx_v"][:, k] = rx_gain * (t["p_v"][:, k] - t["n_v"][:, k])
    return t


LEVEL_ROWS = ("p_v", "n_v", "dp_dtu", "dn_dtu", "dp_dtd", "dn_dtd", "rx_v")


def gain_table(rel_gain, droop=0.0):
    """The table's driver with every level scaled so that code 8 at swing_fine 0 gives rel_gain x the
    target at the receiver; with droop, each code gains a row at swing_fine 15 whose levels fall short
    of V_s's rise by that fraction (the driver's gain falling as V_s rises)."""
    t = copy.deepcopy(table())
    rx = TrimPlant(t).rx_levels(8)
    scale = rel_gain * rx_target_v(8) / (rx[3] - rx[0])
    for key in LEVEL_ROWS:
        t[key] = t[key] * scale
    if droop:
        rows, vs, arrays = [], [], {k: [] for k in LEVEL_ROWS}
        for i, (code, fine) in enumerate(t["rows"]):
            rows.append((code, fine))
            vs.append(t["vs_v"][i])
            for k in LEVEL_ROWS:
                arrays[k].append(t[k][i])
            if fine == 0:
                up = 1 + FINE_MAX * t["fine_step"]
                rows.append((code, FINE_MAX))
                vs.append(t["vs_v"][i] * up)
                for k in LEVEL_ROWS:
                    arrays[k].append(t[k][i] * up * (1 - droop))
        t["rows"], t["vs_v"] = rows, np.array(vs)
        t.update({k: np.array(v) for k, v in arrays.items()})
    return t


@cocotb.test()
async def nominal(dut):
    plant = plant_of()
    case, bench = await begin(dut, "nominal", plant)
    await Timer(100, "ns")
    case.check(uint(dut.en_sreg) == 1 and uint(dut.en_rreg) == 1, "regulators not enabled 100 ns after release")
    case.check(uint(dut.en_trim) == 1, "trim cells not enabled 100 ns after release")
    regs = (REG_CTRL, REG_SWING, REG_DEEMPH, REG_UP_OVR, REG_DN_OVR, REG_FINE_OVR, REG_FINE)
    resets = [await read(dut, a) for a in regs]
    case.check(resets == [0, 8, 1, 0, 0, 0, 0],
               f"reset values of CTRL, SWING, DEEMPH, TRIM_UP_OVR, TRIM_DN_OVR, FINE_OVR, FINE: {resets}")
    case, _ = await train_case(dut, "nominal", plant, case=case, bench=bench)
    if os.environ.get("LOGIC_TRACE"):
        Path(os.environ["LOGIC_TRACE"]).write_text(json.dumps(
            {"t0_us": case.t0_us, "done_us": case.t0_us + case.figures["train_us"],
             "columns": ["t_us", "symbol", "sel", "swap", "dac_v", "trim_up", "trim_dn", "swing_fine", "decision"],
             "rows": bench.trace}) + "\n")
    case.write()


@cocotb.test()
async def trim_override(dut):
    plant = plant_of()
    case, _ = await train_case(dut, "trim_override", plant)
    tu, td = sint5(uint(dut.trim_up)), sint5(uint(dut.trim_dn))
    await write(dut, REG_UP_OVR, 5)
    await write(dut, REG_DN_OVR, 0x1C)
    case.check((sint5(uint(dut.trim_up)), sint5(uint(dut.trim_dn))) == (tu, td), "override values used before CTRL.trim_ovr")
    await write(dut, REG_CTRL, CTRL_TRIM_OVR)
    await Timer(5, "ns")
    case.check((sint5(uint(dut.trim_up)), sint5(uint(dut.trim_dn))) == (5, -4),
               f"override: pins {sint5(uint(dut.trim_up))}, {sint5(uint(dut.trim_dn))}, expected 5, -4")
    rb = (sint5(await read(dut, REG_TRIM_UP)), sint5(await read(dut, REG_TRIM_DN)))
    case.check(rb == (5, -4), f"override read-back {rb}, expected (5, -4)")
    case.check(await read(dut, REG_CTRL) == CTRL_TRIM_OVR, "CTRL read-back")
    await write(dut, REG_CTRL, 0x00)
    await Timer(5, "ns")
    case.check((sint5(uint(dut.trim_up)), sint5(uint(dut.trim_dn))) == (tu, td), "trained codes not back after the override")
    case.write()


@cocotb.test()
async def fine_override(dut):
    plant = plant_of()
    case, bench = await train_case(dut, "fine_override", plant)
    fine = sint5(uint(dut.swing_fine))
    await write(dut, REG_FINE_OVR, 0x1B)
    case.check(sint5(uint(dut.swing_fine)) == fine, "swing_fine override used before CTRL.fine_ovr")
    case.check(await read(dut, REG_FINE_OVR) == 0x1B, "FINE_OVR read-back")
    # the override and a calibration start in one write: the swing trim is skipped
    t_start = now_us()
    bench.seen.clear()
    await write(dut, REG_CTRL, CTRL_FINE_OVR | CTRL_CAL)
    await Timer(5, "ns")
    case.check(sint5(uint(dut.swing_fine)) == -5, f"override: swing_fine pins {sint5(uint(dut.swing_fine))}, expected -5")
    flags = await wait_done(dut, TRAIN_LIMIT_US)
    case.check(flags["trained"] == 1, f"retraining with the override: flags {flags}")
    check_searches(case, bench, tap=False)
    moves = bench.fine_moves(t_start + 0.005)
    case.check(not moves, f"swing_fine moved while overridden: {moves}")
    case.check(await read(dut, REG_CTRL) == CTRL_FINE_OVR, "CTRL read-back")
    await trained_levels(dut, case, plant, label="ovr_", swing_trim=False)
    case.check(case.figures.get("ovr_swing_fine") == -5, f"swing_fine {case.figures.get('ovr_swing_fine')} read back, expected -5")
    await write(dut, REG_CTRL, 0x00)
    await Timer(5, "ns")
    case.check(sint5(uint(dut.swing_fine)) == fine, f"trained swing_fine {fine} not back after the override")
    # the override written inside a swing trim: it ends there, training goes on at the override's code
    await write(dut, REG_CTRL, CTRL_CAL)
    await First(RisingEdge(dut.cmp_clk), Timer(2, "us"))
    await Timer(500, "ns")
    await write(dut, REG_CTRL, CTRL_FINE_OVR)
    t_ovr = now_us()
    flags = await wait_done(dut, TRAIN_LIMIT_US)
    case.check(flags["trained"] == 1, f"override inside the swing trim: flags {flags}")
    case.check(not bench.fine_moves(t_ovr + 0.005), f"swing_fine moved after the override: {bench.fine_moves(t_ovr)}")
    await trained_levels(dut, case, plant, label="mid_", swing_trim=False)
    await write(dut, REG_CTRL, 0x00)
    await Timer(5, "ns")
    case.check(sint5(uint(dut.swing_fine)) == fine, f"swing_fine {sint5(uint(dut.swing_fine))} after the override "
               f"inside a swing trim, expected the trained {fine} (the swing trim ended without a correction)")
    case.write()


@cocotb.test()
async def offset_pos(dut):
    case, _ = await train_case(dut, "offset_pos", plant_of(offset_v=+0.025))
    case.write()


@cocotb.test()
async def offset_neg(dut):
    case, _ = await train_case(dut, "offset_neg", plant_of(offset_v=-0.025))
    case.write()


@cocotb.test()
async def vs_error_pos(dut):
    # sreg's V_s 3 % high while the tap holds: swing_fine comes out about 3 lower
    case, _ = await train_case(dut, "vs_error_pos", plant_of(vs_scale=1.03))
    case.write()


@cocotb.test()
async def vs_error_neg(dut):
    case, _ = await train_case(dut, "vs_error_neg", plant_of(vs_scale=0.97))
    case.write()


@cocotb.test()
async def gain_low(dut):
    # the driver's gain 10 % under the target at swing_fine 0, as at ff_cold
    case, _ = await train_case(dut, "gain_low", plant_of(gain_table(0.90)))
    case.write()


async def fine_end(dut, name, rel_gain, end):
    plant = plant_of(gain_table(rel_gain))
    case, _ = await train_case(dut, name, plant)
    case.check(case.figures.get("swing_fine") == end and case.figures.get("swing_lim") is True,
               f"swing_fine {case.figures.get('swing_fine')}, swing_lim {case.figures.get('swing_lim')}: expected {end}, set")
    case.write()


@cocotb.test()
async def fine_end_high(dut):
    # needs +25 %
    await fine_end(dut, "fine_end_high", 0.80, FINE_MAX)


@cocotb.test()
async def fine_end_low(dut):
    # needs -20 %
    await fine_end(dut, "fine_end_low", 1.25, FINE_MIN)


@cocotb.test()
async def unreachable(dut):
    plant = plant_of(shifted_table(-24, +22))
    case, bench = await begin(dut, "unreachable", plant)
    flags = await wait_done(dut, TRAIN_LIMIT_US + 5)
    case.figures["end_us"] = round(now_us() - case.t0_us, 3)
    case.check(flags == {"trained": 0, "trim_oor": 1, "reg_timeout": 0}, f"flags {flags}, expected trim_oor alone")
    clocks = bench.cmp_clocks
    await Timer(2, "us")
    status = await read(dut, REG_STATUS)
    case.check(status is not None and (status >> 3) & 1 == 0, "sequencer still busy after trim_oor")
    case.check(bench.cmp_clocks == clocks, "comparator still clocked after trim_oor")
    case.check(uint(dut.en_trim) == 0, "en_trim still high after trim_oor")
    case.write()


@cocotb.test()
async def regulator_never_ready(dut):
    plant = plant_of(t_vr_rdy_s=math.inf)
    case, bench = await begin(dut, "regulator_never_ready", plant)
    flags = await wait_done(dut, TRAIN_LIMIT_US + 5)
    t = now_us() - case.t0_us
    case.figures["timeout_us"] = round(t, 3)
    case.check(flags == {"trained": 0, "trim_oor": 0, "reg_timeout": 1}, f"flags {flags}, expected reg_timeout alone")
    case.check(TIMEOUT_US - 0.1 <= t <= TIMEOUT_US + 0.1, f"reg_timeout at {t:.3f} us after release, expected 8 us")
    case.check(bench.cmp_clocks == 0, "the comparator was clocked although a regulator never reported ready")
    case.check(uint(dut.en_trim) == 0, "en_trim still high after reg_timeout")
    case.write()


@cocotb.test()
async def late_regulators_four_passes(dut):
    # the worst case: ready 7.9 us after enable; the driver's gain 10 % low and falling 2.5 % over the
    # fine range (the typical table's gain falls 2.9 % from code 8 to 15, +19.6 % of V_s), so the swing
    # trim corrects twice; trim steps 0.45 of the legs' weight, so each pass leaves about half the
    # error and the inner trim takes four passes
    tbl = shifted_table(-5, +5, trim_gain=0.45, tbl=gain_table(0.90, droop=0.025))
    plant = plant_of(tbl, t_vs_rdy_s=7.9e-6, t_vr_rdy_s=7.9e-6)
    case, _ = await train_case(dut, "late_regulators_four_passes", plant)
    case.check(case.figures.get("passes") == 4, f"{case.figures.get('passes')} passes, the case needs 4")
    case.check(len(case.figures.get("fine_moves", [])) == 2,
               f"swing_fine moves {case.figures.get('fine_moves')}, the case needs two corrections")
    case.write()


@cocotb.test()
async def deemph_forced(dut):
    plant = plant_of()
    case, bench = await begin(dut, "deemph_forced", plant)
    await wait_done(dut, TRAIN_LIMIT_US + 5)
    await write(dut, REG_DEEMPH, 3)
    await write(dut, REG_CTRL, CTRL_CAL)
    await Timer(50, "ns")
    case.check(uint(dut.trained) == 0, "trained still set after a calibration start")
    before = bench.cmp_clocks
    bench.sent_deemph.clear()
    bench.seen.clear()
    flags = await wait_done(dut, TRAIN_LIMIT_US)
    case.check(flags["trained"] == 1, f"retraining: flags {flags}")
    check_searches(case, bench)
    case.check(bench.cmp_clocks > before, "no comparator clock while retraining")
    case.check(bench.sent_deemph == {0}, f"de-emphasis codes {sorted(bench.sent_deemph)} while training, expected 0")
    case.check(uint(dut.deemph) == 3, f"de-emphasis {uint(dut.deemph)} after training, expected 3 (restored)")
    await trained_levels(dut, case, plant)
    case.write()


async def swing_writes(dut, name, offset_v=None):
    plant = plant_of(offset_v=offset_v)
    case, bench = await begin(dut, name, plant)
    await wait_done(dut, TRAIN_LIMIT_US + 5)
    await trained_levels(dut, case, plant, label="code8_")
    for code in (15, 0):
        await write(dut, REG_SWING, code)
        await Timer(20, "ns")
        case.check(uint(dut.trained) == 0 and uint(dut.swing) == code, f"code {code}: no retrain, or swing pin not {code}")
        case.check(uint(dut.en_trim) == 1, f"code {code}: en_trim not raised for the retrain")
        bench.sent_deemph.clear()
        bench.seen.clear()
        flags = await wait_done(dut, TRAIN_LIMIT_US)
        case.check(bench.sent_deemph <= {0}, f"code {code}: de-emphasis on while training")
        reach = plant.in_dac_span(code, abs(plant.offset_v) + 3 * plant.noise_v, sint5(uint(dut.swing_fine)))
        case.figures[f"code{code}_reach"] = reach
        if reach:
            check_searches(case, bench)
            await trained_levels(dut, case, plant, label=f"code{code}_")
        else:
            # a level plus the offset lies past a DAC end: the search flags the part
            case.check(flags == {"trained": 0, "trim_oor": 1, "reg_timeout": 0},
                       f"code {code}: flags {flags}, expected trim_oor (a level +- offset outside the DAC span)")
    case.write()


@cocotb.test()
async def swing_writes_nominal(dut):
    await swing_writes(dut, "swing_writes_nominal")


@cocotb.test()
async def swing_writes_offset_pos(dut):
    await swing_writes(dut, "swing_writes_offset_pos", +0.025)


@cocotb.test()
async def swing_writes_offset_neg(dut):
    await swing_writes(dut, "swing_writes_offset_neg", -0.025)


async def collect_symbols(dut, n_periods):
    """Symbols on d_m/d_l, 8 a sclk period, sampled at sclk's falling edge."""
    symbols = []
    for _ in range(n_periods):
        await FallingEdge(dut.sclk)
        m, l = uint(dut.d_m), uint(dut.d_l)
        if m is None or l is None:
            symbols += [-1] * 8
            continue
        symbols += [2 * ((m >> k) & 1) + ((l >> k) & 1) for k in range(8)]
    return symbols


def find(sub, seq):
    n = len(sub)
    for i in range(len(seq) - n + 1):
        if seq[i:i + n] == sub:
            return i
    return -1


@cocotb.test()
async def idle_entry_exit(dut):
    plant = plant_of()
    case, _ = await begin(dut, "idle_entry_exit", plant)
    await wait_done(dut, TRAIN_LIMIT_US + 5)
    await write(dut, REG_CTRL, 0x01)
    await Timer(20, "ns")
    case.check(uint(dut.idle) == 1, "idle pin not set by CTRL.idle")
    symbols = await collect_symbols(dut, 32)
    case.check(set(symbols) == {0}, f"pads not static in idle: symbols {sorted(set(symbols))}")
    case.check(uint(dut.trained) == 1, "trained lost in idle")
    await write(dut, REG_CTRL, 0x00)
    await Timer(20, "ns")
    case.check(uint(dut.idle) == 0, "idle pin still set after exit")
    await drive_words(dut, case, 48)
    await trained_levels(dut, case, plant)
    case.write()


async def drive_words(dut, case, n_words, label="din"):
    """Random Gray words on din, one a wclk, and the symbols on d_m/d_l compared with them."""
    import random
    rng = random.Random(seed())
    words = [rng.getrandbits(32) for _ in range(n_words)]
    got = cocotb.start_soon(collect_symbols(dut, 2 * n_words + 16))
    for w in words:
        await FallingEdge(dut.wclk)
        dut.din.value = w
    await FallingEdge(dut.wclk)
    dut.din.value = 0
    symbols = await got
    sent = []
    for w in words:
        bits = [(w >> (2 * k + j)) & 1 for k in range(16) for j in (1, 0)]
        sent += [int(v) for v in rx.gray_levels(bits)]
    at = find(sent[:64], symbols)
    case.check(at >= 0, f"{label}: the first 64 symbols sent not found on d_m/d_l")
    if at >= 0:
        tail = symbols[at:at + len(sent)]
        errors = sum(a != b for a, b in zip(tail, sent)) + len(sent) - len(tail)
        case.check(errors == 0, f"{label}: {errors} of {len(sent)} symbols differ on d_m/d_l")
        case.figures[f"{label}_latency_symbols"] = at
    return sent


@cocotb.test()
async def reset_mid_training(dut):
    plant = plant_of()
    case, bench = await begin(dut, "reset_mid_training", plant)
    # reset 1 us into the first pass
    await First(RisingEdge(dut.cmp_clk), Timer(TIMEOUT_US + 1, "us"))
    await Timer(1, "us")
    case.check(bench.cmp_clocks > 0 and uint(dut.trained) == 0, "not training 1 us after the first comparator clock")
    await reset(dut, case, hold_ns=50)
    flags = await wait_done(dut, TRAIN_LIMIT_US + 5)
    case.figures["train_us"] = round(now_us() - case.t0_us, 3)
    case.check(flags["trained"] == 1, f"not trained after the second reset: flags {flags}")
    case.check(now_us() - case.t0_us <= TRAIN_LIMIT_US, "reset to trained over 20 us after the second reset")
    await trained_levels(dut, case, plant)
    case.check_known("after training")
    case.write()


@cocotb.test()
async def data_mapping(dut):
    plant = plant_of()
    case, _ = await begin(dut, "data_mapping", plant)
    await wait_done(dut, TRAIN_LIMIT_US + 5)
    await drive_words(dut, case, 64)
    # prbs7 from its seed against the lane's reference stream
    got = cocotb.start_soon(collect_symbols(dut, 96))
    await write(dut, REG_CTRL, 0x02)
    symbols = await got
    ref = [int(v) for v in rx.gray_levels(rx.prbs7(2 * 512))]
    at = find(ref[:64], symbols)
    case.check(at >= 0, "prbs7: its first 64 symbols not found on d_m/d_l")
    if at >= 0:
        tail = symbols[at:]
        errors = sum(a != b for a, b in zip(tail, ref))
        case.check(len(tail) >= 500 and errors == 0, f"prbs7: {errors} of {len(tail)} symbols differ")
        case.check(set(symbols[:at]) <= {0}, "prbs7: data before the first prbs symbol")
    await trained_levels(dut, case, plant)
    case.write()


@cocotb.test()
async def retrain_codes(dut):
    """The nominal training at code 8, then a swing write to each code of LOGIC_CODES and its retraining:
    the codes and flags the logic ends with at each (benches/logic.py --train --codes)."""
    plant = plant_of()
    case, bench = await begin(dut, "retrain_codes", plant)
    flags = await wait_done(dut, TRAIN_LIMIT_US + 5)
    train_us = round(now_us() - case.t0_us, 3)
    by_code = {}
    for code in [8] + [int(c) for c in os.environ.get("LOGIC_CODES", "").split(",") if c]:
        if code != 8:
            await write(dut, REG_SWING, code)
            await Timer(20, "ns")
            case.check(uint(dut.trained) == 0 and uint(dut.swing) == code, f"code {code}: no retrain after the write")
            flags = await wait_done(dut, TRAIN_LIMIT_US)
        status = await read(dut, REG_STATUS)
        values = (uint(dut.trim_up), uint(dut.trim_dn), uint(dut.swing_fine), status)
        case.check(None not in values, f"code {code}: codes or status unknown")
        if None in values:
            continue
        by_code[str(code)] = {"trim_up": sint5(values[0]), "trim_dn": sint5(values[1]), "swing_fine": sint5(values[2]),
                              "swing_lim": bool(status >> 7), **{k: bool(v) for k, v in flags.items()}}
    case.figures.update({"train_us": train_us, "by_code": by_code})
    case.write()
