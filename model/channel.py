"""The channel: a coupled differential pair, a package trace followed by a short board route.

It is the project's own model of the link from the transmitter's pads to the bench receiver; no
compliance with a standard is claimed, and no corner moves it. The specification asks for a channel
3 dB down at 6.4 GHz (differential insertion loss |SDD21|, 100 Ohm reference; row channel_loss).

Per unit length each section is a symmetric coupled pair of TEM lines in a homogeneous dielectric:

    Z(f) = [[Zs, Zm], [Zm, Zs]]   Zs = R_dc + R_s sqrt(f) (1 + j) + j w L_s      Zm = j w L_m
    Y(f) = [[Ys, Ym], [Ym, Ys]]   Ys = j w (C_g + C_m) eps(f) / eps_r            Ym = -j w C_m eps(f) / eps_r

R_dc is the strip's DC resistance; R_s sqrt(f) (1 + j) = R_s sqrt(s / pi) is the skin effect, a
resistance growing with sqrt(f) and an equal internal reactance (causal). eps(f) is a wideband Debye
(Djordjevic-Sarkar) permittivity with eps_r and loss tangent tan_d at 6.4 GHz, so that the conductance
G = w C tan_d grows with f and C falls slowly with it. L and C follow from the odd- and even-mode
impedances and the velocity c / sqrt(eps_r).

The exact channel is the telegrapher solution of each section in its even and odd modes, chained as
4-port ABCD matrices and turned into S-parameters; scikit-rf gives the mixed-mode SDD21. The circuit
circuits/channel.sp is a ladder of coupled cells of the same RLGC: the skin effect a few series R||L
elements, the dielectric a few series G-C branches on every capacitance, both fitted over the band;
the ladder's own response is computed here from the same element values as the netlist.

    python3 -m model.channel --write [SP]      regenerate circuits/channel.sp
    python3 -m model.channel --plot doc/plots/channel_loss.png
    python3 -m model.channel --tune            the board length that puts the ladder at 3.00 dB
    python3 -m model.channel --touchstone doc/channel.s4p   the exact line's S-parameters (Touchstone)
    python3 -m model.channel                   figures of the exact line and the ladder
"""
import argparse
import math
import sys
from dataclasses import dataclass, replace
from functools import cache
from pathlib import Path

import numpy as np
from scipy.optimize import minimize, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "channel.sp"
TOUCHSTONE = ROOT / "doc" / "channel.s4p"

C0_M_PER_S = 299_792_458.0
MU0_H_PER_M = 4e-7 * math.pi
RHO_CU_OHM_M = 1.72e-8            # annealed copper at 20 C
Z0_OHM = 50.0                     # reference of each single-ended port: 100 Ohm differential
F_NYQUIST_HZ = 6.4e9              # 12.8 GBd PAM4
UI_S = 1 / 12.8e9                 # 78.125 ps
LOSS_TARGET_DB = 3.00             # |SDD21| at 6.4 GHz; specification row channel_loss: 2.85..3.15 dB


# the dielectric: wideband Debye (Djordjevic-Sarkar)

DS_DECADES = (4, 12)              # the Debye poles spread evenly over 10 kHz .. 1 THz


def debye_shape(f_hz, m1=DS_DECADES[0], m2=DS_DECADES[1]):
    """F(f) = ln((w2 + jw) / (w1 + jw)) / ((m2 - m1) ln 10): a continuum of Debye poles, w1,2 = 2 pi 10^m1,2."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    w1, w2 = 2 * np.pi * 10.0 ** m1, 2 * np.pi * 10.0 ** m2
    return np.log((w2 + 1j * w) / (w1 + 1j * w)) / ((m2 - m1) * np.log(10))


def debye_terms(eps_r, tan_d, f_ref_hz=F_NYQUIST_HZ):
    """(eps_inf, d_eps) so that eps(f) = eps_inf + d_eps F(f) has eps_r and tan_d at f_ref."""
    ref = debye_shape(f_ref_hz)
    d_eps = -eps_r * tan_d / ref.imag          # Im eps = -eps_r tan_d
    return eps_r - d_eps * ref.real, d_eps     # Re eps = eps_r


def eps_complex(f_hz, eps_r, tan_d):
    """Relative permittivity eps' - j eps'' (tan_d nearly flat from 10 kHz to 1 THz; causal)."""
    eps_inf, d_eps = debye_terms(eps_r, tan_d)
    return eps_inf + d_eps * debye_shape(f_hz)


# one section of the pair

