"""Wire-load study: the model bench and the lane at wscale 1 and 2, at tt and ff_cold, against the locked limits.

Each case (corner, wscale) is one process in build/runs/wireload/<corner>_w<wscale>/: benches/model.py
(model.out) and then benches/lane.py (lane.out), both with --wscale, so every deck of the case, block
decks and the lane's own model part included, carries the same wire loads. Their printed `name = value`
figures are held to signoff/pam4tx.limits.toml; doc/wireload.md and doc/plots/wireload_margin.png are
written only when every case ran and printed every figure.

    python3 benches/wireload.py [--corners tt ff_cold] [--jobs 2] [--reuse]
"""
import argparse
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
RUNS = ROOT / "build" / "runs" / "wireload"
DOC = ROOT / "doc" / "wireload.md"
PLOT = ROOT / "doc" / "plots" / "wireload_margin.png"
CORNERS = ("tt", "ff_cold")        # ff_cold: the smallest eyes of the locked corners
WSCALES = (1, 2)
MAX_JOBS = 2

# (bench, printed figure, spec row of the limits or None: printed only, unit)
ROWS = [
    ("model", "swing_mvppd", "swing", "mVppd"),
    *(("model", f"zout_{side}_c{code}_ohm", "zout", "Ohm") for code in (0, 8, 15) for side in ("pu", "pd")),
    ("model", "rlm_pretrim", None, ""),
    ("model", "rlm", "rlm", ""),
    ("model", "eye_model_lower_mv", None, "mV"),
    ("model", "eye_model_middle_mv", None, "mV"),
    ("model", "eye_model_upper_mv", None, "mV"),
    ("model", "eye_width_ui", "eye_width", "UI"),
    ("model", "train_us", "train_time", "us"),
    ("lane", "bit_errors", "prbs_errors", "bits"),
    ("lane", "bits_compared", "prbs_bits", "bits"),
    ("lane", "eye_lower_mv", "eye_lower", "mV"),
    ("lane", "eye_middle_mv", "eye_middle", "mV"),
    ("lane", "eye_upper_mv", "eye_upper", "mV"),
    ("lane", "handoff_margin_ui", "handoff_margin", "UI"),
    ("lane", "energy_pj_per_bit", "energy", "pJ/b"),
    ("lane", "eye_error_pct", "model_agreement", "%"),
]


class WireloadError(RuntimeError):
    """A case that failed, a figure missing, or a limit that can't be read."""


