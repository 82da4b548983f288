"""The channel bench: |SDD21| of circuits/channel.sp from an ngspice .ac run.

A plain ngspice deck drives the channel differentially from a 100 Ohm source (50 Ohm a side, AC 0.5 V
and 0.5 V at 180 degrees) into 50 Ohm a side (100 Ohm differential), so SDD21 = 2 (v(outp) - v(outn)).
It prints, as signoff reads them:

    loss_6g4_db   insertion loss at 6.4 GHz, positive dB (specification row channel_loss, 2.85..3.15)
    loss_12g8_db  insertion loss at 12.8 GHz, for the datasheet
    dc_gain       |SDD21| at 100 kHz: the DC differential gain into 100 Ohm, for the datasheet
    cpu_s         CPU seconds of the ngspice run

No corner moves the channel (a bench part), so it runs once. It works in $SIGNOFF_DIR when set, else
build/runs/channel/, and exits non-zero with a message on a missing netlist, any ngspice error, or a
figure it can't read.

    python3 benches/channel.py [--netlist circuits/channel.sp]
"""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngrun  # noqa: E402

NETLIST = ROOT / "circuits" / "channel.sp"
POINTS = (("dc_gain", 100e3), ("loss_6g4_db", 6.4e9), ("loss_12g8_db", 12.8e9))


def deck_text(netlist):
    lines = [
        "channel bench: |SDD21| of the channel, 100 Ohm differential source and termination",
        f".include {netlist}",
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac 0.5 180",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "xch inp inn outp outn channel",
        "rtp outp 0 50",
        "rtn outn 0 50",
        ".control",
    ]
    for name, f in POINTS:
        gain = "2 * mag(v(outp) - v(outn))"
        lines += [f"ac lin 1 {f:.6g} {f:.6g}",
                  f"let {name} = {gain}" if name == "dc_gain" else f"let {name} = -db({gain})",
                  f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(values):
    """The three figures from the run's 'name = number' lines; raises on one missing or out of reason."""
    out = {}
    for name, _ in POINTS:
        if name not in values or not math.isfinite(values[name]):
            raise ngrun.SpiceError(f"no figure {name} in the ngspice output")
        out[name] = values[name]
    if not 0 < out["dc_gain"] <= 1 + 1e-6:
        raise ngrun.SpiceError(f"dc_gain = {out['dc_gain']:g} is not a passive channel's")
    if not 0 < out["loss_6g4_db"] < 100 or not 0 < out["loss_12g8_db"] < 100:
        raise ngrun.SpiceError("the losses read are not a passive channel's")
    return out


def measure(netlist=NETLIST, folder=None):
    """Run the deck on netlist; returns {name: value}."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ngrun.SpiceError(f"no channel netlist {netlist} (regenerate: python3 -m model.channel --write)")
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "channel")
    folder.mkdir(parents=True, exist_ok=True)
    _, values = ngrun.run(deck_text(netlist), folder)
    return read_figures(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", default=str(NETLIST))
    args = parser.parse_args(argv)
    try:
        figures = measure(args.netlist)
    except (ngrun.SpiceError, OSError) as error:
        sys.exit(f"channel: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    main()
