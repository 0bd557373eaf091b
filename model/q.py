"""Q figures of the sensor coil: the conventional Q, the bandwidth Q, the
phase-stability Q and the closed-form Q(theta), each from the pi model.

Sources (cited, not copied):
  [Ko]    K. O, "Estimation Methods for Quality Factors of Inductors Fabricated
          in Silicon Integrated Circuit Process Technologies", section II
          (Q_CONV, eq. 2, y11 with port 2 shorted to ground) and section III
          (frequency stability factor, eq. 3; Q_BW, eq. 4; Q_PS, eq. 5).
  [Horng] T. S. Horng et al., "A Novel Closed-Form Approach for Comparing the
          Q-Factor Responses between the Asymmetric and Symmetric On-Chip
          Inductors", section II eqs. (5)-(9) and section III eq. (12).

The coil as a one-port, y(f):
  single-ended  y = y11, port 2 grounded [Ko, section II]:
                y11 = 1/(Rs + jwL) + 1/(Rsub1 + 1/(jwCp1))
  differential  y = admittance between P1 and P2, SUB at AC ground:
                y = 1/(Rs + jwL) + 1/(Rsub1 + 1/(jwCp1) + Rsub2 + 1/(jwCp2))

  Q_conv = -Im(y) / Re(y)                                        [Ko] eq. (2)

[Ko, section III]: a capacitor is added numerically in parallel with y so
that the network resonates at f0:
  C      = -Im(y(f0)) / w0        (positive only below self-resonance)
  Y(f)   = y(f) + j w C,          Im Y(f0) = 0
  |Z(f)| = 1 / |Y(f)|
  Q_BW   = f0 / (f2 - f1)                                        [Ko] eq. (4)
           f1 < f2 the 3-dB (half-power) points of |Z| either side of its
           peak: |Z(f1)| = |Z(f2)| = max|Z| / sqrt(2), max|Z| the peak reached
           walking uphill from f0. For a simple parallel RLC the peak is at
           f0 and Q_BW = R / (w0 L) exactly; for the coil at low Q the peak
           sits above f0 (for Table I inductor 1 at 0.1 GHz the band [f1, f2]
           lies wholly above f0).
  S_F    = w0 |d phi / dw| at w0, phi = atan(Im Y / Re Y)         [Ko] eq. (3)
  Q_PS   = S_F / 2                                               [Ko] eq. (5)
[Ko] writes S_F = -w0 d phi/dw; with phi the phase of the admittance
d phi/dw > 0 at resonance, so the magnitude is taken. At w0, Im Y = 0, so
d phi/dw = (d Im Y/dw) / Re Y, i.e. Q_PS = w0 (d Im y/dw + C) / (2 Re y);
the code keeps the full quotient (G B' - B G') / (G^2 + B^2), since B(w0) is
zero only to rounding. The derivative of y is written out for the pi model
(Ridders' extrapolated central difference for any other y).

[Horng] (single-ended only: the paper defines it for port 2 shorted, so
q_figures gives NaN for it in the differential form):
  line_of -> a, theta (eqs. 5, 6); loss_split -> a_c, a_d
  Q0c = theta / (2 a_c), Q0d = theta / (2 a_d)                   eqs. (8), (9)
  Q(theta) from eq. (12), as model/coil.py reports it.

The 3-dB points and the self-resonant frequency are bracketed and then
bisected to floating-point tolerance; the peak of |Z| is bracketed and
narrowed by golden-section search to a relative width of 1e-13 (the peak
value is flat there, so max|Z| is exact to rounding). Nothing is read off a
grid.

Run e.g.
  python3 model/q.py L=15.2n Rs=28 Cp1=0.26p Cp2=0.26p Rsub1=104 Rsub2=120 f=0.5g,1g
(add diff=1 or --differential for the differential form).
"""

from __future__ import annotations

import math
import re
import sys
from typing import Callable, Optional

import numpy as np

import coil
from coil import PiModel

Admittance = Callable[[float], complex]

TWO_PI = 2 * math.pi


# --------------------------------------------------------------------------
# The coil as a one-port
# --------------------------------------------------------------------------

