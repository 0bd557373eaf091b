"""benches/post/datasheet.py: the datasheet's figures and rows from small
synthetic sign-off folders of known answer."""
import contextlib
import io
import json
import math
import os
import shutil
import statistics
import struct
import subprocess
import types

import numpy as np
import pytest

import datasheet as ds
import meas
from conftest import ROOT

US = 1e-6
F0 = 100e6       # a slow oscillation keeps the records small
STEP = 0.5e-9    # 20 samples a cycle
RUN = "run T, synthetic"
CELLS_EXTRACTED = """* The cells of bench {bench}
* habiq_core, extracted by the project
* habiq_core
.subckt habiq_core VDD VSS TP TN VT VC VB VRP VRN PB PKM PKR IOUT
.ends habiq_core

* habiq_bias
.subckt habiq_bias VDD VSS EN NB PB VC VB VRP VRN ENB
.ends habiq_bias

* habiq_ea
.subckt habiq_ea VDD VSS INP INN OUT NB ENB
.ends habiq_ea
"""

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
"""

LIMITS = CORNERS + """
[[spec]]
name = "startup_time"
figure = "startup.t_start_us"
max = 2
unit = "us"
at = {rsh = [200]}

[[spec]]
name = "amplitude_low"
figure = "readout.vamp_min_mv"
min = 270
unit = "mV"

[[spec]]
name = "amplitude_high"
figure = "readout.vamp_max_mv"
max = 330
unit = "mV"

[[spec]]
name = "linearity"
figure = "readout.inl_pct_span"
max = 3
unit = "% of span"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "step_settle"
figure = "step.settle_us"
max = 3
unit = "us"

[[spec]]
name = "ratio"
figure = "bias.ratio"
min = 0.95
max = 1.05

[[spec]]
name = "offset"
figure = "offset.vamp_mv"
samples = 3
statistic = "sigma"
max = 3
unit = "mV"
"""

CONFIG = """include = "signoff/t.limits.toml"
[library]
cells = ["habiq_core", "habiq_ea", "habiq_bias"]
[[bench]]
name = "startup"
[[bench]]
name = "readout"
[[bench]]
name = "step"
[[bench]]
name = "offset"
[[bench]]
name = "bias"
[[spec]]
name = "replica"
figure = "detector.vr_300_mv"
min = 189
max = 233
unit = "mV"
"""

CORE_LIMITS = CORNERS + """
[[spec]]
name = "startup_time_extracted"
figure = "startup.t_start_us"
max = 2
unit = "us"
"""

CORE_CONFIG = """include = "signoff/tc.limits.toml"
[library]
cells = ["habiq_core"]
[[bench]]
name = "startup"
"""


# ---------------------------------------------------------------- records

def time_axis(t_end):
    rng = np.random.default_rng(5)
    dt = STEP * (0.8 + 0.4 * rng.random(int(t_end / STEP * 1.1) + 10))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return np.concatenate([t[t < t_end - 0.1 * STEP], [t_end]])


def write_rec(path, cols):
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    buf = io.StringIO()
    buf.write(" ".join(names) + "\n")
    np.savetxt(buf, rows, fmt="%.12e")
    path.write_text(buf.getvalue())


def post(folder, bench, vdd):
    """post.log as the bench's post script prints it (meas.py)."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        meas.BENCHES[bench](folder, vdd)
    (folder / "post.log").write_text(out.getvalue())


def run_folder(tree, bench, name):
    d = tree / "spec" / bench / name
    d.mkdir(parents=True)
    (d / "cells.spice").write_text(CELLS_EXTRACTED.format(bench=bench))
    return d


# readout: per shunt's run (600, 400, 300, 200 ohm) amplitude (V) and iout (A)
READ_AMP = {"tt": [0.295, 0.296, 0.297, 0.294], "ss_hot": [0.290, 0.291, 0.292, 0.288]}
READ_IOUT = {"tt": [390e-6, 500e-6, 610e-6, 830e-6], "ss_hot": [380e-6, 490e-6, 600e-6, 810e-6]}