def limits(path=ngrun.LIMITS):
    """{spec name: (min, max, corners or None)} of the locked limits; stretch rows are left out."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireloadError(f"can't read the limits {path}: {error}") from None
    out = {}
    for spec in table.get("spec", []):
        if spec.get("stretch"):
            continue
        out[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("corners"), spec["figure"])
    return out


def row_limit(spec, corner, bench, table):
    """(min, max) of a row at a corner: (None, None) for a printed row or a spec that skips the corner."""
    if spec is None:
        return None, None
    if spec not in table:
        raise WireloadError(f"the limits have no spec {spec}")
    lo, hi, corners, figure = table[spec]
    if figure.split(".")[0] != bench:
        raise WireloadError(f"spec {spec} judges {figure}, not a figure of the {bench} bench")
    if corners is not None and corner not in corners:
        return None, None
    return lo, hi


def passes(value, lo, hi):
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def margin_pct(value, lo, hi):
    """The margin to the nearer limit in % of that limit (negative: broken); None where there is no
    limit or the limit is 0 (a count held to 0 has no relative margin)."""
    sides = []
    if lo is not None and lo != 0:
        sides.append((value - lo) / abs(lo) * 100)
    if hi is not None and hi != 0:
        sides.append((hi - value) / abs(hi) * 100)
    return min(sides) if sides else None


def change(v1, v2, unit):
    """The change from wscale 1 to 2: in mV for a figure in mV, else in % of the wscale-1 value
    (absolute, in the figure's unit, where that value is 0). Returns (number, unit text)."""
    if unit == "mV":
        return v2 - v1, "mV"
    if v1 == 0:
        return v2 - v1, unit
    return (v2 - v1) / abs(v1) * 100, "%"


def read_figures(path, names):
    """The `name = value` figures a bench printed to path; every one of names must be there."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WireloadError(f"can't read {path}: {error}") from None
    figures = ngrun.values(text)
    missing = [n for n in names if n not in figures]
    if missing:
        raise WireloadError(f"{path} printed no {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(figures[n])]
    if bad:
        raise WireloadError(f"{path}: {', '.join(bad)} not finite")
    return figures


def case_name(corner, wscale):
    return f"{corner}_w{wscale:g}"


def bench_command(bench, corner, wscale, folder):
    return [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--corner", corner, "--wscale", f"{wscale:g}",
            "--folder", str(folder / bench)]


def run_case(corner, wscale, runs=None):
    """The model bench, then the lane, at one corner and wire-load scale; their output in the case folder.
    Returns the problems met (empty when both ran)."""
    folder = (runs or RUNS) / case_name(corner, wscale)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text(commit() + "\n")
    for bench in ("model", "lane"):
        for suffix in ("out", "err", "rc"):
            (folder / f"{bench}.{suffix}").unlink(missing_ok=True)
    for bench in ("model", "lane"):
        with open(folder / f"{bench}.out", "w") as out, open(folder / f"{bench}.err", "w") as err:
            done = subprocess.run(bench_command(bench, corner, wscale, folder), cwd=ROOT, stdout=out, stderr=err)
        (folder / f"{bench}.rc").write_text(f"{done.returncode}\n")
        if done.returncode != 0:
            return [f"{case_name(corner, wscale)}: {bench} exited {done.returncode}: {last_line(folder / f'{bench}.err')}"]
    return []


def last_line(path):
    try:
        lines = Path(path).read_text().strip().splitlines()
    except OSError:
        return "(no output)"
    return lines[-1] if lines else "(no output)"


def case_figures(corner, wscale, runs=None):
    """{bench: {name: value}} of a case that ran: both benches exited 0 and printed every figure."""
    folder = (runs or RUNS) / case_name(corner, wscale)
    out = {}
    for bench in ("model", "lane"):
        rc = folder / f"{bench}.rc"
        try:
            code = int(rc.read_text().strip())
        except (OSError, ValueError):
            raise WireloadError(f"{case_name(corner, wscale)}: {bench} did not finish (no {rc.name})") from None
        if code != 0:
            raise WireloadError(f"{case_name(corner, wscale)}: {bench} exited {code}: {last_line(folder / f'{bench}.err')}")
        names = [k for b, k, _, _ in ROWS if b == bench] + ["cpu_s"]
        out[bench] = read_figures(folder / f"{bench}.out", names)
    if out["lane"].get("wscale", 1.0) != wscale or out["model"].get("wscale", 1.0) != wscale:
        raise WireloadError(f"{case_name(corner, wscale)}: the benches ran at another wscale")
    return out


def table_rows(corner, by_wscale, table):
    """One corner's rows: figure, limit, values at wscale 1 and 2, change, margins and mark."""
    rows = []
    for bench, key, spec, unit in ROWS:
        lo, hi = row_limit(spec, corner, bench, table)
        v1, v2 = by_wscale[1][bench][key], by_wscale[2][bench][key]
        m1, m2 = margin_pct(v1, lo, hi), margin_pct(v2, lo, hi)
        if lo is None and hi is None:
            mark = ""
        elif not passes(v1, lo, hi):
            mark = "fails at 1"
        elif not passes(v2, lo, hi):
            mark = "broken at 2"
        else:
            mark = ""
        rows.append({"bench": bench, "key": key, "spec": spec, "unit": unit, "lo": lo, "hi": hi, "v1": v1, "v2": v2,
                     "change": change(v1, v2, unit), "m1": m1, "m2": m2, "mark": mark})
    return rows


def fmt(x):
    if x is None:
        return "-"
    if x == int(x) and abs(x) < 1e6:
        return f"{int(x)}"
    return f"{x:.4g}"


def limit_text(lo, hi):
    if lo is None and hi is None:
        return "printed"
    if lo is not None and hi is not None:
        return f"{fmt(lo)}..{fmt(hi)}"
    return f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}"


def pct(x):
    return "-" if x is None else f"{x:+.1f}"


