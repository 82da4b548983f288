"""Crossed corners of the blocks: each block's shortest deck at the corners of benches/crossings.toml.

Each run goes in build/runs/crossed/<crossing>/<deck>/ and leaves result.json (figures, CPU seconds,
the committed version of the deck and of every circuit it holds). --write turns the stored results
into doc/crossed_corners.md: each figure against its budget at every crossing.

    python3 benches/crossed.py --run [--decks D ...] [--crossings C ...] [--jobs 2]
    python3 benches/crossed.py --write doc/crossed_corners.md
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
CROSSINGS = ROOT / "benches" / "crossings.toml"
DECKS = ROOT / "benches" / "blocks"
RUNS = ROOT / "build" / "runs" / "crossed"
RANGES = {"process": ("tt", "ss", "ff"), "vdd": (0.665, 0.735), "temp": (-40, 125),
          "rscale": (0.9, 1.1), "cscale": (0.9, 1.1)}


class CrossedError(RuntimeError):
    """A crossing table, deck or result that cannot be used."""


@dataclass(frozen=True)
class Check:
    """One figure a deck prints, held to [low, high]; reference: no written budget, the locked corners' span."""
    block: str
    deck: str
    figure: str
    label: str
    low: float = -math.inf
    high: float = math.inf
    source: str = ""
    reference: bool = False

    def budget(self):
        if self.low == self.high:
            text = f"= {self.low:g}"
        elif self.low == -math.inf:
            text = f"<= {self.high:g}"
        elif self.high == math.inf:
            text = f">= {self.low:g}"
        else:
            text = f"{self.low:g} .. {self.high:g}"
        return ("locked span " if self.reference else "") + text


ARCH = "doc/architecture.md"
CHECKS = [
    # clocks
    Check("clkbuf", "clkbuf_edges", "edge_p_max_ps", "p, pb 20-80 % edge, worst (ps)", high=15.0,
          source=f"{ARCH}, budgets"),
    Check("clkbuf", "clkbuf_timing", "gap_max_ps", "window gap, worst (ps)", high=3.0,
          source="clkbuf: windows tile, gap or overlap a few ps at most"),
    Check("clkbuf", "clkbuf_timing", "gap_min_ps", "window overlap, worst (ps)", low=-3.0,
          source="clkbuf: windows tile, gap or overlap a few ps at most"),
    Check("clkbuf", "clkbuf_timing", "cross_max_ps", "p against pb crossing, worst |ps|", high=1.6,
          source="tt, ss_hot, ss_cold, ff_cold", reference=True),
    Check("clkdiv", "clkdiv_reset", "sclk_first_edge_cycles", "first sclk rise, ck0 edges (release at ck0 low)",
          low=3, high=3, source=f"{ARCH}, clkdiv"),
    Check("clkdiv", "clkdiv_reset", "sclk_first_edge_cycles2", "first sclk rise, ck0 edges (release at ck0 high)",
          low=3, high=3, source=f"{ARCH}, clkdiv"),
    Check("clkdiv", "clkdiv_reset", "wclk_phase_ok", "wclk on sclk's rises, both dividers (1 = yes)",
          low=1, high=1, source=f"{ARCH}, clkdiv"),
    Check("clkdiv", "clkdiv_reset", "wclk_phase_ok2", "wclk phase, second divider (1 = yes)",
          low=1, high=1, source=f"{ARCH}, clkdiv"),
    Check("clkdiv", "clkdiv_reset", "held_ok", "outputs held in reset (1 = yes)", low=1, high=1,
          source=f"{ARCH}, clkdiv"),
    Check("clkdiv", "clkdiv_reset", "held_ok2", "outputs held in reset, second divider (1 = yes)", low=1, high=1,
          source=f"{ARCH}, clkdiv"),
    # data path
    Check("mux84", "mux84_window", "mux84_setup_ps", "set-up to sclk at the pins (ps)", high=35.0,
          source=f"{ARCH}, timing contract: valid 0..590 ps after the launching edge"),
    Check("mux84", "mux84_window", "mux84_hold_ps", "hold to sclk at the pins (ps)", high=0.0,
          source=f"{ARCH}, timing contract: valid 0..590 ps after the launching edge"),
    Check("retime", "retime_dff", "retime_dff_setup_ps", "flop set-up (ps)", high=43.4,
          source="datapath_chain's margins take 43.4 ps"),
    Check("retime", "retime_dff", "retime_dff_hold_ps", "flop hold (ps)", high=-13.4,
          source="datapath_chain's margins take -13.4 ps"),
    Check("retime", "retime_dff", "retime_dff_tcq_ps", "clock-to-q (ps)", low=6.3, high=15.7,
          source="tt, ss_hot, ss_cold, ff_cold", reference=True),
    Check("mux41", "mux41_edge", "mux41_edge_ps", "q, qb 20-80 % edge, worst (ps)", high=25.0,
          source=f"{ARCH}, budgets: final mux edge"),
    Check("mux41", "mux41_edge", "mux41_duty_err_pct", "duty error of q (%)", low=-1.24, high=1.24,
          source="tt, ss_hot, ss_cold, ff_cold", reference=True),
    Check("mux41", "mux41_edge", "mux41_ui_err_ps", "UI width error on q, worst (ps)", high=1.9,
          source="tt, ss_hot, ss_cold, ff_cold", reference=True),
    Check("mux41", "mux41_edge", "mux41_skew_ps", "q against qb crossing, worst (ps)", high=0.68,
          source="tt, ss_hot, ss_cold, ff_cold", reference=True),
]


