"""The start-up and step runs' two phases, emulated on full-length records.

    python3 benches/post/settle_cut.py RUN_DIR [RUN_DIR ...]

Each RUN_DIR is a `signoff sim` output folder whose runs wrote startup.txt
(benches/startup.sp) or step.txt (benches/step.sp) to the cap, with no
settle check. For each run and each hold (SETTLE_HOLD and 1 us; the final
window stays SETTLE_FINAL) it cuts the record at the deck's t_check
(check_time of the bench's event and allowance below), applies the deck's
settle check (habiq_meas.deck_check), and judges the record that the deck
would write: the cut one when settled, else the full one (the fallback
transient, the same run as the full record). It prints, a line a run and
hold: the figures of the full record (judged with SETTLE_HOLD), those of
the written record (judged with that hold), their largest difference as a
share of a tenth of the row's margin, the simulated microseconds (the
dropped first transient counted on a fallback), and the earliest check time
on a 0.05 us grid at which the check would pass.
"""

from __future__ import annotations

import argparse
import contextlib
import io
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
from habiq_meas import (SETTLE_FINAL, SETTLE_HOLD, MeasureError, check_time,  # noqa: E402
                        deck_check, load_wrdata, read_params)

US = 1e-6
BENCHES = Path(__file__).resolve().parent.parent


def deck_param(deck: str, name: str) -> float:
    return read_params(BENCHES / deck)[name]


# event and allowance of each bench's first transient (the decks' .params)
START_EN = read_params(BENCHES / "startup_circuit.sp")["t_en"]
SETUP = {
    "startup": dict(record="startup.txt", event=START_EN, allow=deck_param("startup.sp", "settle_allow"),
                    fn=meas.bench_startup,
                    figures=["t_start_us", "t_settle_us", "vamp_final_mv", "vamp_peak_mv", "idd_peak_ma"]),
    "step": dict(record="step.txt", event=meas.STEP_AT, allow=deck_param("step.sp", "step_allow"),
                 fn=meas.bench_step, figures=["overshoot_pct", "settle_us", "vamp_final_mv"]),
}
# a tenth of each row's margin at its worst run (signoff/habiq.limits.toml
# limits against the full-length runs)
TENTH = {"t_start_us": 0.118, "t_settle_us": 0.34, "overshoot_pct": 2.48, "settle_us": 0.236}


def figures(bench: str, rec: dict[str, np.ndarray], hold: float, vdd: float) -> dict[str, float]:
    """The post script's figures of a record (judged with `hold`); {} when
    it gives none."""
    with tempfile.TemporaryDirectory() as d:
        names = list(rec)
        np.savetxt(Path(d) / SETUP[bench]["record"], np.column_stack([rec[n] for n in names]),
                   header=" ".join(names), comments="", fmt="%.10e")
        out = io.StringIO()
        try:
            with contextlib.redirect_stdout(out):
                SETUP[bench]["fn"](Path(d), vdd, hold=hold)
        except MeasureError as e:
            return {"error": str(e)}
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.getvalue().splitlines() if " = " in ln)}


def cut(rec: dict[str, np.ndarray], t_end: float) -> dict[str, np.ndarray]:
    keep = rec["time"] <= t_end * (1 + 1e-9)
    return {k: v[keep] for k, v in rec.items()}


def earliest_pass(rec, event, hold, step=0.05 * US):
    """Earliest t_check on a grid from event + SETTLE_FINAL + hold at which
    the deck's check passes, or nan."""
    t = event + SETTLE_FINAL + hold
    while t <= rec["time"][-1] + 1e-15:
        c = cut(rec, t)
        if deck_check(c["time"], c["vd"], hold=hold)[0]:
            return t
        t += step
    return float("nan")


def run(bench: str, folder: Path, vdd: float, holds=(SETTLE_HOLD, 1 * US)):
    s = SETUP[bench]
    names = ["vd"] + (["ven", "idd"] if bench == "startup" else []) + meas.STRESS_NODES
    rec = load_wrdata(folder / s["record"], names)
    cap = float(rec["time"][-1])
    full = figures(bench, rec, SETTLE_HOLD, vdd)
    rows = []
    for hold in holds:
        tc = check_time(s["event"], s["allow"], hold)
        c = cut(rec, tc)
        ok, dev = deck_check(c["time"], c["vd"], hold=hold)
        written = figures(bench, c if ok else rec, hold, vdd)
        sim_us = (tc if ok else tc + cap) / US
        worst = 0.0
        for k, tenth in TENTH.items():
            if k in full and k in written:
                worst = max(worst, abs(written[k] - full[k]) / tenth)
            elif k in full or k in written:
                worst = float("inf")
        rows.append(dict(run=folder.name, hold_us=hold / US, t_check_us=tc / US, settled=ok, dev_pct=100 * dev,
                         full=full, written=written, worst_tenths=worst, sim_us=sim_us, cap_us=cap / US,
                         earliest_us=earliest_pass(rec, s["event"], hold) / US))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dirs", nargs="+", type=Path)
    a = ap.parse_args(argv)
    bad = 0
    for d in a.dirs:
        for bench in SETUP:
            for folder in sorted((d / "spec" / bench).glob("*")):
                if not (folder / SETUP[bench]["record"]).is_file():
                    continue
                vdd = read_params(folder / "run.sp")["vdd"]  # the corner's, as signoff set it
                for r in run(bench, folder, vdd):
                    f, w = r["full"], r["written"]
                    figs = " ".join(f"{k} {f.get(k, float('nan')):.4g}/{w.get(k, float('nan')):.4g}"
                                    for k in SETUP[bench]["figures"])
                    print(f"{bench} {r['run']} hold {r['hold_us']:.0f} us: check at {r['t_check_us']:.2f} us "
                          f"{'settled' if r['settled'] else 'not settled'} (dev {r['dev_pct']:.2f} %), "
                          f"earliest pass {r['earliest_us']:.2f} us, simulated {r['sim_us']:.2f} of "
                          f"{r['cap_us']:.2f} us; full/written {figs}; worst change "
                          f"{r['worst_tenths']:.3f} of a tenth of margin"
                          + (f"; error {w['error']}" if "error" in w else ""))
                    bad += r["worst_tenths"] > 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
