"""The model bench (signoff/habiq.toml, bench `model`): at the sign-off
corner, the block runs that the model stands on, the model's readout line
(model/habiq.py), then the whole circuit at the four shunts, and the two
figures that compare them.

Block runs (model/blockrun.py, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so the extracted core where the core is drawn):
  benches/bias_start.sp  the bias block's Vr (vr_mv)
  benches/detector.sp    det_gain, vr_300_mv, pkr_slope, pkr_ref_mv
  benches/coil_ac.sp     the ladder's differential admittance
  benches/pair.sp        the core driven at the model's amplitude, three tail
                         currents: G, B, I_T, IOUT and the readout deviation
  benches/noise.sp       .noise of the EA and of the replica rectifier: the
                         readout noise at 200 ohm, 1 kHz to 1 MHz, printed as
                         an estimate (model_noise_est_*; ngspice has no
                         periodic noise analysis)
Whole circuit (benches/whole.sp), one run a shunt, started at the model's
settled state and judged over its last WINDOW; a run whose readout still
moves there by more than SETTLED_PCT fails the bench.

Printed (name = number): gain_err_pct (row model_agreement), trim_err_pct
(stretch row trim, against the trimmed line in model/trim.toml), and the
model's figures, prefixed model_, and the transistors', prefixed tr_.
model/trim.py writes model/trim.toml from this bench's run at typical.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches" / "post"))

import blockrun  # noqa: E402
import habiq  # noqa: E402
from habiq_meas import (MeasureError, cycle_peaks, load_wrdata, settled_amplitude,  # noqa: E402
                        window_mean)

F_RUN = 1.49e9          # Hz, the pair runs' drive (f_osc lies within 2 % of it)
# Each whole-circuit run starts at the model's settled state: in the runs of
# 0.6 us at the four corners, the mean over 0.3 to 0.45 us lay within 0.045 %
# of the mean over 0.4 to 0.6 us, and its halves within 0.042 % of each other.
TSTOP = 0.45e-6         # s, each whole-circuit run
WINDOW = 0.15e-6        # s, judged over the last WINDOW
SETTLED_PCT = 0.1       # %, IOUT's two window halves may differ by no more
TRIM_FILE = HERE / "trim.toml"


def emit(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise habiq.ModelError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def block_runs(s: blockrun.Setting) -> tuple[habiq.Detector, float, habiq.Coil]:
    log = blockrun.run("benches/bias_start.sp", "bias", s)
    vr = blockrun.figures(log, ["vr_mv"], "bias")["vr_mv"] * 1e-3
    log = blockrun.run("benches/detector.sp", "detector", s)
    d = blockrun.figures(log, ["det_gain", "vr_300_mv", "pkr_slope", "pkr_ref_mv"], "detector")
    det = habiq.Detector(det_gain=d["det_gain"], vr_300=d["vr_300_mv"] * 1e-3,
                         pkr_slope=d["pkr_slope"], pkr_ref=d["pkr_ref_mv"] * 1e-3)
    blockrun.run("benches/coil_ac.sp", "coil_ac", s)
    ac = load_wrdata(s.folder / "coil_ac.txt", ["zr", "zi"], scale="frequency")
    coil = habiq.Coil(f=ac["frequency"], y=1 / (ac["zr"] + 1j * ac["zi"]))
    return det, vr, coil


def pair_run(s: blockrun.Setting, a: float) -> list[habiq.PairPoint]:
    log = blockrun.run("benches/pair.sp", "pair", s, {"amp": f"{a:.6g}", "f0": f"{F_RUN:.6g}"})
    rows = blockrun.tagged(log, "PAIR", 10, "pair")
    if len(rows) != 3:
        raise blockrun.RunError(f"pair: {len(rows)} points, not 3")
    return [habiq.PairPoint(*r) for r in rows]


NOISE_BAND = (1e3, 1e6)  # Hz, benches/noise.sp's sweep


def noise(s: blockrun.Setting, det: habiq.Detector, pred: habiq.Prediction) -> None:
    """The readout noise at 200 ohm over 1 kHz to 1 MHz: an estimate from
    .noise of the EA and the replica rectifier plus the tank's 4kTG."""
    log = blockrun.run("benches/noise.sp", "noise", s)
    n = blockrun.figures(log, ["en_ea_uv", "en_det_uv"], "noise")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise blockrun.RunError("noise: SIGNOFF_TEMP is not set")
    t_k = float(temp) + 273.15
    est = habiq.noise_estimate(n["en_ea_uv"] * 1e-6, n["en_det_uv"] * 1e-6, det.det_gain,
                               pred.g_coil + 1 / 200, pred.df, pred.m, t_k,
                               NOISE_BAND[1] - NOISE_BAND[0])
    emit("model_noise_est_amp_na", est["amp"] * 1e9)
    emit("model_noise_est_tank_na", est["tank"] * 1e9)
    emit("model_noise_est_na", est["total"] * 1e9)
    emit("model_noise_est_ppm", est["total"] / pred.iout[200.0] * 1e6)