def check_table(entry, where):
    """One crossing of crossings.toml, checked against the specification's ranges."""
    for key in ("name", "process", "vdd", "temp", "params", "why"):
        if key not in entry:
            raise CrossedError(f"{where}: crossing without {key}")
    name = entry["name"]
    if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)):
        raise CrossedError(f"{where}: crossing name {name!r} is not a plain lower-case name")
    if entry["process"] not in RANGES["process"]:
        raise CrossedError(f"{where}: {name}: process {entry['process']!r} is not one of {RANGES['process']}")
    params = entry["params"]
    for key, value in (("vdd", entry["vdd"]), ("temp", entry["temp"]),
                       ("rscale", params.get("rscale")), ("cscale", params.get("cscale"))):
        low, high = RANGES[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not low <= value <= high:
            raise CrossedError(f"{where}: {name}: {key} = {value!r} is outside {low}..{high}")
    if set(params) != {"rscale", "cscale"}:
        raise CrossedError(f"{where}: {name}: params must be rscale and cscale only")
    if not str(entry["why"]).strip():
        raise CrossedError(f"{where}: {name}: no reason given")
    return {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]), "temp": entry["temp"],
            "params": {"rscale": float(params["rscale"]), "cscale": float(params["cscale"])},
            "why": entry["why"]}