@dataclass(frozen=True)
class Section:
    """A uniform stretch of the differential pair, stripline between two planes."""
    name: str
    length_m: float
    z_odd_ohm: float          # half the differential impedance
    z_even_ohm: float         # a single line alone sits between the two, near 50 Ohm
    eps_r: float              # at 6.4 GHz
    tan_d: float              # at 6.4 GHz
    width_m: float            # copper strip
    thickness_m: float
    roughness: float          # skin resistance over a smooth strip's: return plane and surface roughness

    @property
    def velocity_m_per_s(self):
        return C0_M_PER_S / math.sqrt(self.eps_r)

    @property
    def delay_s(self):
        return self.length_m / self.velocity_m_per_s

    # Inductance and capacitance per metre from the modal impedances (homogeneous medium: L C = mu eps).
    @property
    def l_self_h_per_m(self):
        return (self.z_even_ohm + self.z_odd_ohm) / (2 * self.velocity_m_per_s)

    @property
    def l_mutual_h_per_m(self):
        return (self.z_even_ohm - self.z_odd_ohm) / (2 * self.velocity_m_per_s)

    @property
    def c_ground_f_per_m(self):      # the even mode sees only the capacitance to the planes
        return 1 / (self.z_even_ohm * self.velocity_m_per_s)

    @property
    def c_mutual_f_per_m(self):      # the odd mode sees C_g + 2 C_m
        return (1 / self.z_odd_ohm - 1 / self.z_even_ohm) / (2 * self.velocity_m_per_s)

    @property
    def z_single_ohm(self):
        """One line driven alone, the other at rest (its characteristic impedance, ignoring coupling)."""
        return math.sqrt(self.l_self_h_per_m / (self.c_ground_f_per_m + self.c_mutual_f_per_m))

    # The conductor, per metre.
    @property
    def r_dc_ohm_per_m(self):
        return RHO_CU_OHM_M / (self.width_m * self.thickness_m)

    @property
    def r_skin_ohm_per_m_sqrt_hz(self):
        """R_s: the sheet resistance sqrt(pi f mu0 rho) over the strip's perimeter, times the roughness factor."""
        return self.roughness * math.sqrt(math.pi * MU0_H_PER_M * RHO_CU_OHM_M) / (2 * (self.width_m + self.thickness_m))

    def z_skin(self, f_hz):
        return self.r_skin_ohm_per_m_sqrt_hz * np.sqrt(np.asarray(f_hz, dtype=float)) * (1 + 1j)

    def z_series(self, f_hz):
        """(Zs, Zm) per metre."""
        w = 2 * np.pi * np.asarray(f_hz, dtype=float)
        return self.r_dc_ohm_per_m + self.z_skin(f_hz) + 1j * w * self.l_self_h_per_m, 1j * w * self.l_mutual_h_per_m

    def y_shunt(self, f_hz):
        """(Ys, Ym) per metre: the Maxwell capacitance matrix times eps(f) / eps_r."""
        w = 2 * np.pi * np.asarray(f_hz, dtype=float)
        scale = eps_complex(f_hz, self.eps_r, self.tan_d) / self.eps_r
        cg, cm = self.c_ground_f_per_m, self.c_mutual_f_per_m
        return 1j * w * (cg + cm) * scale, -1j * w * cm * scale

    def loss_db_per_m(self, f_hz):
        """Attenuation of the odd mode: 20 log10(e) Re sqrt((Zs - Zm)(Ys - Ym))."""
        zs, zm = self.z_series(f_hz)
        ys, ym = self.y_shunt(f_hz)
        return 20 * np.log10(np.e) * np.sqrt((zs - zm) * (ys - ym)).real


# The channel. Package: a long escape in a large accelerator package, 10 um strips in a build-up
# dielectric; board: a short stripline route in FR-4 class laminate to the receiver. The board's length
# is the one figure set to put the ladder's |SDD21| at 3.00 dB at 6.4 GHz (python3 -m model.channel --tune).
PACKAGE = Section("package", length_m=25.0e-3, z_odd_ohm=48.0, z_even_ohm=58.0, eps_r=3.4, tan_d=0.008,
                  width_m=10e-6, thickness_m=10e-6, roughness=1.4)
BOARD = Section("board", length_m=22.7e-3, z_odd_ohm=50.0, z_even_ohm=62.0, eps_r=3.9, tan_d=0.02,
                width_m=90e-6, thickness_m=17.5e-6, roughness=1.5)
CHANNEL = (PACKAGE, BOARD)


# the exact channel: telegrapher solution in even and odd modes, 4-port ABCD

T_MODAL = np.array([[1.0, 1.0], [1.0, -1.0]]) / math.sqrt(2)   # line voltages = T (even, odd); T^-1 = T


