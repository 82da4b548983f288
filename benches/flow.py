"""The flow bench: tx_digital through the kit's stock OpenROAD flow, and its worst slacks at each library corner.

Signoff runs it as the command bench `flow` with no corner; by hand, `python3 benches/flow.py [--folder F]`.
It runs flow/run.sh in its own folder ($SIGNOFF_DIR when set, else build/runs/flow): the stock flow on one
thread, then flow/sta.tcl in one OpenSTA session for each library corner (slow: the kit's SS Liberty, fast:
FF), on the routed layout and the flow's extracted parasitics, with flow/constraints.sdc and its 5 % derate.
It prints, as signoff reads them:

    route_violations     the detailed router's last count of DRC violations
    setup_slack_slow_ns  worst setup slack, slow library corner
    hold_slack_slow_ns   worst hold slack, slow library corner
    setup_slack_fast_ns  worst setup slack, fast library corner
    hold_slack_fast_ns   worst hold slack, fast library corner
    cpu_s                CPU seconds of the flow and the timing runs

and, as comments, the design's standard-cell area and instance count. It exits non-zero, with the reason,
when the flow fails or a report, a section or a number is missing or garbled.
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = Path("asap7") / "tx_digital" / "base"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
SECTION = re.compile(r"^section (setup|hold|end)\s*$", re.M)
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
TIME_UNIT = re.compile(r"^\s*time\s+1(ps|ns)\s*$", re.M)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
STA_ERROR = re.compile(r"^\[?ERROR\b.*$|^Error\b.*$", re.M)
AGREE = 0.01                       # report_worst_slack against the worst reported path, in the report's unit


class FlowError(RuntimeError):
    """A flow or timing run that failed, or a report that can't be read."""


def number(text, what):
    if not NUMBER.match(text):
        raise FlowError(f"{what} is not a number: {text!r}")
    return float(text)


def route_violations(log_text):
    """The detailed router's final violation count: the last 'Number of violations' of its log."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("no 'Number of violations' line in the detailed router's log")
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed router's log does not end its routing")
    last = counts[-1]
    if not last.isdigit():
        raise FlowError(f"the router's violation count is not a count: {last!r}")
    return int(last)


def worst_of(values):
    """The worst (least) of several slacks."""
    values = list(values)
    if not values:
        raise FlowError("no slack to take the worst of")
    return min(values)


def side_slack(text, side):
    """Worst slack of one section (side 'max' for setup, 'min' for hold), in the report's unit: the least of its
    paths, which must agree with its report_worst_slack line."""
    paths = []
    for value, verdict in PATH_SLACK.findall(text):
        slack = number(value, "a path's slack")
        if (slack < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"a slack of {value} marked {verdict}")
        paths.append(slack)
    if not paths:
        raise FlowError(f"no timed path in the {side} section")
    lines = WORST.findall(text)
    if len(lines) != 1 or lines[0][0] != side:
        raise FlowError(f"the {side} section needs one 'worst slack {side}' line, found {len(lines)}")
    reported = number(lines[0][1], f"worst slack {side}")
    worst = worst_of(paths)
    if abs(worst - reported) > AGREE:
        raise FlowError(f"worst {side} path slack {worst:g} disagrees with report_worst_slack's {reported:g}")
    return worst


def worst_slacks(sta_text):
    """(setup, hold) worst slacks in ns from one corner's timing report (flow/sta.tcl)."""
    error = STA_ERROR.search(sta_text)
    if error:
        raise FlowError("the timing run reports an error: " + error.group(0).strip())
    units = TIME_UNIT.findall(sta_text)
    if len(units) != 1:
        raise FlowError("the timing report does not state its time unit once (report_units)")
    scale = 1e-3 if units[0] == "ps" else 1.0
    marks = [(m.group(1), m.start(), m.end()) for m in SECTION.finditer(sta_text)]
    if [name for name, _, _ in marks] != ["setup", "hold", "end"]:
        raise FlowError("the timing report's sections are not setup, hold, end: "
                        + ", ".join(name for name, _, _ in marks))
    setup = side_slack(sta_text[marks[0][2]:marks[1][1]], "max")
    hold = side_slack(sta_text[marks[1][2]:marks[2][1]], "min")
    return setup * scale, hold * scale


def design_size(report_json_text):
    """(standard-cell area in um^2, instance count) from the flow's final metrics (6_report.json)."""
    try:
        metrics = json.loads(report_json_text)
        return float(metrics["finish__design__instance__area"]), int(metrics["finish__design__instance__count"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the final metrics have no area or instance count ({error})") from None


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_figures(work):
    """The bench's figures from a finished run folder."""
    logs = Path(work) / "logs" / DESIGN
    figures = {"route_violations": route_violations(read_text(logs / "5_2_route.log"))}
    for corner in CORNERS:
        setup, hold = worst_slacks(read_text(Path(work) / f"sta_{corner}.rpt"))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    area, count = design_size(read_text(logs / "6_report.json"))
    return figures, area, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR or build/runs/flow)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    # a fresh flow: make would keep a stale step's results
    shutil.rmtree(work, ignore_errors=True)
    log = folder / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        sys.exit("flow: flow/run.sh failed (exit %d); the end of %s:\n%s" % (done.returncode, log, "\n".join(tail)))
    try:
        figures, area, count = read_figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"# standard-cell area {area:.1f} um^2, {count} instances")
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