def coil_admittance(pi: PiModel, differential: bool = False) -> tuple[Admittance, Admittance]:
    """y(f) and dy/df of the pi model: y11 with port 2 grounded, or with
    differential=True the admittance between P1 and P2 with SUB at AC ground."""
    pi.check()
    L, Rs = pi.L, pi.Rs

    def z_sub(r: float, c: float, f: float) -> complex:
        return r + 1 / (1j * TWO_PI * f * c)

    def dz_sub(c: float, f: float) -> complex:
        # d/df of 1/(j 2 pi f c) = j / (2 pi f^2 c)
        return 1j / (TWO_PI * f * f * c)

    def y_series(f: float) -> complex:
        return 1 / (Rs + 1j * TWO_PI * f * L)

    def dy_series(f: float) -> complex:
        return -1j * TWO_PI * L / (Rs + 1j * TWO_PI * f * L) ** 2

    if differential:
        def zs(f: float) -> complex:
            return z_sub(pi.Rsub1, pi.Cp1, f) + z_sub(pi.Rsub2, pi.Cp2, f)

        def dzs(f: float) -> complex:
            return dz_sub(pi.Cp1, f) + dz_sub(pi.Cp2, f)
    else:
        def zs(f: float) -> complex:
            return z_sub(pi.Rsub1, pi.Cp1, f)

        def dzs(f: float) -> complex:
            return dz_sub(pi.Cp1, f)

    def y(f: float) -> complex:
        return complex(y_series(f) + 1 / zs(f))

    def dy(f: float) -> complex:
        return complex(dy_series(f) - dzs(f) / zs(f) ** 2)

    return y, dy


# --------------------------------------------------------------------------
# Numerics: bisection, golden-section search, Ridders' derivative
# --------------------------------------------------------------------------

def _bisect(g: Callable[[float], float], a: float, b: float) -> float:
    """A root of g in [a, b] (g(a), g(b) of opposite signs), halved until
    the midpoint is no longer a new floating-point number."""
    ga, gb = g(a), g(b)
    if ga == 0:
        return a
    if gb == 0:
        return b
    if (ga > 0) == (gb > 0):
        raise RuntimeError("bisection: the bracket does not change sign")
    for _ in range(2000):
        m = 0.5 * (a + b)
        if m <= min(a, b) or m >= max(a, b):
            break
        gm = g(m)
        if gm == 0:
            return m
        if (gm > 0) == (ga > 0):
            a, ga = m, gm
        else:
            b, gb = m, gm
    return a if abs(ga) <= abs(gb) else b


def _golden_min(g: Callable[[float], float], a: float, b: float) -> float:
    """Minimum of a unimodal g on [a, b] by golden-section search, narrowed
    to a relative width of 1e-13."""
    invphi = (math.sqrt(5) - 1) / 2
    c = b - invphi * (b - a)
    d = a + invphi * (b - a)
    gc, gd = g(c), g(d)
    for _ in range(400):
        if b - a <= 1e-13 * (abs(a) + abs(b)):
            break
        if gc <= gd:
            b, d, gd = d, c, gc
            c = b - invphi * (b - a)
            gc = g(c)
        else:
            a, c, gc = c, d, gd
            d = a + invphi * (b - a)
            gd = g(d)
    return c if gc <= gd else d


def derivative(fn: Callable[[float], complex], x: float, h: Optional[float] = None) -> complex:
    """d fn/dx by Ridders' method: central differences at shrinking steps,
    extrapolated to step zero (Richardson); the estimate with the smallest
    error is kept."""
    h = 0.05 * abs(x) if h is None else h
    con, con2, ntab, safe = 1.4, 1.96, 12, 2.0
    a = [[0j] * ntab for _ in range(ntab)]
    a[0][0] = (fn(x + h) - fn(x - h)) / (2 * h)
    best, err = a[0][0], math.inf
    for i in range(1, ntab):
        h /= con
        a[0][i] = (fn(x + h) - fn(x - h)) / (2 * h)
        fac = con2
        for j in range(1, i + 1):
            a[j][i] = (a[j - 1][i] * fac - a[j - 1][i - 1]) / (fac - 1)
            fac *= con2
            errt = max(abs(a[j][i] - a[j - 1][i]), abs(a[j][i] - a[j - 1][i - 1]))
            if errt <= err:
                err, best = errt, a[j][i]
        if abs(a[i][i] - a[i - 1][i - 1]) >= safe * err:
            break
    return complex(best)