def abcd_exact(section, f_hz):
    """(n, 4, 4) ABCD of one section, [V1; I1] = ABCD [V2; I2], ports (p, n) at each end:
    each mode is a line of gamma l = sqrt(Z Y) l and Zc = sqrt(Z / Y): [[ch, Zc sh], [sh / Zc, ch]]."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    zs, zm = section.z_series(f)
    ys, ym = section.y_shunt(f)
    modal = np.zeros((f.size, 4, 4), dtype=complex)
    for mode, (z, y) in enumerate(((zs + zm, ys + ym), (zs - zm, ys - ym))):   # even, odd
        gamma_l = np.sqrt(z * y) * section.length_m
        zc = np.sqrt(z / y)
        ch, sh = np.cosh(gamma_l), np.sinh(gamma_l)
        modal[:, mode, mode], modal[:, mode, 2 + mode] = ch, zc * sh
        modal[:, 2 + mode, mode], modal[:, 2 + mode, 2 + mode] = sh / zc, ch
    tt = np.kron(np.eye(2), T_MODAL)
    return tt @ modal @ tt


def chain(abcds):
    out = abcds[0]
    for m in abcds[1:]:
        out = out @ m
    return out


def abcd_to_s(abcd, z0=Z0_OHM):
    """S-parameters of a 2N-port from its ABCD, every port referred to z0 (real). With
    P = A + B/z0 + z0 C + D, Q = A + z0 C - B/z0 - D, R = A - z0 C + B/z0 - D, U = A - z0 C - B/z0 + D:
    S11 = R P^-1, S12 = (U - R P^-1 Q) / 2, S21 = 2 P^-1, S22 = -P^-1 Q."""
    n = abcd.shape[-1] // 2
    a, b, c, d = abcd[:, :n, :n], abcd[:, :n, n:], abcd[:, n:, :n], abcd[:, n:, n:]
    p = a + b / z0 + z0 * c + d
    q = a + z0 * c - b / z0 - d
    r = a - z0 * c + b / z0 - d
    u = a - z0 * c - b / z0 + d
    p_inv = np.linalg.inv(p)
    s = np.empty_like(abcd)
    s[:, :n, :n] = r @ p_inv
    s[:, :n, n:] = (u - r @ p_inv @ q) / 2
    s[:, n:, :n] = 2 * p_inv
    s[:, n:, n:] = -p_inv @ q
    return s


def network(abcd, f_hz, name="channel"):
    """A scikit-rf network, ports (inp, inn, outp, outn), 50 Ohm each."""
    import skrf
    freq = skrf.Frequency.from_f(np.atleast_1d(f_hz), unit="Hz")
    return skrf.Network(frequency=freq, s=abcd_to_s(abcd), z0=Z0_OHM, name=name)


def sdd21(abcd, f_hz):
    """Differential insertion gain SDD21, 100 Ohm reference, from scikit-rf's mixed-mode transform."""
    mixed = network(abcd, f_hz)
    mixed.se2gmm(p=2)                 # ports (inp, inn) -> d1, (outp, outn) -> d2; then c1, c2
    return mixed.s[:, 1, 0]


def loss_db(gain):
    """Insertion loss, positive dB."""
    return -20 * np.log10(np.abs(gain))


def sdd21_exact(f_hz, sections=CHANNEL):
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    return sdd21(chain([abcd_exact(s, f) for s in sections]), f)


# the ladder's frequency fits
# Both are sums of first-order terms whose pole frequencies are optimised (Nelder-Mead from a log-spaced
# start, deterministic) and whose weights are non-negative least squares, so every element is positive.

FIT_BAND_HZ = (10e6, 30e9)        # the pulse's energy lies below 30 GHz
SKIN_ELEMENTS = 4                 # series R||L elements per cell and line
DIELECTRIC_BRANCHES = 2           # series G-C branches per capacitance (3 gave no better pulse response)
SKIN_CROSSOVER_HZ = 100e6         # the fit weighs errors against R_dc + |Z_skin|, R_dc = R_s sqrt(100 MHz)


def _fit_terms(target, basis, weight, n):
    f = np.geomspace(*FIT_BAND_HZ, 300)
    s = 2j * np.pi * f
    t, wgt = target(f), weight(f)

    def solve(log_w):
        a = np.array(basis(s, np.exp(log_w))).T * wgt[:, None]
        x, residual = nnls(np.vstack([a.real, a.imag]), np.concatenate([(t * wgt).real, (t * wgt).imag]))
        return x, residual

    start = np.log(2 * np.pi * np.geomspace(3 * FIT_BAND_HZ[0], FIT_BAND_HZ[1] / 1.5, n))
    best = minimize(lambda lw: solve(lw)[1], start, method="Nelder-Mead",
                    options={"maxiter": 4000, "xatol": 1e-5, "fatol": 1e-14}).x
    x, _ = solve(best)
    return x, np.exp(best)


