"""The regulators' operating point by a DC temperature sweep.

ngspice's op of sreg and rreg at their data-mode loads ends "timestep too small" at -40 C. The same deck
solves when the operating point is found at 25 C and carried along a DC sweep of temperature to the
corner's (5 C steps, each point started from the last); where op converges both give the same figures.
The solution is the sweep's last point, read from its ascii raw file. KLU (klu=True) halves the gmin
stepping's cost of the DAC's decks; with it the regulators' deck ends in a singular matrix at ff_cold, so
there it is one of the retries, with other pivot thresholds, of a regulator deck whose sweep fails.
start_point() reads a sweep's first point (25 C): the start of another deck's sweep at the same corner
(benches/lane.py's reg_dc_deck, start=). A deck whose first try fails is tried without its start, then
with other pivot thresholds (attempts()).

    nodes = regop.solve(folder, "reg_c8", lane.reg_dc_deck(rails, loads, 1.0), regop.temperature(folder))
    start = regop.start_point(folder / "reg_c8" / regop.RAW)
"""
import re
from pathlib import Path

import ngrun

T_START_C = 25.0
T_STEP_C = 5.0
RAW = "reg.raw"


class RegopError(ngrun.SpiceError):
    """A sweep that failed, or a raw file that is missing or garbled."""


def header_value(folder, line, what):
    """A number from folder/header.spice (signoff's header under signoff): the first group of the line
    pattern `line`; what names it in the message when it is missing."""
    path = Path(folder) / "header.spice"
    try:
        found = re.search(rf"(?im)^{line}\s*([-+\d.eE]+)\s*$", path.read_text())
    except OSError as error:
        raise RegopError(f"regop: can't read {path}: {error}") from None
    if not found:
        raise RegopError(f"regop: {path} sets no {what}")
    return float(found[1])


def temperature(folder):
    """The corner's temperature: the .temp line of folder/header.spice."""
    return header_value(folder, r"\.temp\s+", ".temp")


def supply(folder):
    """The corner's VDD: the .param vdd line of folder/header.spice."""
    return header_value(folder, r"\.param\s+vdd\s*=", "vdd")


NEWTON_ALONE = "optran 1 0 0 0 0 0"    # Newton's iteration, then neither gmin nor source stepping nor a transient


def sweep_control(temp, klu=False, newton_alone=False):
    step = T_STEP_C if temp >= T_START_C else -T_STEP_C
    return [".option klu"] * klu + [".control", *[NEWTON_ALONE] * newton_alone, f"dc temp {T_START_C:g} {temp:g} {step:g}",
                                    "set filetype=ascii", f"write {RAW}", ".endc"]


def sweep_deck(deck_text, temp, klu=False):
    """deck_text with its .control block (op) replaced by the temperature sweep. A deck with a start
    (.nodeset) takes Newton's iteration from it alone at 25 C: where Newton fails there, gmin or source
    stepping from the start cost more than ngspice's own order from 0 V (the deck without its start,
    attempts())."""
    blocks = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$", deck_text)
    if len(blocks) != 1:
        raise RegopError(f"regop: the deck has {len(blocks)} .control blocks, expected one")
    started = re.search(r"(?m)^\.nodeset ", deck_text) is not None
    return deck_text.replace(blocks[0], "\n".join(sweep_control(temp, klu, started)), 1)


def node_name(name):
    """'v(xsreg.a)' or 'xsreg.a' -> 'xsreg.a'; a current ('i(v1)', 'v1#branch') keeps its form."""
    found = re.fullmatch(r"v\((.*)\)", name)
    return found[1] if found else name