def markdown(rows_by_corner, cpu, commits, command):
    head = commits[0] if len(set(commits)) == 1 else ", ".join(sorted(set(commits)))
    lines = [f"# Wire load: generated by {command} from commit {head}; do not edit", "",
             "Every local net's wire load (0.15 fF x cscale x wscale) at wscale 1 and doubled, in every deck of a "
             "run: the model bench's block decks and static, zout and step runs, and the lane's regulator, driver "
             "and PRBS7 transient. Schematic (hand-written subcircuits, ngspice with the kit's BSIM-CMG models); "
             "the model eyes and eye width are the model's on those transistor runs. Limits from "
             "signoff/pam4tx.limits.toml; margin in % of the nearer limit (a count held to 0 has none); "
             "change in mV for figures in mV, else in % of the wscale-1 value.", ""]
    broken = [(c, r["key"]) for c, rows in rows_by_corner.items() for r in rows if r["mark"] == "broken at 2"]
    lines.append("Rows a doubled load breaks: " + (", ".join(f"{k} at {c}" for c, k in broken) if broken else "none") + ".")
    for corner, rows in rows_by_corner.items():
        lines += ["", f"## {corner}", "",
                  "| figure | bench | limit | wscale 1 | wscale 2 | change | margin 1 (%) | margin 2 (%) | |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            delta, unit = r["change"]
            lines.append(f"| {r['key']} | {r['bench']} | {limit_text(r['lo'], r['hi'])} | {fmt(r['v1'])} | "
                         f"{fmt(r['v2'])} | {delta:+.3g} {unit} | {pct(r['m1'])} | {pct(r['m2'])} | "
                         f"{'**' + r['mark'] + '**' if r['mark'] else ''} |")
    lines += ["", "## Runs", "", "| case | commit | folder | model cpu_s | lane cpu_s (its model part included) |",
              "|---|---|---|---|---|"]
    for ((corner, w), (c_model, c_lane)), sha in zip(cpu.items(), commits):
        lines.append(f"| {corner}, wscale {w} | {sha} | build/runs/wireload/{case_name(corner, w)} | {c_model:.0f} | "
                     f"{c_lane:.0f} |")
    return "\n".join(lines) + "\n"


def plot(rows_by_corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(rows_by_corner), figsize=(3.6 * len(rows_by_corner), 3.6), dpi=80, sharey=True,
                             squeeze=False)
    for ax, (corner, rows) in zip(axes[0], rows_by_corner.items()):
        for r in rows:
            if r["m1"] is None or r["m2"] is None:
                continue
            ax.plot([1, 2], [r["m1"], r["m2"]], marker="o", ms=3, lw=0.8, color="tab:red" if r["m2"] < 0 else "0.55")
            ax.annotate(r["key"].removesuffix("_ohm").removesuffix("_mv"), (2, r["m2"]), fontsize=5,
                        xytext=(3, 0), textcoords="offset points", va="center")
        ax.set_yscale("symlog", linthresh=20)
        ax.axhline(0, color="k", lw=0.6)
        ax.set_xticks([1, 2])
        ax.set_xlim(0.8, 2.9)
        ax.set_xlabel("wscale")
        ax.set_title(corner, fontsize=9)
    axes[0][0].set_ylabel("margin to limit (% of limit)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def commit():
    """HEAD's short hash, with -dirty when the sources the benches read differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "circuits", "model", "rtl", "signoff"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise WireloadError(f"git: {error}") from None
    return head + ("-dirty" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--reuse", action="store_true", help="write the table from the case folders already run")
    parser.add_argument("--write", default=str(DOC))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        sys.exit(f"wireload: --jobs {args.jobs}: 1 or 2 at once")
    known = ngrun.corners()
    unknown = [c for c in args.corners if c not in known]
    if unknown:
        sys.exit(f"wireload: no corner {', '.join(unknown)} in the limits")
    try:
        table = limits()
        cases = [(c, w) for c in args.corners for w in WSCALES]
        if not args.reuse:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                problems = [p for ps in pool.map(lambda cw: run_case(*cw), cases) for p in ps]
            if problems:
                raise WireloadError("; ".join(problems))
        figures, problems = {}, []
        for c, w in cases:
            try:
                figures[(c, w)] = case_figures(c, w)
            except WireloadError as error:
                problems.append(str(error))
        if problems:
            raise WireloadError("; ".join(problems))
        rows = {c: table_rows(c, {w: figures[(c, w)] for w in WSCALES}, table) for c in args.corners}
        commits = [(RUNS / case_name(c, w) / "commit").read_text().strip() for c, w in cases]
    except (WireloadError, OSError) as error:
        sys.exit(f"wireload: {error}; no table written")
    cpu = {(c, w): (figures[(c, w)]["model"]["cpu_s"], figures[(c, w)]["lane"]["cpu_s"]) for c, w in cases}
    command = "`make wireload` (`python3 benches/wireload.py`)" if argv_is_default(args) else \
        "`python3 benches/wireload.py " + " ".join(sys.argv[1:] if argv is None else argv) + "`"
    Path(args.write).write_text(markdown(rows, cpu, commits, command))
    plot(rows, args.plot)
    for c in args.corners:
        for r in rows[c]:
            if r["mark"]:
                print(f"# {c}: {r['key']} {r['mark']}: {fmt(r['v1'])} -> {fmt(r['v2'])} ({limit_text(r['lo'], r['hi'])})")
    print(f"wrote {args.write} and {args.plot}")


def argv_is_default(args):
    return list(args.corners) == list(CORNERS) and not args.reuse and args.write == str(DOC) and args.plot == str(PLOT)


if __name__ == "__main__":
    main()