@cache
def skin_fit():
    """sqrt(f) (1 + j) ~ s l0 + sum_k r_k s / (s + w_k), per unit R_s: each term is an r_k R_s || (r_k R_s / w_k)
    element; returns (l0, ((r_k, w_k), ...))."""
    x, w = _fit_terms(lambda f: np.sqrt(f) * (1 + 1j),
                      lambda s, w: [s / (s + wk) for wk in w] + [s * 1e-9],
                      lambda f: 1 / (math.sqrt(SKIN_CROSSOVER_HZ) + np.sqrt(2 * f)), SKIN_ELEMENTS)
    return x[-1] * 1e-9, tuple((r, wk) for r, wk in zip(x[:-1], w) if r > 0)


@cache
def debye_fit():
    """F(f) ~ c0 + sum_k c_k w_k / (w_k + s); a branch is c_k C in series with a conductance w_k c_k C.
    The error weighs as f, as the loss it makes does. Returns (c0, ((c_k, w_k), ...)); the poles are
    shared by all sections, so the branches of two sections merge where they meet."""
    x, w = _fit_terms(debye_shape, lambda s, w: [np.ones_like(s)] + [wk / (wk + s) for wk in w],
                      lambda f: f / FIT_BAND_HZ[1], DIELECTRIC_BRANCHES)
    return x[0], tuple((c, wk) for c, wk in zip(x[1:], w) if c > 0)


# the ladder: coupled cells with compensated inductance
# A cell is a T: half the inductance, a tap with the capacitance, the other half; between two taps a
# series chain R_dc + skin elements. A plain lumped LC cell has cos(theta) = 1 - x^2/2 (x = w t_cell)
# against the line's 1 - x^2/2 + x^4/24, so its group delay runs x^2/8 slow and edges ring. Coupling the
# two halves (5/12 L each, M = L/12, k = 0.2; end to end still L) puts -M in series with the tap's
# capacitance, and cos(theta) = 1 - x^2/2 + x^4/24 + O(x^6): cells of 8 ps then do what 4 ps plain ones would.

CELL_DELAY_S = 8e-12              # target delay of a cell
K_HALVES = 0.2                    # M / (5 L / 12) with M = L / 12


@dataclass(frozen=True)
class LadderSection:
    """Element values per cell of one section (both lines alike)."""
    section: Section
    cells: int
    r_dc: float                   # per cell and line, in the chain
    r_skin: float                 # R_s x cell length: the chain's elements are r_k r_skin || r_k r_skin / w_k
    l_self: float                 # whole cell, each half 5/12 of it
    l_mutual: float
    c_ground: float               # at high frequency: C x (eps_inf + d_eps c0) / eps_r
    c_mutual: float
    debye: float                  # branch k is c_k x debye x C, conductance w_k times that

    @classmethod
    def of(cls, section, cell_delay_s=CELL_DELAY_S):
        cells = max(1, round(section.delay_s / cell_delay_s))
        dx = section.length_m / cells
        l0, _ = skin_fit()
        c0, _ = debye_fit()
        eps_inf, d_eps = debye_terms(section.eps_r, section.tan_d)
        hf = (eps_inf + d_eps * c0) / section.eps_r
        rs = section.r_skin_ohm_per_m_sqrt_hz * dx
        return cls(section, cells, section.r_dc_ohm_per_m * dx, rs, section.l_self_h_per_m * dx + l0 * rs,
                   section.l_mutual_h_per_m * dx, section.c_ground_f_per_m * dx * hf,
                   section.c_mutual_f_per_m * dx * hf, d_eps / section.eps_r / hf)

    @property
    def k_lines(self):
        return self.l_mutual / self.l_self

    def chain_z(self, s):
        """Series chain of one cell, per line: R_dc + sum R_k || L_k."""
        return self.r_dc + self.r_skin * sum(r * s / (s + w) for r, w in skin_fit()[1])

    def tap_y(self, s):
        """(Ys, Ym) at a tap: C (1 + debye sum c_k w_k / (w_k + s)) on C_g + C_m and -C_m."""
        scale = 1 + self.debye * sum(c * w / (w + s) for c, w in debye_fit()[1])
        return s * (self.c_ground + self.c_mutual) * scale, -s * self.c_mutual * scale


def ladder(sections=CHANNEL, cell_delay_s=CELL_DELAY_S):
    return [LadderSection.of(s, cell_delay_s) for s in sections]


def _sym(a, b):
    return np.array([[a, b], [b, a]]).transpose(2, 0, 1)


def _series(z):
    out = np.zeros((z.shape[0], 4, 4), dtype=complex)
    out[:, [0, 1, 2, 3], [0, 1, 2, 3]] = 1
    out[:, :2, 2:] = z
    return out


def _shunt(y):
    out = np.zeros((y.shape[0], 4, 4), dtype=complex)
    out[:, [0, 1, 2, 3], [0, 1, 2, 3]] = 1
    out[:, 2:, :2] = y
    return out