def crossings(path=CROSSINGS):
    """The crossed corners, by name, in file order; a locked corner's values are refused as a crossing."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"{path}: {error}") from None
    entries = table.get("crossing")
    if not entries:
        raise CrossedError(f"{path}: no [[crossing]] table")
    out = {}
    locked = {(c["process"], float(c["vdd"]), c["temp"], c["params"]["rscale"], c["params"]["cscale"]): n
              for n, c in ngrun.corners().items()}
    for i, entry in enumerate(entries):
        c = check_table(entry, f"{Path(path).name}, crossing {i + 1}")
        if c["name"] in out or c["name"] in locked.values():
            raise CrossedError(f"{path}: crossing {c['name']} named twice or named as a locked corner")
        key = (c["process"], c["vdd"], c["temp"], c["params"]["rscale"], c["params"]["cscale"])
        if key in locked:
            raise CrossedError(f"{path}: crossing {c['name']} is the locked corner {locked[key]}")
        out[c["name"]] = c
    return out


def subckt_files():
    """Each subcircuit defined under circuits/, by name: the file that holds it."""
    index = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text()):
            index[name.lower()] = path.stem
    return index


def instances(text):
    """The subcircuit named by every x line of a netlist."""
    names, joined = [], []
    for line in text.splitlines():
        line = line.split(";")[0].split("$")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        if not line or line[0] not in "xX":
            continue
        tokens = [t for t in line.split()[1:] if "=" not in t]
        if tokens:
            names.append(tokens[-1])
    return names


def deck_cells(text, index=None):
    """The project's circuits and kit cells a deck needs (ngrun's --cells), its own subcircuits left out."""
    index = subckt_files() if index is None else index
    own = {n.lower() for n in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    cells, todo = [], list(instances(text))
    while todo:
        name = todo.pop(0)
        low = name.lower()
        if low in own:
            continue
        if low in index:
            cell = index[low]
            if cell not in cells:
                cells.append(cell)
                todo += instances((ROOT / "circuits" / f"{cell}.sp").read_text())
        elif "_ASAP7_75t_" in name:
            if name not in cells:
                cells.append(name)
        else:
            raise CrossedError(f"no circuit or kit cell defines {name}")
    return cells


def strip_comments(text):
    lines = (re.split(r"[;$]", line)[0].rstrip() for line in text.splitlines() if not line.lstrip().startswith("*"))
    return "\n".join(line for line in lines if line)


def version(path):
    """The last commit of a file; '+' marks a working copy whose netlist differs from it, '(c)' one whose comments do."""
    rel = Path(path).resolve().relative_to(ROOT)
    run = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
    done = run("log", "-1", "--format=%h", "--", str(rel))
    commit = done.stdout.strip()
    if not commit:
        return "uncommitted"
    shown = run("show", f"HEAD:{rel}")
    if shown.returncode != 0:
        return commit + "+"
    now = Path(path).read_text()
    if shown.stdout == now:
        return commit
    return commit + ("(c)" if strip_comments(shown.stdout) == strip_comments(now) else "+")


def run_one(deck, crossing):
    """Run one deck at one crossing in its own folder; store and return its result."""
    source = DECKS / f"{deck}.sp"
    folder = RUNS / crossing["name"] / deck
    text = source.read_text()
    result = {"deck": deck, "crossing": crossing["name"], "corner": crossing, "ok": False, "error": "",
              "figures": {}, "cpu_s": None}
    try:
        cells = deck_cells(text)
        result["cells"] = cells
        result["versions"] = {f"benches/blocks/{deck}.sp": version(source)}
        result["versions"].update({f"circuits/{c}.sp": version(ROOT / "circuits" / f"{c}.sp")
                                   for c in cells if "_ASAP7_75t_" not in c})
        ngrun.prepare(folder, crossing, cells)
        (folder / source.name).write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            _, figures = ngrun.run(folder / source.name, folder)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            result["cpu_s"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1)
        result["figures"] = figures
        result["ok"] = True
    except (ngrun.SpiceError, CrossedError, OSError) as error:
        result["error"] = str(error).replace(str(ROOT) + "/", "")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def load(deck, name, runs=RUNS):
    """The stored result of one deck at one crossing, or None if it was never run."""
    path = Path(runs) / name / deck / "result.json"
    if not path.exists():
        return None
    try:
        result = json.loads(path.read_text())
        for key in ("ok", "figures", "error"):
            result[key]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CrossedError(f"{path}: garbled result ({error})") from None
    return result


def judge(check, result):
    """pass, fail, or (reference) within, beyond; a missing run, figure or number is never a pass."""
    if result is None:
        return "not run", None
    if not result["ok"]:
        return "fail (run)", None
    value = result["figures"].get(check.figure.lower())
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        return "fail (no figure)", None
    inside = check.low <= value <= check.high
    if check.reference:
        return ("within" if inside else "beyond"), value
    return ("pass" if inside else "fail"), value


def excess(check, value):
    """How far a value lies past its nearer limit, in units of the budget's scale (negative: inside)."""
    scale = max(abs(check.low) if math.isfinite(check.low) else 0, abs(check.high) if math.isfinite(check.high) else 0, 1e-12)
    return max(check.low - value, value - check.high) / scale


def worst(check, values):
    """The crossing whose value lies farthest toward or past the budget: (name, value), or None."""
    seen = [(n, v) for n, v in values.items() if v is not None]
    if not seen:
        return None
    return max(seen, key=lambda item: excess(check, item[1]))


def fmt(value):
    if value is None:
        return "-"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.3g}" if abs(value) >= 100 else f"{value:.2f}".rstrip("0").rstrip(".")