def lead_in(t, value, run):
    """A run's value: 10 % higher up to 0.2 us before its judged window (the
    record's last 0.5 us), then `value` (the lead-in is not read)."""
    return np.where(t < run - meas.READOUT_WINDOW - 0.2 * US, 1.1 * value, value)


def write_readout(tree, corner, vdd, amp=None, iout=None, run=None):
    """The four records of a readout run, one a shunt, each `run` long
    (default READOUT_RUN)."""
    d = run_folder(tree, "readout", corner)
    run = meas.READOUT_RUN if run is None else run
    amps, iouts = amp or READ_AMP[corner], iout or READ_IOUT[corner]
    for k, rsh in enumerate(meas.READOUT_SHUNTS):
        t = time_axis(run)
        a = lead_in(t, amps[k], run)
        write_rec(d / meas.readout_record(rsh), {
            "time": t, "vd": a * np.sin(2 * np.pi * F0 * t),
            "vcm": 0.6 + 1e-3 * np.cos(4 * np.pi * F0 * t),
            "iout": lead_in(t, iouts[k], run), "idd": 3.5e-3 + 0 * t,
            "vt": 0.4 + 0 * t, "pkm": 0.67 + 0 * t, "pkr": 0.67 + 0 * t})
    post(d, "readout", vdd)
    return d


def stress(t):
    """The node voltages that meas.py's device-stress figures read, held
    constant (the datasheet does not read them)."""
    return {n: 0.5 + 0 * t for n in meas.STRESS_NODES}


def write_startup(tree, name, vdd, tau):
    """Logistic growth from 1 mV to 300 mV after an enable at 0.1 us; 30 mV
    is reached tau ln(299/9) after the enable."""
    d = run_folder(tree, "startup", name)
    t = time_axis(8.1 * US)
    x = np.maximum(t - 0.1 * US, 0)
    env = 0.3 / (1 + (0.3 / 1e-3 - 1) * np.exp(-x / tau))
    write_rec(d / "startup.txt", {
        "time": t, "ven": vdd * np.clip((t - 0.1 * US) / 1e-9 + 0.5, 0, 1),
        "vd": env * np.sin(2 * np.pi * F0 * t),
        "idd": 3.5e-3 * env / 0.3 * (1 + 0.05 * np.sin(4 * np.pi * F0 * t)), **stress(t)})
    post(d, "startup", vdd)
    return d


def write_step(tree, vdd=1.2):
    d = run_folder(tree, "step", "tt")
    # a record as benches/step.sp ends it once the settle is decided, here at
    # its first check (final window and band hold, 0.1 us past them), shorter
    # than its cap
    t = time_axis(meas.STEP_AT + meas.SETTLE_FINAL + meas.SETTLE_HOLD + 0.1 * US)
    x = np.maximum(t - meas.STEP_AT, 0)
    env = np.where(t < meas.STEP_AT, 0.3, 0.3 * (1 + 0.2 * np.exp(-x / (0.2 * US))))
    write_rec(d / "step.txt", {"time": t, "vd": env * np.sin(2 * np.pi * F0 * t), **stress(t)})
    post(d, "step", vdd)
    return d


OFFSET_AMP = [0.300, 0.303, 0.2965]


def write_offset(tree, corner="tt", amps=OFFSET_AMP, vdd=1.2):
    for k, a in enumerate(amps, 1):
        d = run_folder(tree, "offset", f"{corner}_sample_{k}")
        t = time_axis(1.2 * US)
        write_rec(d / "offset.txt", {"time": t, "vd": a * np.sin(2 * np.pi * F0 * t),
                                     "iout": 500e-6 + 0 * t})
        post(d, "offset", vdd)
    logs = [ds.read_post_log(tree / "spec" / "offset" / f"{corner}_sample_{k}" / "post.log")
            for k in range(1, len(amps) + 1)]
    return statistics.stdev([g["vamp_mv"] for g in logs])