def abcd_ladder(cells, f_hz):
    """ABCD of the ladder as the netlist has it: per section, a half chain, then cells (T with the
    coupled halves: arms L/2, leg -M = -L/12 in series with the tap) joined by whole chains, then a half
    chain; two sections' half chains meet at their junction."""
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    s = 2j * np.pi * f
    out = np.broadcast_to(np.eye(4, dtype=complex), (f.size, 4, 4)).copy()
    eye = np.eye(2)
    for sec in cells:
        zc = sec.chain_z(s)
        chain_half = _series(_sym(zc / 2, 0 * zc))
        chain_full = _series(_sym(zc, 0 * zc))
        arm = _series(_sym(s * sec.l_self / 2, s * sec.l_mutual / 2))
        y = _sym(*sec.tap_y(s))
        leg = -_sym(s * sec.l_self / 12, s * sec.l_mutual / 12)
        y_leg = np.linalg.solve(eye + y @ leg, y)           # (Z_leg + Y^-1)^-1
        cell = arm @ _shunt(y_leg) @ arm
        out = out @ chain_half @ np.linalg.matrix_power(cell @ chain_full, sec.cells - 1) @ cell @ chain_half
    return out


def sdd21_ladder(f_hz, cells=None):
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    return sdd21(abcd_ladder(cells or ladder(), f), f)


# pulse response: inverse FFT of the differential transfer

F_TRANSFER_MAX_HZ = 200e9         # past it the channel and the pulse's edges leave under 1e-4 of the peak


def trapezoid_spectrum(f_hz, width_s, rise_s, delay_s, amplitude_v=1.0):
    """Spectrum of a pulse with linear edges of rise_s (0-100 %) and width_s between its 50 % points, that
    starts to rise at delay_s: a rectangle of width_s convolved with a unit-area rectangle of rise_s."""
    f = np.asarray(f_hz, dtype=float)
    centre = delay_s + rise_s / 2 + width_s / 2
    return amplitude_v * width_s * np.sinc(f * width_s) * np.sinc(f * rise_s) * np.exp(-2j * np.pi * f * centre)


def pulse_response(t_s, width_s=UI_S, rise_s=20e-12, delay_s=50e-12, amplitude_v=1.0,
                   sections=CHANNEL, transfer=None, dt_s=0.5e-12, points=2 ** 15):
    """Differential voltage on the 100 Ohm termination when a differential source of EMF amplitude_v
    drives the channel through 100 Ohm: v_out(f) = SDD21(f) / 2 x v_src(f), by inverse FFT, at t_s.
    transfer(f) replaces the exact SDD21 (for the ladder, or a deliberately wrong channel)."""
    transfer = transfer or (lambda x: sdd21_exact(x, sections))
    f = np.fft.rfftfreq(points, dt_s)
    h = np.zeros(f.size, dtype=complex)
    band = (f > 0) & (f <= F_TRANSFER_MAX_HZ)
    with np.errstate(all="ignore"):                      # a lumped ladder far past its cut-off overflows
        h[band] = np.nan_to_num(transfer(f[band]), nan=0.0, posinf=0.0, neginf=0.0)
    h[0] = transfer(np.array([1.0]))[0].real             # DC: the gain at 1 Hz
    v = np.fft.irfft(h / 2 * trapezoid_spectrum(f, width_s, rise_s, delay_s, amplitude_v), points) / dt_s
    return np.interp(t_s, np.arange(points) * dt_s, v)


# circuits/channel.sp

def _v(x):
    return f"{x:.6g}"