def whole_run(s: blockrun.Setting, rsh: float, vt_ic: float, pk_ic: float) -> tuple[float, float, float]:
    """The readout current and amplitude over the run's last WINDOW, and the
    run's simulated time (its last time point, s)."""
    name = f"whole_{rsh:.0f}"
    blockrun.run("benches/whole.sp", name, s, {"rsh": f"{rsh:g}", "vt_ic": f"{vt_ic:.5f}",
                                               "pk_ic": f"{pk_ic:.5f}", "tstop": f"{TSTOP:g}"})
    path = s.folder / f"{name}.txt"
    (s.folder / "whole.txt").rename(path)
    r = load_wrdata(path, ["vd", "iout", "vt"])
    t = r["time"]
    if t[-1] < TSTOP * 0.999:
        raise MeasureError(f"{name}: run ended at {t[-1]*1e6:.3f} us")
    a, b = t[-1] - WINDOW, t[-1]
    i1 = window_mean(t, r["iout"], a, a + WINDOW / 2)
    i2 = window_mean(t, r["iout"], a + WINDOW / 2, b)
    if abs(i2 - i1) / abs(i2) * 100 > SETTLED_PCT:
        raise MeasureError(f"{name}: readout not settled, {i1*1e6:.2f} then {i2*1e6:.2f} uA")
    tp, vp = cycle_peaks(t, r["vd"])
    amp = settled_amplitude(tp, vp, a, b)
    return window_mean(t, r["iout"], a, b), amp, float(t[-1])


def read_trim() -> tuple[float, float]:
    if not TRIM_FILE.is_file():
        raise habiq.ModelError("model/trim.toml is missing (make trim writes it)")
    t = tomllib.loads(TRIM_FILE.read_text())
    try:
        return float(t["k_ua_per_ms"]) * 1e-3, float(t["g0_ms"]) * 1e-3
    except (KeyError, ValueError) as e:
        raise habiq.ModelError(f"model/trim.toml: {e}") from e


def main(argv: list[str] | None = None) -> int:
    argparse.ArgumentParser(description="the model bench (run by signoff)").parse_args(argv)
    try:
        s = blockrun.setting_from_env()
        det, vr, coil = block_runs(s)
        a = habiq.amplitude(det, vr)
        pts = pair_run(s, a)
        pred = habiq.predict(det, vr, pts, coil, F_RUN)
        emit("model_vr_mv", vr * 1e3)
        emit("model_a_mv", pred.a * 1e3)
        emit("model_f_ghz", pred.f / 1e9)
        emit("model_gcoil_ms", pred.g_coil * 1e3)
        emit("model_gr_ms", pred.g_r * 1e3)
        emit("model_df", pred.df)
        emit("model_m4", 4 * pred.m)
        emit("model_bow_pct", pred.bow_pct)
        emit("model_gain_per_mv_pct", pred.gain_per_mv_pct)
        for r in habiq.SHUNTS:
            emit(f"model_iout_{r:.0f}_ua", pred.iout[r] * 1e6)
        emit("model_gain_ua_per_ms", pred.gain * 1e3)
        noise(s, det, pred)
        pk = habiq.hold_node(det, vr)
        tr_i, tr_a, whole_s = {}, {}, 0.0
        for r in habiq.SHUNTS:
            tr_i[r], tr_a[r], t_end = whole_run(s, r, pred.vt[r], pk)
            whole_s += t_end
            emit(f"tr_iout_{r:.0f}_ua", tr_i[r] * 1e6)
            emit(f"tr_vamp_{r:.0f}_mv", tr_a[r] * 1e3)
        # the whole-circuit microseconds this bench simulated (CI's cost)
        emit("whole_us", whole_s * 1e6)
        tr_gain = habiq.chord_gain(tr_i)
        emit("tr_gain_ua_per_ms", tr_gain * 1e3)
        emit("gain_err_pct", 100 * abs(pred.gain - tr_gain) / tr_gain)
        k, g0 = read_trim()
        emit("trim_err_pct", habiq.trim_error_pct(tr_i, k, g0))
    except (blockrun.RunError, habiq.ModelError, MeasureError, OSError) as e:
        print(f"ERROR: model bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
