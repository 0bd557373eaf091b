"""Write benches/states.sp: each corner's settled state, where the
whole-circuit benches start.

    python3 benches/states.py RUNS... [--out OUT]   (`make states`; OUT defaults to benches/states.sp)

RUNS is a folder that the readout bench's runs at tt, ss_hot, ss_cold and
ff_cold leave (`make states` runs the bench's deck with 2 us runs,
build/states_deck/readout_states.sp, into build/states): one run folder a corner
under RUNS/spec/readout/ (or several such folders), each with the deck
signoff ran (run.sp, whose header names the kit's corner sections, the
temperature and the supply) and one record a shunt, readout_RSH.txt, each
from a run at that shunt alone, which holds v(tp) - v(tn) and the tail gate
VT and both hold nodes PKM and PKR. For each corner and each of the
readout's four shunts this script takes the mean of VT, PKM and PKR over the
record's judged window (its last READOUT_WINDOW, where the bench requires
the amplitude settled to +-0.5 %); it refuses a record whose amplitude has
not settled there, or whose nodes still drift (the means of the window's two
halves more than DRIFT_V apart). Each run starts from the states.sp it
replaces; the 2 us runs leave 1.5 us to reach the corner's own state from
it, so the states do not hang on the ones they replace.

The deck it writes defines, at parse time, .param vt_ic, pkm_ic and pkr_ic
for the shunt .param rsh_ic that the including deck sets: the corner's values
piecewise linear in shunt conductance through the four shunts (extended
along the end pieces beyond 200 and 600 ohm). A deck picks its corner by what
the corner's header gives it: the supply .param vdd, the kit's corner
parameters (one of each section: MOS lv, resistors, MIM caps, HBT) and the
temperature, which a .param cannot read: the including deck's .control runs
`alterparam st_temp = $temp` and `reset` before its first transient. A
corner that matches none of the entries (the crossings, or a deck that skips
the alterparam at a corner other than typical's temperature) starts from
typical's values. Generated, committed beside this script:
tests/test_states.py checks the selection in ngspice.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "post"))
import meas  # noqa: E402
from habiq_meas import MeasureError, cycle_peaks, settled_amplitude, window_mean  # noqa: E402

NODES = ["vt", "pkm", "pkr"]
DRIFT_V = 0.5e-3
TYPICAL = "tt"

# One kit parameter for each corner section of the kit's model libraries:
# (library file, its section's prefix in the deck header, the parameter). The
# kit's five MOS corners, three resistor, MIM and HBT corners each give a
# different value.
KEYS = [("cornerMOSlv.lib", "mos", "sg13g2_lv_nmos_ctl"),
        ("cornerMOSlv.lib", "mos", "sg13g2_lv_pmos_ctl"),
        ("cornerRES.lib", "res", "rsh_rppd"),
        ("cornerCAP.lib", "cap", "cap_cpara"),
        ("cornerHBT.lib", "hbt", "vbic_is")]


def header(run_sp: str) -> dict:
    """The corner of a deck that signoff ran: the kit's section of each
    model library, the temperature and the supply."""
    out = {"sections": {}}
    for m in re.finditer(r"^\.lib\s+(\S+)\s+(\S+)\s*$", run_sp, re.M | re.I):
        out["sections"][Path(m.group(1)).name] = (m.group(1), m.group(2))
    t = re.search(r"^\.temp\s+(\S+)", run_sp, re.M | re.I)
    v = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", run_sp, re.M | re.I)
    if not t or not v:
        raise MeasureError("run.sp names no .temp or no .param vdd")
    out["temp"], out["vdd"] = float(t.group(1)), float(v.group(1))
    return out


def kit_param(lib: Path, section: str, name: str) -> float:
    """A .param's value in a section of one of the kit's corner libraries
    (a mismatch section, e.g. mos_tt_mismatch, holds its corner's values)."""
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not m:
        raise MeasureError(f"{lib.name}: no section {section}")
    p = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", m.group(1), re.M | re.I)
    if not p:
        raise MeasureError(f"{lib.name} {section}: no .param {name}")
    return float(p.group(1))


def corner_key(h: dict) -> list[tuple[str, float]]:
    """(name, value) pairs that tell this corner from the others in a deck."""
    key = [("vdd", h["vdd"]), ("st_temp", h["temp"])]
    for lib, prefix, name in KEYS:
        if lib not in h["sections"]:
            raise MeasureError(f"run.sp loads no {lib}")
        path, section = h["sections"][lib]
        if not section.lower().startswith(prefix):
            raise MeasureError(f"{lib}: unexpected section {section}")
        key.append((name, kit_param(Path(path), section, name)))
    return key


def segment_states(run: Path) -> dict[int, dict[str, float]]:
    """{shunt: {node: mean over the shunt's judged window}} from the four
    readout records of a run folder (readout_RSH.txt, each judged over its
    own last READOUT_WINDOW); MeasureError where a shunt's run has not
    settled."""
    out = {}
    for rsh, r, (a, b) in meas.load_readout(run, ["vd"] + NODES):
        t = r["time"]
        tp, vp = cycle_peaks(t, r["vd"])
        try:
            settled_amplitude(tp, vp, a, b)
        except MeasureError as e:
            raise MeasureError(f"{run}: {rsh} ohm: {e}") from None
        out[rsh] = {}
        for n in NODES:
            m = 0.5 * (a + b)
            drift = window_mean(t, r[n], m, b) - window_mean(t, r[n], a, m)
            if abs(drift) > DRIFT_V:
                raise MeasureError(f"{run}: {n} at {rsh} ohm drifts {drift*1e3:.2f} mV over its window")
            out[rsh][n] = window_mean(t, r[n], a, b)
    return out


def read_runs(runs: list[Path]) -> dict[str, dict]:
    """{corner: {"key": ..., "states": ..., "header": ...}} from signoff
    sim folders of the readout bench."""
    out = {}
    for folder in runs:
        base = folder / "spec" / "readout"
        found = sorted(p for p in base.iterdir() if p.is_dir()) if base.is_dir() else []
        if not found:
            raise MeasureError(f"{base}: no readout runs")
        for d in found:
            if d.name in out:
                raise MeasureError(f"two runs at {d.name}")
            h = header((d / "run.sp").read_text())
            out[d.name] = {"header": h, "key": corner_key(h), "states": segment_states(d)}
    if TYPICAL not in out:
        raise MeasureError(f"no run at {TYPICAL}: its values are the fallback")
    return out


def _num(x: float) -> str:
    return f"{x:.6g}"


def piecewise(values: dict[int, float]) -> str:
    """A numparam expression in st_g (siemens), linear between the shunts'
    conductances and along the end pieces beyond them."""
    g = sorted((1.0 / r, values[r]) for r in values)
    pieces = []
    for (g0, v0), (g1, v1) in zip(g, g[1:]):
        pieces.append((g1, f"{v0:.6f} + ({(v1 - v0) / (g1 - g0):.6f})*(st_g - {g0:.9g})"))
    expr = pieces[-1][1]
    for g1, e in reversed(pieces[:-1]):
        expr = f"(st_g < {g1:.9g} ? {e} : {expr})"
    return expr


def deck_text(corners: dict[str, dict], source: str) -> str:
    names = [TYPICAL] + sorted(c for c in corners if c != TYPICAL)
    lines = [
        f"* Generated by benches/states.py from {source}; do not edit, run `make states`.",
        "* Each corner's settled state: VT, PKM and PKR, the means over the judged window of",
        "* the readout run at each shunt (the last 0.5 us of 600, 400, 300 and 200 ohm), here",
        "* piecewise linear in shunt conductance (.param rsh_ic, set by the including deck).",
        "* The including deck's .control runs `alterparam st_temp = $temp` and `reset`",
        "* before its first transient; a corner that matches no entry below starts from",
        f"* {TYPICAL}'s values.",
        "*",
        "* corner   shunt   VT (V)     PKM (V)    PKR (V)",
    ]
    for c in names:
        for rsh in sorted(corners[c]["states"], reverse=True):
            s = corners[c]["states"][rsh]
            lines.append(f"* {c:8s} {rsh:5d}   {s['vt']:.6f}   {s['pkm']:.6f}   {s['pkr']:.6f}")
    lines += ["*", ".param st_temp = 27", ".param st_g = {1/rsh_ic}"]
    for c in names:
        h = corners[c]["header"]
        secs = ", ".join(sec for _, sec in h["sections"].values())
        lines.append(f"* {c}: {secs}, {h['vdd']:g} V, {h['temp']:g} C")
        match = " && ".join(f"abs({n} - {_num(v)}) < {_num(1e-6 * max(1.0, abs(v)))}" for n, v in corners[c]["key"])
        lines.append(f".param st_is_{c} = {{{match}}}")
    for n in NODES:
        for c in names:
            vals = {r: corners[c]["states"][r][n] for r in corners[c]["states"]}
            lines.append(f".param st_{n}_{c} = {{{piecewise(vals)}}}")
        expr = f"st_{n}_{TYPICAL}"
        for c in reversed(names[1:]):
            expr = f"(st_is_{c} ? st_{n}_{c} : {expr})"
        lines.append(f".param {n}_ic = {{{expr}}}")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    out = HERE / "states.sp"
    if "--out" in argv:
        k = argv.index("--out")
        out = Path(argv[k + 1])
        argv = argv[:k] + argv[k + 2:]
    if not argv:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    runs = [Path(a) for a in argv]
    try:
        corners = read_runs(runs)
    except (MeasureError, OSError) as e:
        print(f"states.py: {e}", file=sys.stderr)
        return 1
    source = "the readout bench's runs at " + ", ".join([TYPICAL] + sorted(c for c in corners if c != TYPICAL))
    out.write_text(deck_text(corners, source))
    print(f"states.py: wrote {out.name} for {len(corners)} corners")
    for c, v in corners.items():
        print(f"  {c}: " + ", ".join(f"{r} ohm VT {s['vt']:.4f} PKM {s['pkm']:.4f} PKR {s['pkr']:.4f}"
                                     for r, s in sorted(v["states"].items(), reverse=True)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