def netlist_text(cells=None):
    cells = cells or ladder()
    total = sum(c.cells for c in cells)
    f = np.array([100e3, F_NYQUIST_HZ, 2 * F_NYQUIST_HZ])
    lad, ex = sdd21_ladder(f, cells), sdd21_exact(f)
    l0, skin = skin_fit()
    c0, debye = debye_fit()
    out = [
        "* channel: coupled RLGC ladder of the package trace and the board route (a differential pair).",
        "* GENERATED by model/channel.py; do not edit. Regenerate: python3 -m model.channel --write",
        "* Ports: inp inn (transmitter pads), outp outn (receiver pads); ground is node 0. A bench part: no spread.",
        f"* |SDD21| (100 Ohm) of this ladder: {loss_db(lad[1]):.3f} dB at 6.4 GHz, {loss_db(lad[2]):.3f} dB at 12.8 GHz,"
        f" gain {abs(lad[0]):.4f} at 100 kHz;",
        f"*   of the exact line: {loss_db(ex[1]):.3f} dB, {loss_db(ex[2]):.3f} dB, gain {abs(ex[0]):.4f}.",
        f"* {total} cells a line, about {CELL_DELAY_S * 1e12:g} ps each. A cell: L_a, tap, L_b; the halves are 5/12 L"
        f" each, coupled k = {K_HALVES} (M = L/12),",
        "*   which cancels the lumped ladder's leading phase error; K couples the lines' halves by L_m/L_s.",
        "* Between taps a chain R_dc + R||L skin elements (fit of R_s sqrt(f) (1+j): R within 4 % from 10 MHz to",
        "*   20 GHz; half chains at the ends). Each tap: C to ground on each line and C between the lines, each with",
        "*   series G-C branches (fit of the Djordjevic-Sarkar permittivity: tan_d within 5 % from 3 to 30 GHz,",
        "*   lower below 1 GHz where the dielectric loss is under 0.1 dB).",
        "* Skin R||L corners: " + ", ".join(f"{w / 2 / np.pi / 1e9:.3g} GHz" for _, w in skin)
        + f"; the fit's s L0 (L0 = {l0:.3g} R_s per metre) is part of L. Dielectric branch poles: "
        + ", ".join(f"{w / 2 / np.pi / 1e9:.3g} GHz" for _, w in debye) + ".",
    ]
    for c in cells:
        s = c.section
        out.append(f"* {s.name}: {s.length_m * 1e3:.1f} mm, {s.delay_s * 1e12:.1f} ps, {c.cells} cells; Zodd {s.z_odd_ohm:g},"
                   f" Zeven {s.z_even_ohm:g} Ohm; eps_r {s.eps_r:g}, tan_d {s.tan_d:g} at 6.4 GHz; strip"
                   f" {s.width_m * 1e6:g} x {s.thickness_m * 1e6:g} um, R_dc {s.r_dc_ohm_per_m:.4g} Ohm/m,"
                   f" R_s {s.r_skin_ohm_per_m_sqrt_hz:.4g} Ohm/m/sqrt(Hz)")
    out.append(".subckt channel inp inn outp outn")

    def port(line, end):
        return {("p", 0): "inp", ("n", 0): "inn", ("p", 1): "outp", ("n", 1): "outn"}[line, end]

    def chain_elements(i, a, b, line, parts):
        """Chain i of one line from node a to node b; parts = [(ladder section, share of a whole chain)]."""
        r_dc = sum(sec.r_dc * w for sec, w in parts)
        r_s = sum(sec.r_skin * w for sec, w in parts)
        nodes = [a] + [f"c{line}{i}_{k}" for k in range(len(skin))] + [b]
        out.append(f"Rdc{line}{i} {nodes[0]} {nodes[1]} {_v(r_dc)}")
        for k, (r, w) in enumerate(skin):
            out.append(f"Rsk{k}{line}{i} {nodes[k + 1]} {nodes[k + 2]} {_v(r * r_s)}")
            out.append(f"Lsk{k}{line}{i} {nodes[k + 1]} {nodes[k + 2]} {_v(r * r_s / w)}")

    def capacitance(tag, a, b, c, debye_scale):
        out.append(f"C{tag} {a} {b} {_v(c)}")
        for k, (ck, w) in enumerate(debye):
            cb = c * debye_scale * ck
            out.append(f"R{tag}_d{k} {a} d{tag}_{k} {_v(1 / (w * cb))}")
            out.append(f"C{tag}_d{k} d{tag}_{k} {b} {_v(cb)}")

    i = 0
    pending = []                      # the half chain of the previous section, to merge at the junction
    for sec in cells:
        out.append(f"* -- {sec.section.name}: {sec.cells} cells --")
        for j in range(sec.cells):
            parts = pending + [(sec, 0.5)] if j == 0 else [(sec, 1.0)]
            for line in "pn":
                a = port(line, 0) if i == 0 else f"b{line}{i}"
                chain_elements(i, a, f"l{line}{i}", line, parts)
            pending = []
            for line in "pn":
                out.append(f"La{line}{i} l{line}{i} t{line}{i} {_v(sec.l_self * 5 / 12)}")
                out.append(f"Lb{line}{i} t{line}{i} b{line}{i + 1} {_v(sec.l_self * 5 / 12)}")
            k = sec.k_lines
            out.append(f"Kab_p{i} Lap{i} Lbp{i} {K_HALVES}")
            out.append(f"Kab_n{i} Lan{i} Lbn{i} {K_HALVES}")
            out.append(f"Kpn_a{i} Lap{i} Lan{i} {_v(k)}")
            out.append(f"Kpn_b{i} Lbp{i} Lbn{i} {_v(k)}")
            out.append(f"Kx_pn{i} Lap{i} Lbn{i} {_v(K_HALVES * k)}")
            out.append(f"Kx_np{i} Lan{i} Lbp{i} {_v(K_HALVES * k)}")
            capacitance(f"gp{i}", f"tp{i}", "0", sec.c_ground, sec.debye)
            capacitance(f"gn{i}", f"tn{i}", "0", sec.c_ground, sec.debye)
            capacitance(f"m{i}", f"tp{i}", f"tn{i}", sec.c_mutual, sec.debye)
            i += 1
        pending = [(sec, 0.5)]
    out.append("* -- output half chain --")
    for line in "pn":
        chain_elements(i, f"b{line}{i}", port(line, 1), line, pending)
    out.append(".ends channel")
    r_line = sum(c.r_dc * c.cells for c in cells)
    out += ["* channel_dc: the ladder's DC equivalent, each line's whole R_dc (its dielectric branches are open at DC),",
            "*   for static solves, which settle in tens of picoseconds where the ladder rings for nanoseconds.",
            ".subckt channel_dc inp inn outp outn",
            f"Rdcp inp outp {_v(r_line)}", f"Rdcn inn outn {_v(r_line)}", ".ends channel_dc"]
    return "\n".join(out) + "\n"


