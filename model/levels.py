"""Static levels of the driver: swing, level mismatch ratio, trim sensitivities and output impedance.

Every input is a figure of a static transistor run (benches/model.py); every function checks what it is
given and raises LevelError on a missing, non-finite or inconsistent value rather than return a number.

Level mismatch ratio, IEEE Std 802.3, 120D.3.1.2 (level separation mismatch ratio):
    V_mid = (V0 + V3) / 2
    ES1 = (V1 - V_mid) / (V0 - V_mid),  ES2 = (V2 - V_mid) / (V3 - V_mid)
    RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2)
"""
import math

SYMBOLS = 4


class LevelError(ValueError):
    """A level, current or code that can't give a figure."""


def _number(name, value):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise LevelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(x):
        raise LevelError(f"{name}: {x} is not finite")
    return x


def four_levels(levels, name="levels"):
    """Four finite levels of symbols 0..3, rising (symbol 3 the highest)."""
    if levels is None or len(levels) != SYMBOLS:
        raise LevelError(f"{name}: four levels (symbols 0..3) expected, got {levels!r}")
    v = [_number(f"{name}[{k}]", x) for k, x in enumerate(levels)]
    if not v[0] < v[1] < v[2] < v[3]:
        raise LevelError(f"{name}: levels do not rise with the symbol: {v}")
    return v


def differential(p_v, n_v):
    """Vdiff(k) = P(k) - N(k), symbol by symbol."""
    if p_v is None or n_v is None or len(p_v) != SYMBOLS or len(n_v) != SYMBOLS:
        raise LevelError("differential: four levels of each pad expected")
    return [_number(f"p[{k}]", p) - _number(f"n[{k}]", n) for k, (p, n) in enumerate(zip(p_v, n_v))]


def swing(levels):
    """Peak-to-peak swing V3 - V0."""
    v = four_levels(levels)
    return v[3] - v[0]


def separation_ratios(levels):
    """(ES1, ES2) of IEEE Std 802.3, 120D.3.1.2; 1/3 each for equally spaced levels."""
    v0, v1, v2, v3 = four_levels(levels)
    mid = (v0 + v3) / 2
    return (v1 - mid) / (v0 - mid), (v2 - mid) / (v3 - mid)


def rlm(levels):
    """RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2); 1 for equally spaced levels."""
    es1, es2 = separation_ratios(levels)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def per_unit(moved, base, units, name="sensitivity"):
    """Change of a level per code unit: (moved - base) / units."""
    u = _number(f"{name} units", units)
    if u == 0:
        raise LevelError(f"{name}: a move of zero code units")
    return (_number(f"{name} moved", moved) - _number(f"{name} base", base)) / u


def dv_di(v_hi, v_lo, i_hi, i_lo, name="zout"):
    """Small-signal resistance dV/dI between two forced points, currents into the pad; must be positive."""
    dv = _number(f"{name} v_hi", v_hi) - _number(f"{name} v_lo", v_lo)
    di = _number(f"{name} i_hi", i_hi) - _number(f"{name} i_lo", i_lo)
    if dv <= 0:
        raise LevelError(f"{name}: the forced points do not rise ({v_lo} then {v_hi})")
    if di <= 0:
        raise LevelError(f"{name}: the current into the pad does not rise with its voltage ({i_lo} then {i_hi}): "
                         "not a passive output")
    return dv / di


def agreement_pct(value, reference, name="agreement"):
    """|value - reference| / |reference| in per cent."""
    ref = _number(f"{name} reference", reference)
    if ref == 0:
        raise LevelError(f"{name}: a zero reference")
    return abs(_number(f"{name} value", value) - ref) / abs(ref) * 100


def trim_bits(code, width=5):
    """Two's complement bits (LSB first) of a signed trim code."""
    c = int(_number("trim code", code))
    if c != code or not -(1 << (width - 1)) <= c < (1 << (width - 1)):
        raise LevelError(f"trim code {code!r} outside {-(1 << (width - 1))}..{(1 << (width - 1)) - 1}")
    return [(c >> k) & 1 for k in range(width)]
