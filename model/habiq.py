"""The Habiq oscillator model: readout current against shunt conductance.

The pair switches its tail current I_T across the tank; the fundamental of its
differential current is DF * I_T, and the loop holds the amplitude A where the
core's negative conductance equals the tank's loss (architecture.md, section 1):

    G_neg(I_T) = G_coil(f) + G_shunt                      (oscillation)
    B_core(f) + B_coil(f) = 0                              (its frequency)
    I_T = 2 A (G_coil + G_shunt + G_r) / DF                (the amplitude law)
    I_OUT = m * I_T,   m = (1/4) * dev                     (the readout)

Every quantity is taken at the corner from a block run, never from the whole
circuit (model/bench.py runs them):
  A      the detector's law (benches/detector.sp): the loop makes the main hold
         node equal the replica's, PKM(A) = PKR(Vr), so with det_gain =
         |dPKM/dA| and s_r = |dPKR/dVr| about A0 = 300 mV,
             A = A0 + (s_r / det_gain) * (Vr - Vr_300)
         Vr_300 carries the pulsed-conduction term (the Vr at which the
         replica, always conducting, equals the main at 300 mV); Vr is the
         bias block's (benches/bias_start.sp).
  G_neg  the core driven at A (benches/pair.sp) at three tail currents:
         G_neg = -Re Y_core, a quadratic in I_T through the three points.
         Its slope is DF / (2 A) (the pair's describing function as measured,
         not the x^2/6 law) and its intercept -G_r (the rectifiers' load and
         the pair's own output conductance); its curvature is the drift of DF
         with I_T, which bows the readout.
  B_core the same runs' Im Y_core, a capacitance: B_core(f) = B(f_run) f/f_run.
  f      where the tank's reactive power, summed over the harmonics with
         weight n, is zero (Groszkowski's balance, for a pair that stores
         no energy of its own beyond B_core):
             B_t(f) + sum_{n=3,5} n B_t(n f) |V_n / A|^2 = 0,
             B_t = Im(Y_coil + G_shunt + j B_core),  V_n = I_n / |Y_t(n f)|,
         I_n the pair's harmonic currents in the same runs. The tank's Q is
         low (4 to 5), so the harmonics pull f down by 1 to 3 %, which moves
         G_coil(f) by as much as a per cent of the readout gain.
  G_coil the ladder's AC run (benches/coil_ac.sp) at the frequency solved.
  dev    the readout unit against a tail unit at the real tail-node voltage:
         IOUT/I_T with IOUT's drain where the fixture holds it, over IOUT/I_T
         with IOUT's drain at the run's mean CS (benches/pair.sp). The unit
         count cancels in the ratio, so m stands on the design's 1/4: a
         readout drawn with another count of units disagrees with the
         transistors.
Errors: an amplitude offset dA moves the gain by dA/A (first order: I_T is
proportional to A at fixed DF); m's deviation is dev - 1; DF's drift shows as
the bow of I_OUT(G) off the straight line through its 200 and 600 ohm points.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

A0 = 0.300            # V, the amplitude the detector's law is taken about
M_DESIGN = 0.25       # the readout unit is one of the tail's four
SHUNTS = (600.0, 400.0, 300.0, 200.0)


class ModelError(ValueError):
    """The block runs do not give the model's figures."""


@dataclass(frozen=True)
class Detector:
    det_gain: float    # |dPKM/dA|, V/V
    vr_300: float      # V
    pkr_slope: float   # |dPKR/dVr|, V/V
    pkr_ref: float     # PKR at Vr = 210 mV, V


@dataclass(frozen=True)
class PairPoint:
    vt: float
    it: float          # A
    g: float           # S, Re Y_core (negative when the core delivers power)
    b: float           # S, Im Y_core at f_run
    io: float          # A, IOUT with its drain as the fixture holds it
    cs: float          # V, mean tail node
    itc: float         # A, I_T with IOUT's drain at cs
    ioc: float         # A, IOUT with its drain at cs
    i3: float = 0.0    # A, peak amplitude of the differential current's 3rd harmonic
    i5: float = 0.0    # A, and its 5th