def write_netlist(path=NETLIST):
    path = Path(path)
    path.write_text(netlist_text())
    return path


# doc/channel.s4p

TOUCHSTONE_STEP_HZ = 25e6         # a uniform grid from one step: 40 ns of impulse response, 6.4 GHz on it
TOUCHSTONE_MAX_HZ = 40e9


def touchstone_network(sections=CHANNEL, step_hz=TOUCHSTONE_STEP_HZ, f_max_hz=TOUCHSTONE_MAX_HZ):
    """The exact line's 4-port S-parameters on step, 2 step, .. f_max, with the file's header comments."""
    f = np.arange(1, round(f_max_hz / step_hz) + 1) * step_hz
    net = network(chain([abcd_exact(s, f) for s in sections]), f, name="channel")
    at = np.array([F_NYQUIST_HZ, 2 * F_NYQUIST_HZ])
    lad, ex = loss_db(sdd21_ladder(at)), loss_db(sdd21_exact(at, sections))
    net.comments = "\n".join([
        " pam4tx channel: package trace and board route, a coupled differential pair (exact RLGC line).",
        " GENERATED by model/channel.py; do not edit. Regenerate: make touchstone",
        "   (python3 -m model.channel --touchstone doc/channel.s4p).",
        " Ports: 1 inp, 2 inn (transmitter pads), 3 outp, 4 outn (receiver pads); 50 Ohm reference each port,",
        "   100 Ohm differential. Mixed mode: SDD21 from differential port (1, 2) to (3, 4).",
        f" Grid: {step_hz / 1e6:g} MHz to {f_max_hz / 1e9:g} GHz in steps of {step_hz / 1e6:g} MHz; no DC point.",
        f" |SDD21| loss of this line: {ex[0]:.3f} dB at 6.4 GHz, {ex[1]:.3f} dB at 12.8 GHz; of the ladder",
        f"   circuits/channel.sp that the benches simulate: {lad[0]:.3f} dB and {lad[1]:.3f} dB.",
    ])
    return net


def write_touchstone(path=TOUCHSTONE, sections=CHANNEL):
    """Write the Touchstone file (real and imaginary parts, 7 significant digits); returns its path."""
    path = Path(path)
    if path.suffix != ".s4p":
        raise ValueError(f"{path}: a 4-port Touchstone file ends in .s4p")
    path.parent.mkdir(parents=True, exist_ok=True)
    text = touchstone_network(sections).write_touchstone(return_string=True, skrf_comment=True, form="ri",
                                                         format_spec_A="{:.6e}", format_spec_B="{:.6e}",
                                                         format_spec_freq="{:.0f}")
    path.write_text(text)
    return path


def read_touchstone_sdd21(path, f_hz):
    """SDD21 of a 4-port Touchstone file at f_hz (a grid point), ports in the file's order (inp, inn, outp, outn)."""
    import skrf
    net = skrf.Network(str(path))
    if net.nports != 4:
        raise ValueError(f"{path}: {net.nports} ports, 4 expected")
    k = np.flatnonzero(np.isclose(net.f, f_hz, rtol=0, atol=1.0))
    if k.size != 1:
        raise ValueError(f"{path}: no point at {f_hz / 1e9:g} GHz")
    net.se2gmm(p=2)
    return net.s[k[0], 1, 0]


# tuning, report, plot

def tune_board_length(step_m=0.1e-3):
    """The board length, on a 0.1 mm grid, whose ladder loss at 6.4 GHz is closest to 3.00 dB."""
    def ladder_loss(length):
        return loss_db(sdd21_ladder(F_NYQUIST_HZ, ladder((PACKAGE, replace(BOARD, length_m=length)))))[0]
    slope = BOARD.loss_db_per_m(F_NYQUIST_HZ)
    guess = BOARD.length_m + (LOSS_TARGET_DB - ladder_loss(BOARD.length_m)) / slope
    grid = [round(guess / step_m + k) * step_m for k in range(-3, 4)]
    return min(grid, key=lambda x: abs(ladder_loss(x) - LOSS_TARGET_DB))


