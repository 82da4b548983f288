"""The comparator's input offset over fixed mismatch seeds: benches/blocks/sacmp_offset.sp once a seed.

Each run takes the corner's header (this runner's, or signoff's) with its '.option seed=' line set to
the seed; sacmp draws every device's threshold offset from it (mc=1). Prints each seed's straight and
swapped trip points, the sample standard deviation of the straight ones, the worst |offset| and the
worst residual |mean of straight and swapped|.

    python3 benches/sacmp_seeds.py [--corner tt] [--seeds 1 2 3 4 5 6 7 8] [--folder build/runs/sacmp_seeds]
"""
import argparse
import re
import shutil
import statistics
import sys
from pathlib import Path

import ngrun

DECK = ngrun.ROOT / "benches" / "blocks" / "sacmp_offset.sp"
SEED_LINE = re.compile(r"(?mi)^\.option\s+seed\s*=\s*\d+\s*$")


def seeded_header(text, seed):
    """The header text with its one '.option seed=' line set to seed."""
    if len(SEED_LINE.findall(text)) != 1:
        raise ngrun.SpiceError("the header has no single '.option seed=' line")
    return SEED_LINE.sub(f".option seed={int(seed)}", text)


def offsets(figures):
    """(straight, swapped) trip points of one run, in volts."""
    try:
        return figures["offset_v"], figures["offset_swap_v"]
    except KeyError as missing:
        raise ngrun.SpiceError(f"the offset run printed no {missing.args[0]}") from None


def summary(rows):
    """sigma of the straight offsets, worst |offset| of either kind, worst |(straight + swapped) / 2|."""
    if len(rows) < 2:
        raise ngrun.SpiceError("a sigma needs two seeds or more")
    straight = [a for a, _ in rows]
    return {"offset_sigma_v": statistics.stdev(straight),
            "offset_max_v": max(max(abs(a), abs(b)) for a, b in rows),
            "offset_mean_max_v": max(abs(a + b) / 2 for a, b in rows)}


def run_seed(folder, corner, seed):
    folder = Path(folder)
    ngrun.prepare(folder, corner, ["sacmp"])
    header = folder / "header.spice"
    header.write_text(seeded_header(header.read_text(), seed))
    shutil.copyfile(DECK, folder / DECK.name)
    _, figures = ngrun.run(folder / DECK.name, folder)
    return offsets(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 9)))
    parser.add_argument("--folder", default=str(ngrun.ROOT / "build" / "runs" / "sacmp_seeds"))
    args = parser.parse_args(argv)
    rows = []
    try:
        for seed in args.seeds:
            a, b = run_seed(Path(args.folder) / f"{args.corner}_seed{seed}", args.corner, seed)
            print(f"offset_v_seed{seed} = {a:.6g}")
            print(f"offset_swap_v_seed{seed} = {b:.6g}")
            rows.append((a, b))
        figures = summary(rows)
    except ngrun.SpiceError as error:
        sys.exit(f"sacmp_seeds: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