def read_raw(path, temp=None, first=False, currents=False):
    """{node: volts} at the last point of an ascii raw file (with first, its first point); the sweep
    variable and currents ('#branch', 'i(...)') are dropped, unless currents: then the sources' currents
    'i(v...)' stay, in amperes. Fails on a missing, short or garbled file, or (temp given) a point that
    is not at temp."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RegopError(f"regop: can't read {path}: {error}") from None
    head, sep, values = text.partition("\nValues:\n")
    found = re.search(r"(?ms)^Variables:\s*\n(.*)\Z", head)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    if not (sep and found and count and points):
        raise RegopError(f"regop: {path} is not an ascii raw file")
    names = []
    for line in found[1].splitlines():
        words = line.split()
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise RegopError(f"regop: {path}: bad variable line {line!r}")
        names.append(node_name(words[1].lower()))
    n, m = int(count[1]), int(points[1])
    if len(names) != n or n < 2 or m < 1:
        raise RegopError(f"regop: {path}: {len(names)} names for {n} variables, {m} points")
    tokens = values.split()
    if len(tokens) != (n + 1) * m:
        raise RegopError(f"regop: {path}: {len(tokens)} words, expected {m} points of an index and {n} values")
    numbers = []
    for point in range(m):
        words = tokens[point * (n + 1):(point + 1) * (n + 1)]
        if words[0] != str(point):              # each point opens with its index
            raise RegopError(f"regop: {path}: point {point} is out of order")
        try:
            numbers += [float(w) for w in words[1:]]
        except ValueError:
            raise RegopError(f"regop: {path}: point {point} holds a word that is not a number") from None
    if len(numbers) != n * m:
        raise RegopError(f"regop: {path}: {len(numbers)} values, expected {n} x {m}")
    last = dict(zip(names, numbers[:n] if first else numbers[-n:]))
    sweep = names[0]
    if temp is not None and abs(last[sweep] - temp) > 1e-6:
        raise RegopError(f"regop: {path}: the sweep {'started' if first else 'ended'} at {last[sweep]:g} C, not {temp:g} C")
    return {name: v for name, v in last.items()
            if name != sweep and "#" not in name and (not name.startswith("i(") or currents)}


def start_point(path):
    """{node: volts} at the first point (T_START_C) of a sweep's ascii raw file: where the sweep of another
    deck at the same corner starts."""
    return read_raw(path, T_START_C, first=True)


PIVREL_RETRIES = ("0.01", "0.3", "0.001", "0.05", "0.5")   # where the deck's own pivrel loses the 25 C point (doc/failures.md)
KLU_PIVRELS = (None, "0.01", "0.001")   # tried first: a failed KLU sweep costs a fifth of a failed sparse one (ss_cold, code 8)


def plain_deck(deck_text):
    """deck_text without its start: no .nodeset lines, no gminsteps=0 (ngspice's own order of gmin and
    source stepping from 0 V)."""
    text = re.sub(r"(?m)^\.nodeset .*\n", "", deck_text)
    return re.sub(r"(?m)^\.option gminsteps=0\n", "", text)


def attempts(deck_text, klu=False):
    """(deck, klu) in the order tried: the deck as given; where it sets a start (nodesets or source
    stepping at once), the deck without it (plain_deck); where it sets pivrel, then KLU at its own pivrel
    and at KLU_PIVRELS, then the sparse solver at each of PIVREL_RETRIES, on the deck without its start."""
    tries = [(deck_text, klu)]
    plain = plain_deck(deck_text)
    if plain != deck_text:
        tries.append((plain, klu))
    if re.search(r"(?m)^\.option\b.*\bpivrel=", plain):
        at = lambda p: plain if p is None else re.sub(r"\bpivrel=[\d.eE+-]+", f"pivrel={p}", plain)
        tries += [(at(p), True) for p in KLU_PIVRELS if not (klu and p is None)]
        tries += [(at(p), False) for p in PIVREL_RETRIES]
    return tries


def solve(folder, name, deck_text, temp, klu=False, currents=False):
    """Run deck_text (an op deck) as the temperature sweep in folder/name, with folder's header.spice and
    cells.spice; returns {node: volts} at temp. A deck that sets pivrel is tried again (attempts()) when a
    sweep fails; the first that converges gives the answer."""
    sub = ngrun.beside(folder, name, RegopError)
    tries = attempts(deck_text, klu)
    for k, (deck, with_klu) in enumerate(tries):
        (sub / RAW).unlink(missing_ok=True)
        try:
            ngrun.run(sweep_deck(deck, temp, with_klu), sub)
        except ngrun.SpiceError:
            if k == len(tries) - 1:
                raise
            continue
        return read_raw(sub / RAW, temp, currents=currents)