def figures(cells=None):
    f = np.array([100e3, F_NYQUIST_HZ, 2 * F_NYQUIST_HZ])
    out = {}
    for name, g in (("exact", sdd21_exact(f)), ("ladder", sdd21_ladder(f, cells))):
        out[name] = {"dc_gain": abs(g[0]), "loss_6g4_db": loss_db(g[1]), "loss_12g8_db": loss_db(g[2])}
    return out


def report():
    cells = ladder()
    for s in CHANNEL:
        print(f"{s.name}: {s.length_m * 1e3:.1f} mm, {s.delay_s * 1e12:.1f} ps,"
              f" {s.loss_db_per_m(F_NYQUIST_HZ) / 1e3:.4f} dB/mm at 6.4 GHz, single line {s.z_single_ohm:.1f} Ohm,"
              f" R_dc {s.r_dc_ohm_per_m * s.length_m:.2f} Ohm")
    print(f"cells = {sum(c.cells for c in cells)}")
    for name, fig in figures(cells).items():
        print(f"{name}: " + "  ".join(f"{k} = {v:.4f}" for k, v in fig.items()))


def ngspice_sdd21(f_hz, netlist=NETLIST, folder=ROOT / "build" / "runs" / "channel_plot"):
    """SDD21 of the netlist from an ngspice .ac run at the frequencies f_hz (a linear grid, many points)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import ngrun
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f = np.asarray(f_hz, dtype=float)
    step = f[1] - f[0]
    deck = f"""channel sweep, |SDD21| into 100 Ohm
.include {Path(netlist).resolve()}
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn channel
rtp outp 0 50
rtn outn 0 50
.control
ac lin {f.size} {f[0]:.6g} {f[-1]:.6g}
let gain = 2 * (v(outp) - v(outn))
wrdata sweep.txt real(gain) imag(gain)
.endc
.end
"""
    ngrun.run(deck, folder)
    data = np.loadtxt(folder / "sweep.txt")
    if data.shape[0] != f.size or not np.allclose(data[:, 0], f, rtol=1e-6, atol=step * 1e-3):
        raise RuntimeError("ngspice sweep: frequencies do not match")
    return data[:, 1] + 1j * data[:, 3]


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.arange(1, 401) * 50e6                     # 50 MHz .. 20 GHz; 6.4 GHz is on the grid
    exact = loss_db(sdd21_exact(f))
    spice = loss_db(ngspice_sdd21(f))
    at = spice[np.argmin(np.abs(f - F_NYQUIST_HZ))]
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    ax.plot(f / 1e9, -exact, lw=2.2, color="0.75", label="exact coupled RLGC line")
    ax.plot(f / 1e9, -spice, lw=1.0, color="C0", label=f"ngspice ladder ({sum(c.cells for c in ladder())} cells)")
    ax.axvline(F_NYQUIST_HZ / 1e9, color="C3", lw=0.8, ls="--")
    ax.annotate(f"{at:.2f} dB at 6.4 GHz", (F_NYQUIST_HZ / 1e9, -at), xytext=(8, 12), textcoords="offset points",
                color="C3", fontsize=8, arrowprops={"arrowstyle": "->", "color": "C3"})
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|SDD21| (dB), 100 Ohm")
    ax.set_xlim(0, 20)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("channel, package trace + board route: the exact line (model) and\n"
                 "circuits/channel.sp (ngspice .ac); no corner moves it", fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="the channel model")
    parser.add_argument("--write", nargs="?", const=str(NETLIST), metavar="SP",
                        help="regenerate the netlist (default circuits/channel.sp)")
    parser.add_argument("--plot", metavar="PNG", help="plot |SDD21|: the exact line and the ngspice ladder")
    parser.add_argument("--tune", action="store_true", help="print the board length that puts the ladder at 3.00 dB")
    parser.add_argument("--touchstone", nargs="?", const=str(TOUCHSTONE), metavar="S4P",
                        help="write the exact line's S-parameters (default doc/channel.s4p)")
    args = parser.parse_args(argv)
    if args.tune:
        print(f"board length_m = {tune_board_length() * 1e3:.1f}e-3")
    if args.write:
        print(f"wrote {write_netlist(args.write)}")
    if args.plot:
        print(f"wrote {plot(args.plot)}")
    if args.touchstone:
        print(f"wrote {write_touchstone(args.touchstone)}")
    if not (args.tune or args.write or args.plot or args.touchstone):
        report()


if __name__ == "__main__":
    main()