@dataclass(frozen=True)
class Coil:
    f: np.ndarray      # Hz, increasing
    y: np.ndarray      # S, differential admittance

    def at(self, f: float) -> complex:
        if not (self.f[0] <= f <= self.f[-1]):
            raise ModelError(f"frequency {f/1e9:.4f} GHz outside the coil's AC run "
                             f"({self.f[0]/1e9:.3f} to {self.f[-1]/1e9:.3f} GHz)")
        return complex(np.interp(f, self.f, self.y.real), np.interp(f, self.f, self.y.imag))


def amplitude(det: Detector, vr: float) -> float:
    """A = A0 + (s_r / det_gain) (Vr - Vr_300)."""
    if det.det_gain <= 0 or det.pkr_slope <= 0:
        raise ModelError("detector slopes must be positive")
    return A0 + det.pkr_slope / det.det_gain * (vr - det.vr_300)


def hold_node(det: Detector, vr: float) -> float:
    """Both hold nodes in the settled state: PKR at the bias block's Vr."""
    return det.pkr_ref - det.pkr_slope * (vr - 0.210)


def quadratic(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Coefficients (c2, c1, c0) of the parabola through three points."""
    if len(x) != 3 or len(set(np.round(x, 12))) != 3:
        raise ModelError("three distinct tail currents are needed")
    return np.polyfit(x, y, 2)


@dataclass
class Prediction:
    a: float
    f: float
    g_coil: float
    df: float
    g_r: float
    m: float
    it: dict[float, float]
    iout: dict[float, float]
    vt: dict[float, float]
    gain: float        # A/S, (I_OUT(200) - I_OUT(600)) / (1/200 - 1/600)
    bow_pct: float     # largest distance of the inner points from that chord, % of span
    gain_per_mv_pct: float


def solve_tail(c: np.ndarray, g_need: float, lo: float, hi: float) -> float:
    """I_T in [lo, hi] where G_neg(I_T) = g_need (G_neg = -quadratic)."""
    c2, c1, c0 = -c
    roots = np.roots([c2, c1, c0 - g_need])
    ok = [r.real for r in roots if abs(r.imag) < 1e-12 and lo <= r.real <= hi]
    if len(ok) != 1:
        raise ModelError(f"no single tail current gives {g_need*1e3:.3f} mS between "
                         f"{lo*1e3:.2f} and {hi*1e3:.2f} mA")
    return ok[0]


def predict(det: Detector, vr: float, pts: list[PairPoint], coil: Coil, f_run: float,
            shunts: tuple[float, ...] = SHUNTS) -> Prediction:
    a = amplitude(det, vr)
    it = np.array([p.it for p in pts])
    order = np.argsort(it)
    pts = [pts[k] for k in order]
    it = it[order]
    cg = quadratic(it, np.array([p.g for p in pts]))
    cb = quadratic(it, np.array([p.b for p in pts]))
    cv = quadratic(it, np.array([p.vt for p in pts]))
    dev_pts = np.array([(p.io / p.it) / (p.ioc / p.itc) for p in pts])
    # the range the pair run covers, with 10 % either side for the fit
    lo, hi = it[0] - 0.1 * (it[-1] - it[0]), it[-1] + 0.1 * (it[-1] - it[0])

    i3s = np.array([p.i3 for p in pts])
    i5s = np.array([p.i5 for p in pts])

    def freq(i_t: float, g_sh: float) -> float:
        """B_tank(f) + sum over n = 3, 5 of n B_tank(n f) |V_n / A|^2 = 0."""
        b_run = float(np.polyval(cb, i_t))
        if b_run <= 0:
            raise ModelError("the core's susceptance is not capacitive")
        c_core = b_run / (2 * math.pi * f_run)
        harm = ((3, float(np.interp(i_t, it, i3s))), (5, float(np.interp(i_t, it, i5s))))

        def h(f: float) -> float:
            total = coil.at(f).imag + 2 * math.pi * f * c_core
            for n, i_n in harm:
                y_n = coil.at(n * f) + g_sh + 1j * 2 * math.pi * n * f * c_core
                total += n * y_n.imag * (i_n / abs(y_n) / a) ** 2
            return total
        fl, fh = coil.f[0], coil.f[-1] / 5
        if h(fl) * h(fh) > 0:
            raise ModelError("the tank does not resonate within the coil's AC run")
        for _ in range(80):
            fm = 0.5 * (fl + fh)
            if h(fl) * h(fm) <= 0:
                fh = fm
            else:
                fl = fm
        return 0.5 * (fl + fh)

    res_it, res_io, res_vt, res_f = {}, {}, {}, {}
    for r in shunts:
        i_t = float(np.mean(it))
        for _ in range(20):   # frequency and tail current together
            f = freq(i_t, 1.0 / r)
            g_need = coil.at(f).real + 1.0 / r
            i_new = solve_tail(cg, g_need, lo, hi)
            if abs(i_new - i_t) < 1e-12:
                break
            i_t = i_new
        else:
            raise ModelError(f"{r:.0f} ohm: frequency and tail current did not converge")
        dev = float(np.interp(i_t, it, dev_pts))
        res_it[r], res_f[r] = i_t, f
        res_io[r] = M_DESIGN * dev * i_t
        res_vt[r] = float(np.polyval(cv, i_t))
    if 200.0 not in res_io or 600.0 not in res_io:
        raise ModelError("the model's gain needs the 200 and 600 ohm points")
    gain = chord_gain(res_io)
    span_i = res_io[200.0] - res_io[600.0]
    bow = max(abs(res_io[r] - (res_io[600.0] + gain * (1 / r - 1 / 600))) for r in shunts) / span_i
    # DF from the chord of G_neg over the 600 to 200 ohm tail currents
    g600, g200 = -np.polyval(cg, res_it[600.0]), -np.polyval(cg, res_it[200.0])
    slope = (g200 - g600) / (res_it[200.0] - res_it[600.0])
    df = 2 * a * slope
    g_r = slope * res_it[600.0] - g600
    dev_mid = float(np.interp(res_it[300.0] if 300.0 in res_it else np.mean(it), it, dev_pts))
    return Prediction(a=a, f=res_f[200.0], g_coil=coil.at(res_f[200.0]).real, df=df, g_r=g_r,
                      m=M_DESIGN * dev_mid, it=res_it, iout=res_io, vt=res_vt,
                      gain=gain, bow_pct=100 * bow, gain_per_mv_pct=100 * 1e-3 / a)


def chord_gain(iout: dict[float, float]) -> float:
    """Readout gain (A/S) between the 200 and 600 ohm points."""
    return (iout[200.0] - iout[600.0]) / (1 / 200 - 1 / 600)


def trim_error_pct(iout: dict[float, float], k: float, g0: float) -> float:
    """Largest distance of the readings from the trimmed line I = k (G + G0),
    in per cent of the reading, over the shunts given."""
    if not iout:
        raise ModelError("no readings to trim")
    return max(100 * abs(i - k * (1 / r + g0)) / i for r, i in iout.items())


def trim_line(gain: float, iout_600: float, i300_tr: float) -> tuple[float, float]:
    """The one-point trim at typical: the model's line at typical, I = k (G +
    G0) with k its readout gain and G0 = I_model(600 ohm)/k - 1/600, scaled by
    one gain constant so that it passes through the transistors' 300 ohm
    reading i300_tr. SI units; returns (k scaled, G0)."""
    g0 = iout_600 / gain - 1 / 600
    c = i300_tr / (gain * (1 / 300 + g0))
    return c * gain, g0


def noise_estimate(en_ea: float, en_det: float, det_gain: float, g_total: float, df: float,
                   m: float, t_kelvin: float, band_hz: float) -> dict[str, float]:
    """Readout current noise (A rms) over a band below the loop's bandwidth:
    an estimate from .noise (ngspice has no periodic noise analysis).
    en_ea: the EA's input-referred noise over the band (V rms); en_det: one
    rectifier's hold-node noise over the band (V rms; the replica's, taken for
    the main one too). Amplitude noise sqrt(en_ea^2 + 2 en_det^2) / det_gain,
    and I_OUT follows dI_OUT = m 2 G dA / DF. The tank's 4kTG: its in-phase
    part about f0 (single-sided 2 * 4kTG at baseband) is what DF dI_T cancels."""
    k_b = 1.380649e-23
    e_a = math.sqrt(en_ea**2 + 2 * en_det**2) / det_gain
    i_amp = m * 2 * g_total * e_a / df
    i_tank = m * math.sqrt(2 * 4 * k_b * t_kelvin * g_total * band_hz) / df
    return {"amp": i_amp, "tank": i_tank, "total": math.hypot(i_amp, i_tank)}