def write_values(tree, lines):
    (tree / "spec").mkdir(parents=True, exist_ok=True)
    (tree / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                              + "".join(ln + "\n" for ln in lines))


def write_report(tree, verdict="PASS", figures=None):
    tree.mkdir(parents=True, exist_ok=True)
    (tree / "report.json").write_text(json.dumps({
        "verdict": verdict, "figures": figures or {},
        "checks": {"spec": {"status": "pass"}}, "not_run": []}))


def project(tmp_path, with_step=True):
    """A project root with the two configurations and a sign-off folder of
    each: readout at both corners, start-up at both (the core's slower),
    the step at tt, three offset samples at tt."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "t.limits.toml").write_text(LIMITS)
    (root / "signoff" / "t.toml").write_text(CONFIG)
    (root / "signoff" / "tc.limits.toml").write_text(CORE_LIMITS)
    (root / "signoff" / "tc.toml").write_text(CORE_CONFIG)
    build = tmp_path / "build"
    t, tc = build / "t", build / "tc"
    for c, vdd in (("tt", 1.2), ("ss_hot", 1.08)):
        write_readout(t, c, vdd)
    write_startup(t, "tt_rsh_200.0", 1.2, 0.10 * US)
    write_startup(tc, "ss_hot", 1.08, 0.15 * US)
    if with_step:
        write_step(t)
    sigma = write_offset(t)
    lt = [ds.read_post_log(t / "spec" / "startup" / "tt_rsh_200.0" / "post.log")["t_start_us"]]
    lc = [ds.read_post_log(tc / "spec" / "startup" / "ss_hot" / "post.log")["t_start_us"]]
    write_values(t, [f"startup_time,tt rsh=200.0,{lt[0]},us,schematic",
                     "amplitude_low,tt,294,mV,schematic", "amplitude_low,ss_hot,288,mV,schematic",
                     "amplitude_high,tt,297,mV,schematic", "amplitude_high,ss_hot,292,mV,schematic",
                     "linearity,tt,0.5,% of span,schematic",
                     f'offset,"tt, sigma of 3 samples",{sigma},mV,schematic'])
    write_values(tc, [f"startup_time_extracted,ss_hot,{lc[0]},us,layout"])
    write_report(t, "PASS", {"spec.amplitude_low": 288.0})
    write_report(tc, "PASS")
    return root, build


def argv(root, build, out, *more):
    return ["--run", RUN, "--root", str(root), "--build", str(build), "--out", str(out),
            "--config", "signoff/t.toml", "--config", "signoff/tc.toml", *more]


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def stub_q(srf=2.0e9):
    def q_figures(pi, f, differential=False):
        if f >= srf:
            raise ValueError("at or above self-resonance")
        x = f / srf
        return {"q_conv": 10 * x * (1 - x), "q_bw": 3 * x, "q_ps": 2 * x, "q_theta": 1 + x}
    return types.SimpleNamespace(q_figures=q_figures)


# ---------------------------------------------------------------- figures of known answer

@pytest.mark.parametrize("run_us", [0.8, 2.0])
def test_readout_window_means_known(tmp_path, run_us):
    """Each shunt's record read over its own last 0.5 us, whatever its length."""
    d = write_readout(tmp_path, "tt", 1.2, run=run_us * US)
    r = ds.readout_corner(d, "tt")
    assert r.g_ms == pytest.approx([1e3 / 600, 1e3 / 400, 1e3 / 300, 1e3 / 200])
    assert r.iout_ua == pytest.approx([x * 1e6 for x in READ_IOUT["tt"]], rel=1e-9)
    assert r.vamp_mv == pytest.approx([x * 1e3 for x in READ_AMP["tt"]], rel=1e-3)
    # unequal amplitudes in the other order are read in place, not sorted
    d2 = write_readout(tmp_path / "b", "tt", 1.2, amp=READ_AMP["tt"][::-1], run=run_us * US)
    assert ds.readout_corner(d2, "tt").vamp_mv == pytest.approx(r.vamp_mv[::-1], rel=1e-3)


