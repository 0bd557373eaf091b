"""Measurements that Habiq's benches make from their transient records.

Product code: each function has a test in tests/test_meas.py with a signal of
known answer. Every function raises MeasureError where the record cannot
give the figure (missing or garbled data, an amplitude that never settles,
a loop gain that never crosses unity): a figure is then not printed, and the
bench fails.

Amplitude is the peak of v(tp) - v(tn) in each cycle (architecture.md,
section 5). Settling follows the plan's rule: the final value is the mean of
the cycle peaks over the last 1 us of the run (SETTLE_FINAL); the settle time
is the last exit from the +-2% band (SETTLE_BAND); no settle figure is given
unless the band then holds for at least 2 us (SETTLE_HOLD) up to the run's
end. The rule is applied to the record as it ends: a run that its deck ended
early is judged as it is, and one too short for the rule gives no figure.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """The record does not give the figure."""


# ---------------------------------------------------------------- records

def load_wrdata(path: Path | str, names: list[str], scale: str = "time") -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with wr_singlescale and
    wr_vecnames: a header line of names, then rows of numbers. Returns the
    named columns and the scale ('time', or 'frequency' for an AC record).
    Missing file, missing column, non-numeric entries, too few rows or a
    non-increasing scale all raise MeasureError."""
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p.name}: no such record")
    lines = p.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{p.name}: record is empty or truncated")
    header = lines[0].split()
    want = [scale] + list(names)
    col = {}
    for n in want:
        if n not in header:
            raise MeasureError(f"{p.name}: column {n!r} missing (have {header})")
        col[n] = header.index(n)
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise MeasureError(f"{p.name}: unparsed line ({e})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 3:
        raise MeasureError(f"{p.name}: ragged or short record")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{p.name}: non-finite values")
    out = {n: data[:, col[n]] for n in want}
    if np.any(np.diff(out[scale]) <= 0):
        raise MeasureError(f"{p.name}: {scale} does not increase")
    return out


# ---------------------------------------------------------------- cycles

def rising_crossings(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Times where v rises through zero, linearly interpolated."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


HARMONICS = 5      # harmonics of each cycle's fit (cycle_peaks)
PEAK_GRID = 64     # points a cycle on which the fitted cycle is searched


def cycle_peaks(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The positive peak of v in each cycle between rising zero crossings.

    Every sample of the cycle is fitted (least squares) with a Fourier series
    through the fifth harmonic at the cycle's own frequency, so the peak does
    not hinge on where the adaptive time steps fall: a fit of the few samples
    around the highest one read the tank's harmonics differently with each
    step size (the peaks of a settled run spread 0.63 % at a 30 ps maximum
    step, 0.02 to 0.17 % with this fit). The peak is the maximum of the
    fitted cycle on a grid of PEAK_GRID points, refined by a parabola through
    the grid's highest three. A cycle sampled too coarsely for the fifth
    harmonic (fewer than 2*HARMONICS + 2 samples, or a step longer than half
    that harmonic's period) is fitted through the harmonics its samples
    resolve; one of fewer than four samples (a noise crossing before the
    oscillation) gives no peak."""
    tc = rising_crossings(t, v)
    if len(tc) < 3:
        raise MeasureError("fewer than three cycles: no oscillation")
    idx = np.searchsorted(t, tc)
    pg = 2 * np.pi * np.arange(PEAK_GRID) / PEAK_GRID
    tp, vp = [], []
    for j, (a, b) in enumerate(zip(idx[:-1], idx[1:])):
        if b - a < 4:
            continue
        period = tc[j + 1] - tc[j]
        gap = float(np.max(np.diff(t[a - 1:b + 1] if a > 0 else t[a:b + 1])))
        n = np.arange(1, max(1, min(HARMONICS, (b - a - 2) // 2, int(period / (2 * gap)))) + 1)
        ph = 2 * np.pi * (t[a:b] - tc[j]) / period
        m = np.column_stack([np.ones_like(ph), np.cos(np.outer(ph, n)), np.sin(np.outer(ph, n))])
        c, *_ = np.linalg.lstsq(m, v[a:b], rcond=None)
        yg = c[0] + np.cos(np.outer(pg, n)) @ c[1:len(n) + 1] + np.sin(np.outer(pg, n)) @ c[len(n) + 1:]
        k = int(np.argmax(yg))
        y0, y1, y2 = yg[k - 1], yg[k], yg[(k + 1) % PEAK_GRID]
        den = y0 - 2 * y1 + y2
        d = 0.5 * (y0 - y2) / den if den < 0 else 0.0
        tp.append(tc[j] + (k + d) / PEAK_GRID * period)
        vp.append(y1 - 0.25 * (y0 - y2) * d)
    if len(tp) < 2:
        raise MeasureError("cycles too short to find peaks")
    return np.array(tp), np.array(vp)


def frequency(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float) -> float:
    """Mean frequency from rising zero crossings within [t_from, t_to]."""
    tc = rising_crossings(t, v)
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    if len(tc) < 3:
        raise MeasureError("too few cycles in the window to give a frequency")
    return (len(tc) - 1) / (tc[-1] - tc[0])


# ---------------------------------------------------------------- settling

# The settling rule (architecture.md, section 5; review finding R4): the final
# value is the mean of the cycle peaks over the last SETTLE_FINAL of the run;
# the settle time is the last exit from the +-SETTLE_BAND band; no settle
# figure unless the band then holds for at least SETTLE_HOLD up to the run's
# end. Records of any length are judged as they end. The constants are the
# .params of benches/settle_rule.sp, which the start-up and step decks read
# in too: one copy for deck and post script (tests/test_benches.py). The
# decks' settle check (benches/settle_check.sp, emulated by deck_check below)
# uses its CHECK_* constants to decide how long the run is.
RULE_FILE = Path(__file__).resolve().parent.parent / "settle_rule.sp"
_SPICE_SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


def read_params(path: Path | str) -> dict[str, float]:
    """The plain numeric `.param name=value` lines of a SPICE file (values
    with a SPICE scale suffix; expressions in braces are left out)."""
    out = {}
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(meg|[kmunpf])?\s*$", ln.strip(), re.I)
        if m:
            out[m.group(1).lower()] = float(m.group(2)) * _SPICE_SCALE[(m.group(3) or "").lower()]
    return out


RULE = read_params(RULE_FILE)
SETTLE_BAND = RULE["settle_band"]
SETTLE_FINAL = RULE["settle_final"]
SETTLE_HOLD = RULE["settle_hold"]
CHECK_BAND = RULE["check_band"]
CHECK_MARGIN = RULE["check_margin"]
CHECK_WIN = RULE["check_win"]


def check_time(t_event: float, allow: float, hold: float = SETTLE_HOLD,
               margin: float = CHECK_MARGIN) -> float:
    """The decks' first transient's end: t_check = event + allowance + hold +
    margin (benches/startup.sp, benches/step.sp)."""
    return t_event + allow + hold + margin


def deck_check(t: np.ndarray, v: np.ndarray, band: float = CHECK_BAND, win: float = CHECK_WIN,
               final_window: float = SETTLE_FINAL, hold: float = SETTLE_HOLD,
               margin: float = CHECK_MARGIN) -> tuple[bool, float]:
    """The decks' settle check (benches/settle_check.sp) on a record ending
    at t[-1]: the largest v in each window of `win` over the last
    max(final_window, hold + margin), as ngspice's vecmax of v masked to
    [a, a + win) (a window's maximum reads 0 when v stays negative there);
    settled when every maximum lies within +-band of the mean of the
    maxima over the last final_window. Returns (settled, largest relative
    deviation)."""
    t_end = float(t[-1])
    span = max(final_window, hold + margin)
    nw = int(math.floor(span / win + 0.5))
    nf = int(math.floor(final_window / win + 0.5))
    mx = np.empty(nw)
    for k in range(nw):
        a = t_end - (nw - k) * win
        m = (t >= a) & (t < a + win)
        mx[k] = max(0.0, float(np.max(v[m]))) if np.any(m) else 0.0
    fin = float(np.mean(mx[nw - nf:]))
    if not fin > 0:
        return False, math.inf
    dev = float(np.max(np.abs(mx / fin - 1)))
    return bool(dev < band), dev


@dataclass
class Settling:
    final: float        # mean of the cycle peaks over the last final_window
    settle: float       # from t0 to the last exit from the band (s)
    overshoot_pct: float  # highest peak after t0 above final, % of final (0 if none)


def settling(tp: np.ndarray, vp: np.ndarray, t0: float, t_end: float,
             band: float = SETTLE_BAND, final_window: float = SETTLE_FINAL,
             hold: float = SETTLE_HOLD) -> Settling:
    """Settling of a peak envelope after t0 (a step or the enable), judged on
    the record up to t_end (its last sample), whatever its length.

    The settle time is taken at the first peak inside the band after the
    last peak outside it. It is given only if the band then holds for at
    least `hold` up to t_end; otherwise MeasureError (not settled, or a
    record too short to tell). A record shorter than final_window + hold
    past t0 gives no figure either."""
    if t_end - t0 < final_window + hold:
        raise MeasureError("run too short past the event to judge settling")
    last = tp >= t_end - final_window
    if np.count_nonzero(last) < 5:
        raise MeasureError("too few cycle peaks in the final window")
    final = float(np.mean(vp[last]))
    if final <= 0:
        raise MeasureError("final amplitude is not positive")
    after = tp >= t0
    tpa, vpa = tp[after], vp[after]
    if len(tpa) == 0:
        raise MeasureError("no cycle peaks after the event")
    out = np.nonzero(np.abs(vpa - final) > band * final)[0]
    if len(out) == 0:
        t_in = t0
    elif out[-1] + 1 < len(tpa):
        t_in = tpa[out[-1] + 1]
    else:
        raise MeasureError("amplitude is outside the band at the end of the run")
    if t_end - t_in < hold:
        raise MeasureError(f"band holds only {1e6*(t_end - t_in):.2f} us after settling, "
                           f"{1e6*hold:.1f} us needed")
    ov = max(0.0, (float(np.max(vpa)) - final) / final * 100.0)
    return Settling(final=final, settle=t_in - t0, overshoot_pct=ov)


def first_above(tp: np.ndarray, vp: np.ndarray, t0: float, level: float) -> float:
    """Time from t0 to the first cycle peak above level."""
    k = np.nonzero((tp >= t0) & (vp > level))[0]
    if len(k) == 0:
        raise MeasureError(f"amplitude never exceeds {level*1e3:.0f} mV")
    return float(tp[k[0]] - t0)


def crossing_time(t: np.ndarray, v: np.ndarray, level: float) -> float:
    """First time v rises through level (the enable edge)."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if len(i) == 0:
        raise MeasureError("the edge never crosses its level")
    i = i[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


# ---------------------------------------------------------------- segments

def window_mean(t: np.ndarray, x: np.ndarray, t_from: float, t_to: float) -> float:
    """Time average of x over [t_from, t_to] (trapezoids on the raw steps)."""
    tt, xx = _window(t, x, t_from, t_to)
    return float(np.trapezoid(xx, tt) / (t_to - t_from))


def moving_mean_max(t: np.ndarray, x: np.ndarray, t_from: float, window: float) -> float:
    """Largest mean of x over a window of length `window` lying wholly at or
    after t_from (trapezoids on the raw steps, the window's start
    interpolated in). Taken over one oscillation period it is the current
    itself, without the per-cycle spikes."""
    if not window > 0 or t_from < t[0] or t_from + window > t[-1]:
        raise MeasureError("moving window lies outside the record")
    c = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])
    k = np.nonzero(t >= t_from + window)[0]
    ts = t[k] - window
    i = np.searchsorted(t, ts, side="right") - 1
    xs = x[i] + (x[i + 1] - x[i]) * (ts - t[i]) / (t[i + 1] - t[i])
    c_start = c[i] + 0.5 * (x[i] + xs) * (ts - t[i])
    return float(np.max((c[k] - c_start) / window))


def settled_amplitude(tp: np.ndarray, vp: np.ndarray, t_from: float, t_to: float,
                      tol: float = 0.005) -> float:
    """Mean cycle peak over [t_from, t_to]; MeasureError unless every peak
    there lies within +-tol of that mean (the segment must be settled)."""
    m = (tp >= t_from) & (tp <= t_to)
    if np.count_nonzero(m) < 5:
        raise MeasureError("too few cycle peaks in the segment window")
    a = float(np.mean(vp[m]))
    dev = float(np.max(np.abs(vp[m] - a)) / a)
    if dev > tol:
        raise MeasureError(f"segment not settled: peaks spread {100*dev:.2f}% (limit {100*tol:.1f}%)")
    return a


# ---------------------------------------------------------------- stress

def mos_stress(v: dict[str, np.ndarray], devices: list[tuple[str, str, str, str]]) -> dict[str, float]:
    """Largest |V_GS|, |V_DS|, |V_GD| and |V_GB| over every sample and every
    device. Each device is (drain, gate, source, bulk), names of node-voltage
    columns of v; "0" is ground. A missing or non-finite column raises
    MeasureError."""
    if not devices:
        raise MeasureError("no devices to judge")
    n = None
    for name in {x for d in devices for x in d} - {"0"}:
        if name not in v:
            raise MeasureError(f"node voltage {name!r} missing from the record")
        if not np.all(np.isfinite(v[name])):
            raise MeasureError(f"node voltage {name!r} is not finite")
        n = len(v[name])

    def node(name):
        return np.zeros(n or 1) if name == "0" else np.asarray(v[name], float)

    out = {"vgs": 0.0, "vds": 0.0, "vgd": 0.0, "vgb": 0.0}
    for d, g, s, b in devices:
        vd, vg, vs, vb = node(d), node(g), node(s), node(b)
        for key, x in (("vgs", vg - vs), ("vds", vd - vs), ("vgd", vg - vd), ("vgb", vg - vb)):
            out[key] = max(out[key], float(np.max(np.abs(x))))
    return out


# ---------------------------------------------------------------- readout

def inl_pct_span(g: list[float], i: list[float]) -> float:
    """Largest distance of the inner points from the straight line through the
    points of lowest and highest conductance, in % of span (I at highest G
    minus I at lowest G). Points may come in any order."""
    if len(g) != len(i) or len(g) < 3:
        raise MeasureError("need at least three (G, I) points")
    order = np.argsort(g)
    gs, is_ = np.asarray(g, float)[order], np.asarray(i, float)[order]
    span = is_[-1] - is_[0]
    if span == 0 or not np.all(np.isfinite(is_)):
        raise MeasureError("readout has no span")
    line = is_[0] + (gs - gs[0]) * span / (gs[-1] - gs[0])
    return float(np.max(np.abs(is_[1:-1] - line[1:-1])) / abs(span) * 100.0)


def ordered(g: list[float], i: list[float]) -> int:
    """1 when the readout rises strictly with conductance, else 0."""
    order = np.argsort(g)
    return int(bool(np.all(np.diff(np.asarray(i, float)[order]) > 0)))


# ---------------------------------------------------------------- tones

def _window(t: np.ndarray, x: np.ndarray, t_from: float, t_to: float):
    """Samples within [t_from, t_to], with the ends interpolated in."""
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasureError("window lies outside the record")
    m = (t > t_from) & (t < t_to)
    if np.count_nonzero(m) < 8:
        raise MeasureError("too few points in the window")
    tt = np.concatenate([[t_from], t[m], [t_to]])
    xx = np.concatenate([[np.interp(t_from, t, x)], x[m], [np.interp(t_to, t, x)]])
    return tt, xx


def tone(t: np.ndarray, x: np.ndarray, f: float, t_from: float, t_to: float) -> complex:
    """Single-bin Fourier coefficient (peak amplitude, complex) of x at f over
    [t_from, t_to], integrated on the raw time steps. The window should hold
    a whole number of periods of f."""
    tt, xx = _window(t, x, t_from, t_to)
    return complex(2.0 / (t_to - t_from) * np.trapezoid(xx * np.exp(-2j * np.pi * f * tt), tt))


def combine_tian(tv: np.ndarray, ti: np.ndarray) -> np.ndarray:
    """Loop gain from the voltage ratio Tv and the current ratio Ti of
    injections at one break point: T = (Tv*Ti - 1)/(Tv + Ti + 2)."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def interpolate_log(f: np.ndarray, G: np.ndarray, f_at: np.ndarray) -> np.ndarray:
    """A complex response G sampled at ascending f, carried to the
    frequencies f_at: log|G| and the unwrapped phase each linear in log f
    between neighbouring samples, and along the end pieces beyond the first
    and last sample. A power law K*(j f)^n is carried exactly."""
    f = np.asarray(f, float)
    G = np.asarray(G, complex)
    f_at = np.asarray(f_at, float)
    if (len(f) < 2 or len(G) != len(f) or np.any(np.diff(f) <= 0) or np.any(f <= 0)
            or np.any(f_at <= 0) or not np.all(np.isfinite(G)) or np.any(G == 0)):
        raise MeasureError("response samples to interpolate are garbled")
    lf, lq = np.log(f), np.log(f_at)

    def line(y):
        k = np.clip(np.searchsorted(lf, lq) - 1, 0, len(lf) - 2)
        return y[k] + (lq - lf[k]) * (y[k + 1] - y[k]) / (lf[k + 1] - lf[k])

    return np.exp(line(np.log(np.abs(G))) + 1j * line(np.unwrap(np.angle(G))))


def phase_margin(f: np.ndarray, T: np.ndarray) -> tuple[float, float]:
    """Phase margin (deg) and unity-gain frequency (Hz) of a negative-feedback
    loop gain T sampled at ascending f (T > 0 at low frequency). Magnitude and
    phase are interpolated in log f at the first fall through |T| = 1."""
    f = np.asarray(f, float)
    T = np.asarray(T, complex)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(T)):
        raise MeasureError("loop gain samples are garbled")
    mag = np.log(np.abs(T))
    ph = np.unwrap(np.angle(T))
    # bring the low-frequency phase near 0 (negative feedback, T positive)
    ph -= 2 * np.pi * np.round(ph[0] / (2 * np.pi))
    k = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if len(k) == 0:
        raise MeasureError("loop gain does not cross unity within the tones")
    k = k[0]
    lf = np.log(f)
    a = mag[k] / (mag[k] - mag[k + 1])
    lfc = lf[k] + a * (lf[k + 1] - lf[k])
    phc = ph[k] + a * (ph[k + 1] - ph[k])
    return float(180.0 + math.degrees(phc)), float(math.exp(lfc))