# --------------------------------------------------------------------------
# The four Q figures
# --------------------------------------------------------------------------

def _check_f(f: float) -> float:
    if not (isinstance(f, (int, float, np.floating)) and math.isfinite(f) and f > 0):
        raise ValueError(f"frequency must be a positive finite number of Hz, got {f!r}")
    return float(f)


def q_conv(y: complex) -> float:
    """[Ko] eq. (2): Q_conv = -Im(y) / Re(y)."""
    return float(-y.imag / y.real)


def resonating_c(y: Admittance, f0: float) -> float:
    """The capacitor that, added in parallel, resonates y at f0:
    C = -Im(y(f0)) / w0. Raises ValueError where Im(y(f0)) >= 0 (at or above
    self-resonance no positive C resonates it)."""
    f0 = _check_f(f0)
    b = y(f0).imag
    if not b < 0:
        raise ValueError(f"Im(y) = {b:.4g} S >= 0 at f = {f0:.6g} Hz: at or above self-resonance, "
                         "no positive capacitor resonates the coil there (Q_BW and Q_PS have no meaning)")
    return -b / (TWO_PI * f0)


def resonated(y: Admittance, f0: float) -> tuple[Admittance, float]:
    """Y(f) = y(f) + j w C with C = resonating_c(y, f0), and C."""
    c = resonating_c(y, f0)

    def Y(f: float) -> complex:
        return y(f) + 1j * TWO_PI * f * c

    return Y, c


def bandwidth_points(y: Admittance, f0: float) -> tuple[float, float, float]:
    """(f1, fp, f2): the 3-dB points of |Z| = 1/|y + jwC| around f0 and the
    frequency fp of its peak, |Z(f1)| = |Z(f2)| = |Z(fp)| / sqrt(2)."""
    Y, _ = resonated(y, f0)

    def y2(f: float) -> float:
        v = Y(f)
        return v.real * v.real + v.imag * v.imag

    # Peak of |Z| = minimum of |Y|^2: walk downhill from f0 until the
    # minimum is bracketed, then golden-section search.
    b, r = f0, 1e-3
    gb = y2(b)
    for _ in range(200):
        lo, hi = b / (1 + r), b * (1 + r)
        glo, ghi = y2(lo), y2(hi)
        if glo < gb and glo <= ghi:
            b, gb, r = lo, glo, 2 * r
        elif ghi < gb:
            b, gb, r = hi, ghi, 2 * r
        else:
            break
    else:
        raise RuntimeError(f"no peak of |Z| found near f0 = {f0:.6g} Hz")
    fp = _golden_min(y2, lo, hi)
    if y2(fp) > gb:
        fp = b
    level = 2 * y2(fp)  # |Y|^2 at the 3-dB points: |Z| = |Z(fp)| / sqrt(2)

    def h(f: float) -> float:
        return y2(f) - level

    # Step outward from the peak in growing steps until |Z| has dropped
    # 3 dB, then bisect the last step.
    def crossing(direction: int) -> float:
        inner, d = fp, 1e-4
        for _ in range(200):
            outer = fp * (1 + d) if direction > 0 else fp / (1 + d)
            if h(outer) >= 0:
                return _bisect(h, inner, outer)
            if d > 1e9:
                break
            inner, d = outer, 2 * d
        side = "above" if direction > 0 else "below"
        raise ValueError(f"|Z| does not fall 3 dB below its peak {side} f0 = {f0:.6g} Hz: "
                         "no 3-dB point there, Q_BW is undefined")

    return crossing(-1), fp, crossing(+1)


def q_bw(y: Admittance, f0: float) -> float:
    """[Ko] eq. (4): Q_BW = f0 / (f2 - f1), y resonated at f0 by a parallel C."""
    f1, _, f2 = bandwidth_points(y, f0)
    return float(f0 / (f2 - f1))