def test_record_that_is_not_the_judged_one_fails(tmp_path):
    d = write_readout(tmp_path, "tt", 1.2)
    log = (d / "post.log").read_text().replace("iout_400_ua = 500", "iout_400_ua = 510")
    (d / "post.log").write_text(log)
    with pytest.raises(ds.DatasheetError, match="iout_400_ua"):
        ds.readout_corner(d, "tt")


@pytest.mark.parametrize("damage, words", [
    (lambda p: p.write_text(p.read_text().replace("vcm", "vcx", 1)), "column 'vcm' missing"),
    (lambda p: p.write_text(p.read_text().replace("e-", "x-", 7)), "unparsed line"),
    (lambda p: p.write_text(p.read_text().splitlines()[0] + "\n"), "empty"),
    (lambda p: p.unlink(), "no such record"),
    (lambda p: p.write_text("\n".join(p.read_text().splitlines()[:len(p.read_text().splitlines()) // 2]) + "\n"),
     "shorter than"),
])
@pytest.mark.parametrize("rsh", [600, 200])
def test_garbled_or_missing_record_fails(tmp_path, damage, words, rsh):
    d = write_readout(tmp_path, "tt", 1.2)
    damage(d / meas.readout_record(rsh))
    with pytest.raises(ds.DatasheetError, match=words):
        ds.readout_corner(d, "tt")


def test_slowest_startup_is_picked_in_both_orders(tmp_path):
    root, build = project(tmp_path)
    cfgs = [ds.load_config(root, "signoff/t.toml"), ds.load_config(root, "signoff/tc.toml")]
    trees = [ds.Tree(c, build / c.name) for c in cfgs]
    s = ds.slowest_startup(trees)
    assert (s.config, s.corner, s.folder.name) == ("tc", "ss_hot", "ss_hot")
    # 30 mV is reached tau ln(299/9) after the enable (tau 0.15 us), at a cycle peak
    assert s.t_start_us == pytest.approx(0.15 * math.log(299 / 9), abs=1e6 / F0)  # a cycle
    ds.startup_data(s, 1.08)
    assert s.t_en == pytest.approx(0.1 * US, abs=1e-9)
    # the other order: the first configuration's run is now the slower
    (build / "t" / "spec" / "startup" / "tt_rsh_200.0" / "post.log").write_text("t_start_us = 0.9\n")
    s = ds.slowest_startup(trees)
    assert (s.config, s.corner, s.conditions) == ("t", "tt", "200 ohm")
    # a record that is not the judged one is refused
    with pytest.raises(ds.DatasheetError, match="t_start_us"):
        ds.startup_data(s, 1.2)


def test_step_known_answer(tmp_path):
    root, build = project(tmp_path)
    cfg = ds.load_config(root, "signoff/t.toml")
    s = ds.step_data(ds.Tree(cfg, build / "t"))
    assert s.final == pytest.approx(0.3, rel=1e-3)
    assert s.overshoot_pct == pytest.approx(20.0, abs=0.5)
    # the envelope leaves the 2% band 0.2 us ln(0.2/0.02) after the step
    assert s.settle == pytest.approx(0.2 * US * math.log(10), abs=0.02 * US)


def test_offset_samples_mean_and_sigma(tmp_path):
    root, build = project(tmp_path)
    cfg = ds.load_config(root, "signoff/t.toml")
    tree = ds.Tree(cfg, build / "t", ds.read_values(build / "t" / "spec" / "values.csv"))
    o = ds.offset_data(tree)
    assert o.corner == "tt" and len(o.vamp_mv) == 3
    assert o.vamp_mv == pytest.approx([x * 1e3 for x in OFFSET_AMP], rel=1e-3)
    assert o.mean == pytest.approx(np.mean(o.vamp_mv))
    assert o.sigma == pytest.approx(statistics.stdev(o.vamp_mv))
    # a values.csv sigma that the samples do not give is refused
    tree.values = [ds.Value("offset", "tt, sigma of 3 samples", o.sigma * 1.01, "mV", "schematic", 2)]
    with pytest.raises(ds.DatasheetError, match="sigma"):
        ds.offset_data(tree)
    # a sample short of the row's count is refused
    tree.values = ds.read_values(build / "t" / "spec" / "values.csv")
    shutil.rmtree(build / "t" / "spec" / "offset" / "tt_sample_3")
    with pytest.raises(ds.DatasheetError, match="2 samples"):
        ds.offset_data(tree)


def test_coil_q_stub_stops_just_below_self_resonance():
    import coil
    q = ds.coil_q_data(stub_q(2.0e9), coil.INDUCTOR_1)
    assert float(q["f_srf"]) == pytest.approx(2.0e9, rel=1e-9)
    assert q["f"][-1] < 2.0e9 and q["f"][-1] > 0.99 * 2.0e9
    assert q["q_bw"] == pytest.approx(3 * q["f"] / 2.0e9)
    fig = ds.plot_coil_q(q, RUN, "INDUCTOR_1")
    title = fig.axes[0].get_title()
    assert RUN in title and "model" in title
    assert len(ds.png_bytes(fig)) > 1000
    # a module that gives other keys, or never resonates, is refused
    bad = types.SimpleNamespace(q_figures=lambda pi, f, differential=False: {"q_conv": 1.0})
    with pytest.raises(ds.DatasheetError, match="keys"):
        ds.coil_q_data(bad, coil.INDUCTOR_1)
    never = types.SimpleNamespace(q_figures=lambda pi, f, differential=False:
                                  {"q_conv": 1.0, "q_bw": 1.0, "q_ps": 1.0, "q_theta": 1.0})
    with pytest.raises(ds.DatasheetError, match="no self-resonance"):
        ds.coil_q_data(never, coil.INDUCTOR_1)


@pytest.mark.skipif(not (ROOT / "model" / "q.py").is_file(), reason="model/q.py is not in the tree")
def test_coil_q_on_the_model():
    import coil
    q = ds.coil_q_data(ds.load_q_module(), coil.INDUCTOR_1, n=20)
    assert q["f"][-1] < float(q["f_srf"])
    assert all(np.all(np.isfinite(q[k])) for k in ("q_conv", "q_bw", "q_ps", "q_theta"))


# ---------------------------------------------------------------- rows

def row(**kw):
    return ds.Row(**({"name": "r", "figure": "b.x", "min": None, "max": None} | kw))


def values(*numbers):
    return [ds.Value("r", f"c{k}", v, "", "schematic", k) for k, v in enumerate(numbers)]


def test_worst_and_margin_in_both_orders():
    low = row(min=270.0)
    for vs in (values(290.0, 280.0, 300.0), values(300.0, 280.0, 290.0)):
        w = ds.worst(low, vs)
        assert w.value == 280.0
        assert ds.margin(low, w.value) == (10.0, 270.0)
    high = row(max=330.0)
    for vs in (values(300.0, 320.0, 310.0), values(320.0, 300.0, 310.0)):
        assert ds.worst(high, vs).value == 320.0
        assert ds.margin(high, 320.0) == (10.0, 330.0)
    both = row(min=0.95, max=1.05)
    for vs in (values(0.97, 1.04), values(1.04, 0.97)):
        assert ds.worst(both, vs).value == 1.04
    assert ds.margin(both, 1.04) == (pytest.approx(0.01), 1.05)
    assert ds.margin(both, 0.90) == (pytest.approx(-0.05), 0.95)
    # equal margins: the first in file order
    assert ds.worst(both, values(0.96, 1.04)).where == "c0"


def test_rows_table_known_worst_margin_and_not_run(tmp_path):
    root, build = project(tmp_path)
    cfgs = [ds.load_config(root, "signoff/t.toml"), ds.load_config(root, "signoff/tc.toml")]
    trees = [ds.Tree(c, build / c.name, ds.read_values(build / c.name / "spec" / "values.csv"),
                     ds.read_report(build / c.name / "report.json")) for c in cfgs]
    text = ds.rows_markdown(RUN, trees, root)
    lines = text.splitlines()
    assert lines[0] == ds.GENERATED
    assert "benches/post/datasheet.py" in lines[0] and "do not edit" in lines[0]
    table = {ln.split("|")[1].strip(): [c.strip() for c in ln.split("|")[2:-1]]
             for ln in lines if ln.startswith("| ") and not ln.startswith("| Row")}
    # amplitude_low: worst 288 at ss_hot, 18 mV inside 270, 6.67 % of it
    assert table["amplitude_low"][1:8] == ["288", "mV", "at least 270", "+18", "+6.67 %", "ss_hot",
                                           table["amplitude_low"][7]]
    assert "extracted core (habiq_core), bias and EA schematics" in table["amplitude_low"][7]
    assert table["amplitude_high"][1] == "297" and table["amplitude_high"][4] == "+33"
    # rows with no figure are listed, never dropped or zero
    for name in ("step_settle", "ratio", "replica"):
        assert table[name][1] == "not run" and table[name][4] == ""
    assert table["ratio"][3] == "at least 0.95, at most 1.05"
    assert table["offset"][3] == "sigma at most 3" and table["offset"][6] == "tt, sigma of 3 samples"
    assert float(table["offset"][4]) == pytest.approx(3 - statistics.stdev([300.0, 303.0, 296.5]), abs=0.01)
    assert "outside its limit" in table["offset"][8]
    assert table["startup_time_extracted"][6] == "ss_hot"
    assert "Verdict in report.json: **PASS**" in text
    # report.json recording another worst is refused
    trees[0].report["figures"]["spec.amplitude_low"] = 287.0
    with pytest.raises(ds.DatasheetError, match="report.json"):
        ds.rows_markdown(RUN, trees, root)


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\namplitude_low,tt,294,mV\n", "column netlist missing"),
    ("row,where,value,unit,netlist\namplitude_low,tt,abc,mV,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\namplitude_low,tt,294,mV\n", "unparsed line"),
    ("", "empty"),
])
def test_garbled_values_csv_fails(tmp_path, text, words):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(ds.DatasheetError, match=words):
        ds.read_values(tmp_path / "values.csv")
    with pytest.raises(ds.DatasheetError, match="no such file"):
        ds.read_values(tmp_path / "none.csv")


def test_value_of_an_unknown_row_or_unit_fails(tmp_path):
    root, build = project(tmp_path)
    cfg = ds.load_config(root, "signoff/t.toml")
    for line, words in (("amplitude_lo,tt,294,mV,schematic", "no row"),
                        ("amplitude_low,tt,294,V,schematic", "in 'V'"),
                        ("amplitude_low,ff_hot,294,mV,schematic", "no corner")):
        write_values(tmp_path / "v", [line])
        tree = ds.Tree(cfg, build / "t", ds.read_values(tmp_path / "v" / "spec" / "values.csv"),
                       {"figures": {}, "checks": {}, "verdict": "PASS"})
        with pytest.raises(ds.DatasheetError, match=words):
            ds.row_lines(tree)


def test_post_log_garbled_fails(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("vamp_mv = 300.1\n# a comment\n\niout_ua = 512\n")
    assert ds.read_post_log(p) == {"vamp_mv": 300.1, "iout_ua": 512.0}
    for text in ("vamp_mv = 300.1\nTraceback (most recent call last):\n", "vamp_mv = nan\n",
                 "vamp_mv = 1\nvamp_mv = 2\n", ""):
        p.write_text(text)
        with pytest.raises(ds.DatasheetError):
            ds.read_post_log(p)


def test_cells_of_run_tells_extracted_from_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS_EXTRACTED.format(bench="x"))
    forms = ds.cells_of_run(tmp_path, ["habiq_core", "habiq_ea", "habiq_bias"])
    assert ds.describe_cells(forms) == "extracted core (habiq_core), bias and EA schematics"
    text = CELLS_EXTRACTED.format(bench="x").replace("* habiq_core, extracted by the project\n", "")
    (tmp_path / "cells.spice").write_text(text)
    forms = ds.cells_of_run(tmp_path, ["habiq_core", "habiq_ea", "habiq_bias"])
    assert ds.describe_cells(forms) == "core (habiq_core), bias and EA schematics"
    (tmp_path / "cells.spice").write_text("* something else\n")
    with pytest.raises(ds.DatasheetError):
        ds.cells_of_run(tmp_path, ["habiq_core"])


# ---------------------------------------------------------------- the whole generator

def test_whole_run_writes_every_output_deterministically(tmp_path, monkeypatch):
    root, build = project(tmp_path)
    monkeypatch.setattr(ds, "load_q_module", lambda: stub_q())
    outs = []
    for k in range(2):
        out = tmp_path / f"doc{k}"
        assert ds.main(argv(root, build, out)) == 0
        outs.append(out)
    names = ["readout.png", "amplitude.png", "startup.png", "step.png", "offset.png", "coil_q.png"]
    assert sorted(p.name for p in outs[0].iterdir()) == sorted(names + ["datasheet_rows.md"])
    for n in names:
        assert png_size(outs[0] / n) == (640, 400)
        assert (outs[0] / n).stat().st_size > 5000
        assert (outs[0] / n).read_bytes() == (outs[1] / n).read_bytes(), n
        assert b"tIME" not in (outs[0] / n).read_bytes() and b"matplotlib" not in (outs[0] / n).read_bytes()
    md = (outs[0] / "datasheet_rows.md").read_text()
    assert md.splitlines()[0].startswith("Generated by benches/post/datasheet.py")
    assert RUN in md


def test_titles_name_the_run_and_the_source(tmp_path):
    root, build = project(tmp_path)
    cfg = ds.load_config(root, "signoff/t.toml")
    tree = ds.Tree(cfg, build / "t")
    data = ds.readout_data(tree)
    source = ds.source_of_runs([c.folder for c in data], cfg.cells)
    for fig in (ds.plot_readout(data, RUN, source), ds.plot_amplitude(data, [("at least", 270.0)], RUN, source)):
        title = fig.axes[0].get_title()
        assert RUN in title and "extracted core (habiq_core), bias and EA schematics" in title
        ds.png_bytes(fig)


def test_missing_input_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    root, build = project(tmp_path, with_step=False)
    monkeypatch.setattr(ds, "load_q_module", lambda: stub_q())
    out = tmp_path / "doc"
    assert ds.main(argv(root, build, out)) == 1
    assert "no step run at tt" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())
    # the other outputs are made when the step is left out
    assert ds.main(argv(root, build, out, "--only", "readout,offset,rows")) == 0
    assert sorted(p.name for p in out.iterdir()) == ["amplitude.png", "datasheet_rows.md",
                                                     "offset.png", "readout.png"]
    # a readout corner without its run fails
    shutil.rmtree(build / "t" / "spec" / "readout" / "ss_hot")
    assert ds.main(argv(root, build, tmp_path / "doc2", "--only", "readout")) == 1
    assert "no readout run at ss_hot" in capsys.readouterr().err
    # no report.json, or a report without its verdict
    (build / "tc" / "report.json").write_text(json.dumps({"figures": {}, "checks": {}}))
    assert ds.main(argv(root, build, tmp_path / "doc3", "--only", "rows")) == 1
    assert "verdict" in capsys.readouterr().err
    # an empty run name
    assert ds.main(argv(root, build, tmp_path / "doc4", "--only", "rows")[2:] + ["--run", " "]) == 1


def test_make_target_needs_the_run_name():
    env = {k: v for k, v in os.environ.items() if k != "RUN"}
    r = subprocess.run(["make", "-s", "datasheet", "RUN="], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "name the run" in r.stderr