def table_text(names, corner_tables, runs=RUNS, checks=CHECKS):
    """The document: crossings, results against budgets, runs and their versions, failed runs."""
    out = ["# Crossed corners of the blocks (generated by `python3 benches/crossed.py --write "
           "doc/crossed_corners.md`)", "",
           "Each block's shortest deck under benches/blocks/ run once at the crossed corners of "
           "benches/crossings.toml, outside CI. Schematic (hand-written subcircuits, wire loads 0.15 fF, "
           "ngspice 45, the kit's BSIM-CMG models); the run of each column is `crossed.py --run` at that "
           "crossing, in build/runs/crossed/.", "",
           "## Crossings", "", "| crossing | process | VDD (V) | temp (C) | rscale, cscale | why |",
           "|---|---|---|---|---|---|"]
    for n in names:
        c = corner_tables[n]
        out.append(f"| {n} | {c['process']} | {c['vdd']:.3f} | {c['temp']} | {c['params']['rscale']:g}, "
                   f"{c['params']['cscale']:g} | {c['why']} |")
    out += ["", "## Figures against budgets", "",
            "A reference row has no written budget: its span is the worst of the four locked corners "
            "(the block's own runs), and a value beyond it is reported, not failed.", "",
            "| block | deck | figure | budget | " + " | ".join(names) + " | worst | status |",
            "|---|---|---|---|" + "---|" * len(names) + "---|---|"]
    failures = []
    for check in checks:
        cells, values, bad = [], {}, []
        for n in names:
            verdict, value = judge(check, load(check.deck, n, runs))
            values[n] = value
            mark = "" if verdict in ("pass", "within") else f" ({verdict})"
            cells.append(fmt(value) + mark if value is not None else verdict)
            if verdict not in ("pass", "within"):
                bad.append(n)
        w = worst(check, values)
        wtext = f"{fmt(w[1])} ({w[0]})" if w else "-"
        if check.reference:
            status = "within" if not bad else "beyond at " + ", ".join(bad)
        else:
            status = "pass" if not bad else "fail at " + ", ".join(bad)
            failures += [(check, n) for n in bad]
        out.append(f"| {check.block} | {check.deck} | {check.label} | {check.budget()} ({check.source}) | "
                   + " | ".join(cells) + f" | {wtext} | {status} |")
    out += ["", "## Runs", "", "CPU seconds of each run (one ngspice thread) and the version of its deck and "
            "circuits (last commit; `(c)`: the working copy differs from it in comments only, `+`: in its netlist).",
            "", "| deck | " + " | ".join(names) + " | versions |", "|---|" + "---|" * len(names) + "---|"]
    errors = []
    for deck in dict.fromkeys(c.deck for c in checks):
        row, versions = [], {}
        for n in names:
            r = load(deck, n, runs)
            if r is None:
                row.append("not run")
                continue
            row.append(fmt(r["cpu_s"]) if r["ok"] else "failed")
            versions.update({k: v for k, v in r.get("versions", {}).items()})
            if not r["ok"]:
                errors.append(f"- {deck} at {n}: {r['error']}")
        vtext = ", ".join(f"{Path(k).stem} {v}" for k, v in sorted(versions.items()))
        out.append(f"| {deck} | " + " | ".join(row) + f" | {vtext} |")
    if errors:
        out += ["", "## Failed runs", ""] + errors
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", action="store_true", help="run the decks at the crossings")
    parser.add_argument("--decks", nargs="*", help="decks to run (default: every deck of the checks)")
    parser.add_argument("--crossings", nargs="*", help="crossings to run (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--write", help="write the document from the stored results")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        sys.exit("crossed: runs outside signoff only (under signoff ngrun takes signoff's corner)")
    try:
        table = crossings()
        names = args.crossings or list(table)
        unknown = [n for n in names if n not in table]
        if unknown:
            raise CrossedError(f"no crossing {', '.join(unknown)} in {CROSSINGS.name}")
        decks = args.decks or list(dict.fromkeys(c.deck for c in CHECKS))
        missing = [d for d in decks if not (DECKS / f"{d}.sp").exists()]
        if missing:
            raise CrossedError(f"no deck {', '.join(missing)} under benches/blocks/")
        failed = 0
        if args.run:
            jobs = [(d, table[n]) for d in decks for n in names]
            with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                for r in pool.map(run_one, *zip(*jobs)):
                    figures = " ".join(f"{k} = {v:.6g}" for k, v in r["figures"].items()
                                       if any(c.deck == r["deck"] and c.figure.lower() == k for c in CHECKS))
                    print(f"{r['deck']} {r['crossing']} cpu_s = {r['cpu_s']} " +
                          (figures if r["ok"] else f"FAILED: {r['error']}"), flush=True)
                    failed += not r["ok"]
        if args.write:
            Path(args.write).write_text(table_text(list(table), table))
    except CrossedError as error:
        sys.exit(f"crossed: {error}")
    if failed:
        sys.exit(f"crossed: {failed} run(s) failed")


if __name__ == "__main__":
    main()