def q_ps(y: Admittance, f0: float, dy: Optional[Admittance] = None) -> float:
    """[Ko] eqs. (3), (5): Q_PS = S_F / 2, S_F = w0 |d phi/dw| at w0 of the
    network y + jwC resonated at f0, phi = atan(Im Y / Re Y). dy is dy/df
    (Ridders' numerical derivative when not given)."""
    Y, c = resonated(y, f0)
    v = Y(f0)
    dv = (dy(f0) if dy is not None else derivative(y, f0)) + 1j * TWO_PI * c
    g, b = v.real, v.imag
    dphi_df = (g * dv.imag - b * dv.real) / (g * g + b * b)
    return float(f0 * abs(dphi_df) / 2)


def q_theta_of(pi: PiModel, f: float) -> float:
    """[Horng] eq. (12) through coil.py's chain, as coil.report does:
    line_of (eqs. 5, 6), loss_split, Q0c = theta/(2 a_c), Q0d = theta/(2 a_d)."""
    line = coil.line_of(pi, f)
    a_c, a_d = coil.loss_split(line)
    q0c, q0d = line.theta / (2 * a_c), line.theta / (2 * a_d)
    return float(coil.q_theta(line.theta, q0c, q0d))


# --------------------------------------------------------------------------
# Self-resonance and the figures of one coil
# --------------------------------------------------------------------------

SEARCH_DECADES = 6  # the SRF is searched from 1e-6 to 1e6 times 1/(2 pi sqrt(L Cp))


def self_resonant_frequency(pi: PiModel, differential: bool = False) -> float:
    """The lowest frequency where Im(y) rises through zero (the coil stops
    being inductive), searched upward in steps of 10% from 1e-6 times the
    L-Cp resonance 1/(2 pi sqrt(L Cp)) (Cp = Cp1, or Cp1 and Cp2 in series
    for the differential form), then bisected; math.inf if the coil is
    still inductive at 1e6 times that frequency."""
    y, _ = coil_admittance(pi, differential)
    cp = pi.Cp1 * pi.Cp2 / (pi.Cp1 + pi.Cp2) if differential else pi.Cp1
    f_lc = 1 / (TWO_PI * math.sqrt(pi.L * cp))

    def b(f: float) -> float:
        return y(f).imag

    lo, top = f_lc * 10.0 ** -SEARCH_DECADES, f_lc * 10.0 ** SEARCH_DECADES
    if not b(lo) < 0:
        raise ValueError(f"the coil is not inductive at {lo:.3g} Hz (Im(y) >= 0): "
                         "no band below self-resonance where it is an inductor")
    while lo < top:
        hi = lo * 1.1
        if b(hi) >= 0:
            return _bisect(b, lo, hi)
        lo = hi
    return math.inf


def _inductive_below_srf(y: Admittance, srf: float, f: float) -> bool:
    return f < srf and y(f).imag < 0


def q_figures(pi: PiModel, f: float, differential: bool = False) -> dict[str, float]:
    """q_conv, q_bw, q_ps, q_theta of the pi model at one frequency f (Hz),
    with y11 (port 2 grounded). differential=True takes y between P1 and P2
    with SUB at AC ground instead; q_theta is then NaN, since [Horng] defines
    Q(theta) for the one-port with port 2 shorted only. Raises ValueError at
    or above the self-resonant frequency of the chosen form."""
    f = _check_f(f)
    y, dy = coil_admittance(pi, differential)
    srf = self_resonant_frequency(pi, differential)
    if not _inductive_below_srf(y, srf, f):
        form = "differential" if differential else "single-ended"
        raise ValueError(f"f = {f:.6g} Hz is at or above the {form} self-resonant frequency "
                         f"{srf:.6g} Hz: no positive capacitor resonates the coil there, "
                         "Q_BW and Q_PS have no meaning")
    out = {
        "q_conv": q_conv(y(f)),
        "q_bw": q_bw(y, f),
        "q_ps": q_ps(y, f, dy),
        "q_theta": math.nan if differential else q_theta_of(pi, f),
    }
    bad = [k for k in ("q_conv", "q_bw", "q_ps") if not math.isfinite(out[k])]
    if bad:
        raise ValueError(f"{', '.join(bad)} not finite at f = {f:.6g} Hz for this pi model "
                         "(values out of floating-point range)")
    return out


