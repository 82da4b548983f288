"""Run a plain ngspice deck at one corner of the specification, in a run folder of its own.

The deck includes two files that this runner writes beside it:
  header.spice  the kit's models for the corner, .temp, and the corner's .params (vdd, rscale, cscale)
  cells.spice   the project's circuits named on the command line (circuits/NAME.sp), or kit cells
Under signoff, $SIGNOFF_HEADER and $SIGNOFF_NETLIST are copied in their place, so the figures are
those of the netlist that signoff judges.

A run fails (exit 1) on any ngspice error, an aborted analysis (ASAP7 aborts with exit code 0, so
the log is read), a failed measure, or a deck that ran no analysis. Figures printed as
'name = number' are echoed on standard output.

    python3 benches/ngrun.py DECK [--corner tt] [--cells drv predrv] [--folder build/runs/X]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pam4tx.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open input file|^undefined parameter|no simulations run|"
                    r"is not a valid .* line|could not find a valid modelname|unknown subckt|cannot find",
                    re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)", re.M)


class SpiceError(RuntimeError):
    """A simulation that failed, aborted or gave no figures."""


def corners():
    """The specification's corners, by name: process, vdd, temp and params (rscale, cscale)."""
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in table["corner"]}


def corner(name):
    try:
        return corners()[name]
    except KeyError:
        raise SpiceError(f"no corner {name!r} in {LIMITS.name}; known: {', '.join(corners())}") from None


def header_text(name):
    """Models, temperature and parameters of one corner, as signoff writes them.

    name is a corner of the limits by name, or a corner table of the same keys (name, process, vdd,
    temp, params), such as a crossed corner of benches/crossings.toml."""
    c = name if isinstance(name, dict) else corner(name)
    if isinstance(name, dict):
        missing = [k for k in ("name", "process", "vdd", "temp") if k not in c]
        if missing:
            raise SpiceError(f"corner table without {', '.join(missing)}")
        name = c["name"]
    lines = [f"* corner {name}", f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def kit_cell(name):
    """One kit standard cell's subcircuit (with its sub-subcircuits), devices renamed for the OSDI model."""
    text = KIT_CELLS.read_text()
    blocks = re.findall(rf"(?ms)^\.subckt (?:PM_{name}%\S+|{name})\s.*?^\.ends.*?$", text)
    if not blocks:
        raise SpiceError(f"the kit has no cell {name}")
    renamed = (re.sub(r"(?m)^M(\w+)(.*?) W=\S+", r"NM\1\2", b) for b in blocks)  # OSDI devices start with N; BSIM-CMG takes nfin, not W
    return "\n".join(renamed) + "\n"


def cells_text(names):
    """The project's circuits and kit cells named, as one netlist."""
    out = ["* cells: " + " ".join(names)]
    for name in names:
        path = ROOT / "circuits" / f"{name}.sp"
        if path.exists():
            out.append(path.read_text())
        elif "_ASAP7_75t_" in name:
            out.append(kit_cell(name))
        else:
            raise SpiceError(f"no circuit {path.relative_to(ROOT)} and no kit cell {name}")
    return "\n".join(out) + "\n"


def spiceinit_dir():
    """A folder holding ngspice's start-up file: the kit's OSDI model, one thread."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return Path(os.environ["SPICE_USERINIT_DIR"])
    folder = ROOT / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n"
    path = folder / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        spare = folder / f".spiceinit.{os.getpid()}"          # runs side by side never see a half-written file
        spare.write_text(text)
        os.replace(spare, path)
    return folder


def prepare(folder, corner_name, cells):
    """Write header.spice and cells.spice into the run folder: signoff's, or this runner's.
    corner_name is a corner's name or a corner table (header_text)."""
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        for source, name in ((os.environ["SIGNOFF_HEADER"], "header.spice"), (os.environ["SIGNOFF_NETLIST"], "cells.spice")):
            target = folder / name
            if not (target.exists() and os.path.samefile(source, target)):    # signoff's run folder is often this one
                shutil.copyfile(source, target)
    else:
        (folder / "header.spice").write_text(header_text(corner_name))
        (folder / "cells.spice").write_text(cells_text(cells))


def beside(folder, name, error=None):
    """folder/name, a run folder of its own holding copies of folder's header.spice and cells.spice (the
    same corner and netlist). A missing file raises error (a SpiceError class; SpiceError by default)."""
    folder = Path(folder)
    sub = folder / name
    sub.mkdir(parents=True, exist_ok=True)
    for f in ("header.spice", "cells.spice"):
        source = folder / f
        if not source.exists():
            raise (error or SpiceError)(f"{name}: no {source}")
        if source.resolve() != (sub / f).resolve():
            shutil.copyfile(source, sub / f)
    return sub


def check_log(text, where):
    """Raise on anything in an ngspice log that voids the run."""
    if m := ERRORS.search(text):
        line = text[max(0, text.rfind("\n", 0, m.start()) + 1):text.find("\n", m.end())]
        raise SpiceError(f"{where}: ngspice: {line.strip()}")
    if m := FAILED_MEASURE.search(text):
        raise SpiceError(f"{where}: the measure {m[1] or m[2]} failed")
    if not re.search(r"Doing analysis at TEMP|Initial Transient Solution|No\. of Data Rows", text):
        raise SpiceError(f"{where}: the deck ran no analysis")


def values(text):
    """Every 'name = number' line, the last one of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def run(deck, folder, timeout_steps=None):
    """Run deck (a path inside folder, or text) with ngspice in folder; return (log text, figures)."""
    folder = Path(folder)
    if isinstance(deck, str) and "\n" in deck:
        path = folder / "deck.sp"
        path.write_text(deck)
    else:
        path = Path(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit_dir()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited {done.returncode}: {text.strip().splitlines()[-1:]}")
    check_log(text, str(path))
    return text, values(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    if not deck.exists():
        sys.exit(f"ngrun: no deck {deck}")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / deck.stem / args.corner)
    prepare(folder, args.corner, args.cells)
    shutil.copyfile(deck, folder / deck.name)
    try:
        text, figures = run(folder / deck.name, folder)
    except SpiceError as error:
        sys.exit(f"ngrun: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
