"""Post scripts of Habiq's transient benches: `python3 benches/post/meas.py BENCH`.

Reads the records that the bench's deck wrote with wrdata into $SIGNOFF_DIR
(or --dir), prints the figures as "name = number", and exits non-zero when a
record is missing or garbled or a figure cannot be given (MeasureError).

The bench timing below is the decks' own; tests/test_meas.py checks that each
deck still matches it.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from habiq_meas import (SETTLE_BAND, SETTLE_FINAL, SETTLE_HOLD,  # noqa: E402,F401
                        CHECK_BAND, CHECK_MARGIN, CHECK_WIN, check_time, deck_check,
                        MeasureError, crossing_time, cycle_peaks, first_above,
                        frequency, inl_pct_span, load_wrdata, ordered,
                        mos_stress, moving_mean_max, phase_margin, combine_tian,
                        settled_amplitude, settling, tone, window_mean,
                        interpolate_log)

US = 1e-6

# readout: one transient a shunt (benches/readout.sp), each from that shunt's
# own settled state (benches/states.sp) with the shunt held constant, each
# record READOUT_RUN long: a READOUT_LEAD lead-in, then the judged window,
# the record's last READOUT_WINDOW. A longer record (`make states` runs the
# deck longer) is judged over its own end. A single run with the shunt stepped
# needed 1.5 us after each step (the loop ends a step on a slow tail); a run
# started at its shunt's state is within 0.1 % of IOUT in about 0.1 us, 0.5 us
# at ss_cold, and reads the 2 us runs within 0.01 % (doc/failures.md).
READOUT_SHUNTS = [600, 400, 300, 200]
READOUT_LEAD = 0.3 * US
READOUT_WINDOW = 0.5 * US
READOUT_RUN = READOUT_LEAD + READOUT_WINDOW


def readout_record(rsh: int) -> str:
    """The name of the record of the run at shunt rsh (ohm)."""
    return f"readout_{rsh}.txt"


def load_readout(d: Path, names: list[str]) -> list[tuple[int, dict[str, np.ndarray], tuple[float, float]]]:
    """The four readout records in folder d, in READOUT_SHUNTS order: (shunt,
    its named columns, its judged window (s), the record's last
    READOUT_WINDOW). MeasureError on a missing, garbled or short record, or
    one shorter than READOUT_RUN."""
    out = []
    for rsh in READOUT_SHUNTS:
        r = load_wrdata(d / readout_record(rsh), names)
        t = r["time"]
        if t[-1] < READOUT_RUN * 0.999:
            raise MeasureError(f"{readout_record(rsh)}: run ends at {t[-1]/US:.3f} us, "
                               f"shorter than {READOUT_RUN/US:.3f} us")
        out.append((rsh, r, (float(t[-1]) - READOUT_WINDOW, float(t[-1]))))
    return out


# step: 600 -> 200 ohm at STEP_AT (benches/step.sp's .param t_step), judged
# by the settling rule on the record as it ends (benches/step.sp ends at its
# t_check once its settle check passes, else runs to its cap 3.5 us past the
# step: a settle time of up to 1.5 us keeps its SETTLE_HOLD; a later one
# gives no figure). The step back (a target leaving) is benches/reverse.sp's.
STEP_AT = 0.5 * US

# device voltages of the pair and the rectifiers against the kit's rating:
# the node voltages each start-up and step record holds, and the devices as
# (drain, gate, source, bulk) of cells/habiq_core.sp
STRESS_NODES = ["vtp", "vtn", "vcs", "vgp", "vgn", "vpkm", "vpkr", "vvrp", "vvrn"]
PAIR = [("vtp", "vtn", "vcs", "0"), ("vtn", "vtp", "vcs", "0")]        # XM1, XM2
RECTIFIERS = [("0", "vgp", "vpkm", "vpkm"), ("0", "vgn", "vpkm", "vpkm"),  # XRM: XMR1, XMR2
              ("0", "vvrp", "vpkr", "vpkr"), ("0", "vvrn", "vpkr", "vpkr")]  # XRR: XMR1, XMR2

# startup: enable edge level is half the supply
START_LEVEL = 0.030  # 10% of the 300 mV target (limits file, startup_time)
# the settled state (sign check and oscillation period of the idd window):
# the last 1 us of the run, as the settling rule's final value
START_FINAL = SETTLE_FINAL
# the core's start-up record (benches/startup_core.sp) ends START_CYCLES
# cycles after the first rise of vd through START_LEVEL (its measure's TARG
# RISE = START_CYCLES + 1); its sign check and period come from the
# oscillation after the start, not from a settled state the record does not
# reach, and a record with fewer than half those cycles after the start
# gives no figure
START_CYCLES = 150

# stab: one transient with both injections (benches/stab.sp): voltage tones
# (Hz) at the loop's grid and current tones at 6 to 24 MHz, DFT window
# STAB_FROM to STAB_TO. All tones are whole MHz so the 1 us window
# holds whole periods of each; the current tones are multiples of 6 MHz and
# no voltage tone is, so no product of current tones lands on a voltage tone.
# The run starts at the corner's settled state; STAB_FROM leaves the loop
# 0.5 us to settle from it and from the tones' onset (at every corner and
# shunt the windows 0.3 to 1.3 and 0.5 to 1.5 us read within 0.5 deg).
STAB_TONES = [1.0e6, 2.0e6, 3.0e6, 4.0e6, 5.0e6, 7.0e6, 10.0e6, 14.0e6, 20.0e6]
STAB_I_TONES = [6.0e6, 12.0e6, 18.0e6, 24.0e6]
STAB_FROM = 0.5 * US
STAB_TO = 1.5 * US
# Below the lowest current tone Ti is extended along its lowest piece. In the
# two-run bench's records (every tone both ways) Ti so extended from the 7 to
# 20 MHz tones was off by 1 to 15 % at 2 to 5 MHz, and such an error moves T
# by at most that share of Tian's correction |T - Tv|, which was 1 to 5 % of
# T at the tones around the crossing. Where the crossing lies below the
# current tones and the correction at either tone around it exceeds
# STAB_EXTENDED_MAX of T, the figure would lean on the extension: refused.
STAB_EXTENDED_MAX = 0.10

# offset: amplitude judged over 0.35 to 0.6 us of a 0.6 us run (benches/offset.sp)
OFFSET_FROM = 0.35 * US
OFFSET_TO = 0.6 * US


def emit(name: str, value: float) -> None:
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def emit_stress(r: dict[str, np.ndarray]) -> None:
    """Largest device voltages of the pair and the rectifiers over the run (V)."""
    for group, devices in (("pair", PAIR), ("rect", RECTIFIERS)):
        for key, value in mos_stress(r, devices).items():
            emit(f"{group}_{key}_max_v", value)


def bench_startup(d: Path, vdd: float, settle: bool = True, hold: float = SETTLE_HOLD) -> None:
    r = load_wrdata(d / "startup.txt", ["ven", "vd", "idd"] + STRESS_NODES)
    t = r["time"]
    t_en = crossing_time(t, r["ven"], vdd / 2)
    tp, vp = cycle_peaks(t, r["vd"])
    emit("t_start_us", first_above(tp, vp, t_en, START_LEVEL) / US)
    if settle:
        s = settling(tp, vp, t_en, t[-1], hold=hold)
        emit("t_settle_us", s.settle / US)
        emit("vamp_final_mv", s.final * 1e3)
    after = tp >= t_en
    emit("vamp_peak_mv", float(np.max(vp[after])) * 1e3)
    # supply current: the deck writes idd = -i(vsup) (as the readout bench),
    # so the running circuit draws a positive current; a swapped sign fails.
    # Judged over the last START_FINAL (the settled state), or for a record
    # that ends soon after the start (settle=False) over the oscillation from
    # the start to the record's end
    if settle:
        a = t[-1] - START_FINAL
    else:
        a = t_en + first_above(tp, vp, t_en, START_LEVEL)
        if np.count_nonzero(tp > a) < START_CYCLES // 2:
            raise MeasureError("record ends too soon after the start to judge the oscillation")
    if window_mean(t, r["idd"], a, t[-1]) <= 0:
        raise MeasureError("supply current is not positive (sign of idd swapped?)")
    period = 1.0 / frequency(t, r["vd"], a, t[-1])
    emit("idd_peak_ma", moving_mean_max(t, r["idd"], t_en, period) * 1e3)
    emit_stress(r)


def bench_startup_start(d: Path, vdd: float) -> None:
    """The core's start-up row: t_start_us and the peaks over the record, no
    settling figure (benches/startup_core.sp ends START_CYCLES cycles after
    the start, at the latest 0.2 us after the row's 2 us limit)."""
    bench_startup(d, vdd, settle=False)


def bench_readout(d: Path, vdd: float) -> None:
    runs = load_readout(d, ["vd", "vcm", "iout", "idd"])
    amps, iouts, vcm2 = [], [], []
    for rsh, r, (a, b) in runs:
        t = r["time"]
        tp, vp = cycle_peaks(t, r["vd"])
        amp = settled_amplitude(tp, vp, a, b)
        i = window_mean(t, r["iout"], a, b)
        amps.append(amp)
        iouts.append(i)
        emit(f"vamp_{rsh}_mv", amp * 1e3)
        emit(f"iout_{rsh}_ua", i * 1e6)
        f0 = frequency(t, r["vd"], a, b)
        if rsh == 200:
            emit("idd_200_ma", window_mean(t, r["idd"], a, b) * 1e3)
            emit("f_osc_ghz", f0 / 1e9)
        # common mode at twice the oscillation: whole periods of 2 f0 in the window
        n = int((b - a) * 2 * f0)
        vcm2.append(abs(tone(t, r["vcm"], 2 * f0, b - n / (2 * f0), b)))
    g = [1.0 / x for x in READOUT_SHUNTS]
    emit("vamp_min_mv", min(amps) * 1e3)
    emit("vamp_max_mv", max(amps) * 1e3)
    i200, i600 = iouts[READOUT_SHUNTS.index(200)], iouts[READOUT_SHUNTS.index(600)]
    emit("gain_ua_per_ms", (i200 - i600) / (1 / 200 - 1 / 600) * 1e6 / 1e3)
    emit("inl_pct_span", inl_pct_span(g, iouts))
    emit("ordered", ordered(g, iouts))
    # common mode at twice the oscillation, largest over the shunts
    emit("vcm_2f_mv", max(vcm2) * 1e3)


def peak_after(tp: np.ndarray, vp: np.ndarray, t0: float) -> float:
    """The highest cycle peak after t0 (the shunt's release: a ramp's start)."""
    after = tp > t0
    if np.count_nonzero(after) < 5:
        raise MeasureError("too few cycle peaks after the shunt's release")
    return float(np.max(vp[after]))


def step_settling(t: np.ndarray, tp: np.ndarray, vp: np.ndarray, band: float = SETTLE_BAND,
                  hold: float = SETTLE_HOLD):
    """Settling of the step to 200 ohm at STEP_AT, judged on the cycle peaks
    of the whole record, up to its last sample t[-1]."""
    return settling(tp, vp, STEP_AT, float(t[-1]), band=band, hold=hold)


def bench_step(d: Path, vdd: float, hold: float = SETTLE_HOLD) -> None:
    r = load_wrdata(d / "step.txt", ["vd"] + STRESS_NODES)
    t = r["time"]
    tp, vp = cycle_peaks(t, r["vd"])
    s = step_settling(t, tp, vp, hold=hold)
    emit("overshoot_pct", s.overshoot_pct)
    emit("settle_us", s.settle / US)
    emit("vamp_final_mv", s.final * 1e3)
    emit_stress(r)


def stab_loop(d: Path) -> tuple[np.ndarray, np.ndarray]:
    """Loop gain at the voltage tones from the one run with both injections:
    Tv at the voltage tones, Ti at the current tones carried to them, and
    Tian's combination."""
    r = load_wrdata(d / "stab.txt", ["vx", "vy", "ix", "iy"])
    t = r["time"]
    if t[-1] < STAB_TO * 0.999:
        raise MeasureError("stab run shorter than its DFT window")
    f = np.array(STAB_TONES)
    fi = np.array(STAB_I_TONES)
    tv = np.array([-tone(t, r["vx"], fk, STAB_FROM, STAB_TO)
                   / tone(t, r["vy"], fk, STAB_FROM, STAB_TO) for fk in f])
    ti = np.array([tone(t, r["ix"], fk, STAB_FROM, STAB_TO)
                   / tone(t, r["iy"], fk, STAB_FROM, STAB_TO) for fk in fi])
    T = combine_tian(tv, interpolate_log(fi, ti, f))
    mag = np.abs(T)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    for j in (k[0], k[0] + 1) if len(k) else ():
        share = abs(T[j] - tv[j]) / abs(T[j])
        if f[j] < fi[0] and share > STAB_EXTENDED_MAX:
            raise MeasureError(f"the tail gates' loading corrects T by {100*share:.0f} % at "
                               f"{f[j]/1e6:g} MHz, below the current tones: Ti there is not measured")
    return f, T


def bench_stab(d: Path, vdd: float) -> None:
    f, T = stab_loop(d)
    for fk, tk in zip(f, T):
        print(f"# tone {fk/1e6:6.2f} MHz |T| = {abs(tk):8.4f} phase = {np.degrees(np.angle(tk)):8.2f} deg")
    pm, ugf = phase_margin(f, T)
    emit("pm_deg", pm)
    emit("ugf_mhz", ugf / 1e6)


def bench_offset(d: Path, vdd: float) -> None:
    r = load_wrdata(d / "offset.txt", ["vd", "iout"])
    if r["time"][-1] < OFFSET_TO * 0.999:
        raise MeasureError("offset run shorter than its window")
    tp, vp = cycle_peaks(r["time"], r["vd"])
    emit("vamp_mv", settled_amplitude(tp, vp, OFFSET_FROM, OFFSET_TO) * 1e3)
    emit("iout_ua", window_mean(r["time"], r["iout"], OFFSET_FROM, OFFSET_TO) * 1e6)


# reverse: the shunt's ramp starts at REVERSE_AT (benches/reverse.sp)
REVERSE_AT = 1.2 * US
REVERSE_BEFORE = 0.5 * US


def bench_reverse(d: Path, vdd: float) -> None:
    """A target leaving at a given rate (outside CI, `make reverse`)."""
    r = load_wrdata(d / "reverse.txt", ["vd", "gsh"] + STRESS_NODES)
    t, g = r["time"], r["gsh"]
    if t[-1] < REVERSE_AT + 1.0 * US:
        raise MeasureError("reverse run shorter than 1 us past the ramp's start")
    g0, g1 = float(g[0]), float(g[-1])
    if not g0 > g1 >= 0:
        raise MeasureError("the shunt's conductance does not fall")
    # the ramp: from the last sample at g0 to the first at g1
    t0 = float(t[np.nonzero(g >= g0 - 1e-6 * (g0 - g1))[0][-1]])
    t1 = float(t[np.nonzero(g <= g1 + 1e-6 * (g0 - g1))[0][0]])
    if abs(t0 - REVERSE_AT) > 1e-9 or t1 <= t0:
        raise MeasureError("the ramp is not where the deck puts it")
    tp, vp = cycle_peaks(t, r["vd"])
    before = (tp >= REVERSE_AT - REVERSE_BEFORE) & (tp <= REVERSE_AT)
    if np.count_nonzero(before) < 5:
        raise MeasureError("too few cycle peaks before the ramp")
    ref = float(np.mean(vp[before]))
    peak = peak_after(tp, vp, REVERSE_AT)
    emit("vamp_before_mv", ref * 1e3)
    emit("vamp_rev_peak_mv", peak * 1e3)
    emit("overshoot_rev_pct", (peak - ref) / ref * 100.0)
    emit("rate_ms_per_us", (g0 - g1) * 1e3 / ((t1 - t0) / US))
    emit_stress({k: v[t > REVERSE_AT] for k, v in r.items()})


BENCHES = {"startup": bench_startup, "reverse": bench_reverse, "startup_start": bench_startup_start,
           "readout": bench_readout, "step": bench_step, "stab": bench_stab,
           "offset": bench_offset}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Habiq bench post scripts")
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    a = ap.parse_args(argv)
    if not a.dir:
        print("meas.py: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    if not np.isfinite(a.vdd) or a.vdd <= 0:
        print("meas.py: no supply voltage (set SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        BENCHES[a.bench](Path(a.dir), a.vdd)
    except MeasureError as e:
        print(f"meas.py {a.bench}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