def q_sweep(pi: PiModel, freqs, differential: bool = False) -> dict[str, np.ndarray]:
    """q_figures over an array of frequencies, for plots: a dict of arrays
    (keys f, q_conv, q_bw, q_ps, q_theta), NaN at and above self-resonance."""
    fs = np.asarray(freqs, dtype=float).ravel()
    y, _ = coil_admittance(pi, differential)
    srf = self_resonant_frequency(pi, differential)
    out = {k: np.full(fs.shape, np.nan) for k in ("q_conv", "q_bw", "q_ps", "q_theta")}
    out["f"] = fs.copy()
    for i, f in enumerate(fs):
        if _inductive_below_srf(y, srf, f):
            for k, v in q_figures(pi, f, differential).items():
                out[k][i] = v
    return out


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

PARAMS = ("L", "Rs", "Cp1", "Cp2", "Rsub1", "Rsub2")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)
USAGE = ("usage: q.py L=<H> Rs=<ohm> Cp1=<F> Cp2=<F> Rsub1=<ohm> Rsub2=<ohm> f=<Hz>[,<Hz>...] "
         "[diff=0|1 | --differential]  (SPICE suffixes f p n u m k meg g t; m is milli)")


class UsageError(ValueError):
    pass


def parse_value(name: str, text: str) -> float:
    """A number with an optional SPICE suffix (case-insensitive); must be
    finite and positive."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise UsageError(f"{name}={text!r} is not a number (a number with an optional "
                         "SPICE suffix f p n u m k meg g t, e.g. 15.2n, 1.5g, 2e9)")
    v = float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)
    if not math.isfinite(v):
        raise UsageError(f"{name}={text!r} is not a finite number")
    if v <= 0:
        raise UsageError(f"{name}={text!r} must be positive")
    return v


def parse_args(argv: list[str]) -> tuple[PiModel, list[float], bool]:
    names = {p.lower(): p for p in PARAMS + ("f", "diff")}
    seen: dict[str, str] = {}
    for arg in argv:
        if arg == "--differential":
            key, text = "diff", "1"
        elif "=" in arg:
            raw, text = arg.split("=", 1)
            if raw.strip().lower() not in names:
                raise UsageError(f"unknown parameter {raw!r} (expected {', '.join(PARAMS)}, f, diff)")
            key = names[raw.strip().lower()]
        else:
            raise UsageError(f"cannot read {arg!r}: expected NAME=VALUE or --differential")
        if key in seen:
            raise UsageError(f"parameter {key} given twice")
        seen[key] = text
    missing = [p for p in PARAMS + ("f",) if p not in seen]
    if missing:
        raise UsageError(f"missing parameter{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    values = {p: parse_value(p, seen[p]) for p in PARAMS}
    items = seen["f"].split(",")
    if any(not s.strip() for s in items):
        raise UsageError(f"f={seen['f']!r}: an empty frequency in the list")
    freqs = [parse_value("f", s) for s in items]
    diff_text = seen.get("diff", "0").strip()
    if diff_text not in ("0", "1"):
        raise UsageError(f"diff={diff_text!r} must be 0 or 1")
    return PiModel(**values), freqs, diff_text == "1"


def main(argv: Optional[list[str]] = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if any(a in ("-h", "--help") for a in argv):
        print(__doc__)
        print(USAGE)
        return 0
    try:
        pi, freqs, diff = parse_args(argv)
        results = [(f, q_figures(pi, f, diff)) for f in freqs]
    except (np.linalg.LinAlgError, ArithmeticError) as e:
        print(f"q.py: error: numerical failure for these values ({' '.join(str(e).split())})",
              file=sys.stderr)
        return 2
    except (ValueError, RuntimeError) as e:
        print(f"q.py: error: {' '.join(str(e).split())}", file=sys.stderr)
        return 2
    form = ("differential, P1-P2, SUB at AC ground; q_theta is defined with port 2 grounded "
            "only and is not given" if diff else "single-ended, port 2 grounded")
    keys = ("q_conv", "q_bw", "q_ps") if diff else ("q_conv", "q_bw", "q_ps", "q_theta")
    for f, q in results:
        print(f"f = {f / 1e9:.9g} GHz ({form})")
        for k in keys:
            print(f"{k} = {q[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
