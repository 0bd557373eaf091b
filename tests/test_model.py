"""The oscillator model (model/habiq.py) and the model bench's block-run
plumbing (model/blockrun.py): known answers and inputs that must fail."""
import math
from pathlib import Path

import numpy as np
import pytest

import blockrun
import habiq

DET = habiq.Detector(det_gain=0.4, vr_300=0.220, pkr_slope=0.5, pkr_ref=0.676)


def coil_flat(g=1.6e-3, c=0.6e-12):
    """A coil whose admittance is G - j/(wL) with L resonating c at 1.5 GHz."""
    f = np.linspace(1.2e9, 9e9, 7801)
    w = 2 * np.pi * f
    l = 1 / ((2 * np.pi * 1.5e9) ** 2 * c)
    return habiq.Coil(f=f, y=g + 1 / (1j * w * l))


def ideal_points(a, df, g_r, c=0.6e-12, f_run=1.5e9, dev=(1.0, 1.0, 1.0), curv=0.0, i3=0.0):
    """A core with G_neg = df/(2a) I_T - g_r (+ curv (I_T - 2.3 mA)^2), capacitance c."""
    pts = []
    for it, d in zip((1.2e-3, 2.3e-3, 3.6e-3), dev):
        gneg = df / (2 * a) * it - g_r + curv * (it - 2.3e-3) ** 2
        io = 0.25 * it * d
        pts.append(habiq.PairPoint(vt=0.3 + 50 * it, it=it, g=-gneg, b=2 * np.pi * f_run * c,
                                   io=io, cs=0.7, itc=it, ioc=0.25 * it, i3=i3 * it))
    return pts


def test_amplitude_law_known_answer():
    # 10 mV of Vr above Vr_300 moves A by 0.5/0.4 * 10 mV = 12.5 mV
    assert habiq.amplitude(DET, 0.230) == pytest.approx(0.3125, abs=1e-12)
    assert habiq.amplitude(DET, 0.220) == pytest.approx(0.300, abs=1e-12)


def test_hold_node_follows_the_replica_law():
    assert habiq.hold_node(DET, 0.210) == pytest.approx(0.676)
    assert habiq.hold_node(DET, 0.230) == pytest.approx(0.676 - 0.01)


def test_linear_core_gives_the_ideal_gain_and_no_bow():
    a, df, g_r = 0.3, 1.2, 0.2e-3
    pred = habiq.predict(DET, 0.220, ideal_points(a, df, g_r), coil_flat(), 1.5e9)
    assert pred.a == pytest.approx(a)
    # m 2 A / DF with m = 1/4
    assert pred.gain == pytest.approx(0.25 * 2 * a / df, rel=1e-9)
    assert pred.df == pytest.approx(df, rel=1e-9)
    assert pred.g_r == pytest.approx(g_r, rel=1e-6)
    assert pred.bow_pct == pytest.approx(0.0, abs=1e-9)
    # the tank resonates where the coil's L meets the core's 0.6 pF
    assert pred.f == pytest.approx(1.5e9, rel=1e-6)
    # I_T = 2 A (G_coil + G_shunt + G_r) / DF at 200 ohm
    assert pred.it[200.0] == pytest.approx(2 * a * (1.6e-3 + 1 / 200 + g_r) / df, rel=1e-9)


def test_harmonics_pull_the_frequency_down_by_groszkowski_balance():
    """A 3rd-harmonic current I3 across a tank that is capacitive at 3f pulls
    f below the linear resonance so that B(f) = -3 B(3f) |V3/A|^2."""
    a, df, g_r = 0.3, 1.2, 0.2e-3
    coil = coil_flat()
    lin = habiq.predict(DET, 0.220, ideal_points(a, df, g_r), coil, 1.5e9)
    pulled = habiq.predict(DET, 0.220, ideal_points(a, df, g_r, i3=0.3), coil, 1.5e9)
    assert pulled.f < lin.f
    f = pulled.f
    c = 0.6e-12
    i_t = pulled.it[200.0]
    y3 = coil.at(3 * f) + 1 / 200 + 1j * 2 * np.pi * 3 * f * c
    b1 = coil.at(f).imag + 2 * np.pi * f * c
    assert b1 == pytest.approx(-3 * y3.imag * (0.3 * i_t / abs(y3) / a) ** 2, rel=1e-6)


def test_curvature_bows_the_readout():
    a, df, g_r = 0.3, 1.2, 0.2e-3
    straight = habiq.predict(DET, 0.220, ideal_points(a, df, g_r), coil_flat(), 1.5e9)
    bowed = habiq.predict(DET, 0.220, ideal_points(a, df, g_r, curv=100.0), coil_flat(), 1.5e9)
    assert bowed.bow_pct > 0.05 > straight.bow_pct


def test_readout_deviation_scales_the_gain():
    a, df, g_r = 0.3, 1.2, 0.2e-3
    pred = habiq.predict(DET, 0.220, ideal_points(a, df, g_r, dev=(0.99, 0.99, 0.99)),
                         coil_flat(), 1.5e9)
    assert pred.gain == pytest.approx(0.99 * 0.25 * 2 * a / df, rel=1e-9)
    assert pred.m == pytest.approx(0.99 * 0.25)


def test_unit_count_cancels_in_the_deviation():
    """A readout drawn with two units reads twice the current in both of the
    pair run's readings, so the deviation, and the model, do not move."""
    a, df, g_r = 0.3, 1.2, 0.2e-3
    pts = ideal_points(a, df, g_r)
    doubled = [habiq.PairPoint(p.vt, p.it, p.g, p.b, 2 * p.io, p.cs, p.itc, 2 * p.ioc) for p in pts]
    one = habiq.predict(DET, 0.220, pts, coil_flat(), 1.5e9)
    two = habiq.predict(DET, 0.220, doubled, coil_flat(), 1.5e9)
    assert two.gain == pytest.approx(one.gain, rel=1e-12)


def test_points_in_either_order_give_the_same_prediction():
    pts = ideal_points(0.3, 1.2, 0.2e-3, curv=50.0)
    p1 = habiq.predict(DET, 0.220, pts, coil_flat(), 1.5e9)
    p2 = habiq.predict(DET, 0.220, pts[::-1], coil_flat(), 1.5e9)
    assert p1.gain == pytest.approx(p2.gain, rel=1e-12)


def test_shunt_outside_the_pair_runs_range_fails():
    pts = ideal_points(0.3, 1.2, 0.2e-3)
    with pytest.raises(habiq.ModelError):
        habiq.predict(DET, 0.220, pts, coil_flat(), 1.5e9, shunts=(600.0, 400.0, 300.0, 200.0, 50.0))


def test_tank_that_does_not_resonate_in_the_coil_run_fails():
    pts = ideal_points(0.3, 1.2, 0.2e-3, c=3e-12)
    with pytest.raises(habiq.ModelError):
        habiq.predict(DET, 0.220, pts, coil_flat(), 1.5e9)


def test_two_equal_tail_currents_fail():
    pts = ideal_points(0.3, 1.2, 0.2e-3)
    pts[1] = pts[0]
    with pytest.raises(habiq.ModelError):
        habiq.predict(DET, 0.220, pts, coil_flat(), 1.5e9)


def test_trim_line_passes_through_the_300_ohm_reading():
    pred = habiq.predict(DET, 0.220, ideal_points(0.3, 1.2, 0.2e-3), coil_flat(), 1.5e9)
    k, g0 = habiq.trim_line(pred.gain, pred.iout[600.0], 600e-6)
    assert k * (1 / 300 + g0) == pytest.approx(600e-6, rel=1e-12)
    # the model's own line keeps its offset: G0 = I(600)/k - 1/600
    assert g0 == pytest.approx(pred.iout[600.0] / pred.gain - 1 / 600, rel=1e-12)


def test_trim_error_known_answer_in_both_orders():
    k, g0 = 0.125, 1.8e-3   # A/S, S
    line = {r: k * (1 / r + g0) for r in habiq.SHUNTS}
    reading = dict(line)
    reading[400.0] *= 1.02
    reading[200.0] *= 0.97
    e = habiq.trim_error_pct(reading, k, g0)
    assert e == pytest.approx(100 * 0.03 / 0.97, rel=1e-9)
    reading[400.0], reading[200.0] = line[400.0] * 0.97, line[200.0] * 1.02
    assert habiq.trim_error_pct(reading, k, g0) == pytest.approx(100 * 0.03 / 0.97, rel=1e-9)


def test_noise_estimate_tank_term():
    n = habiq.noise_estimate(0.0, 0.0, 0.4, 6.6e-3, 1.1, 0.25, 300.0, 1e6)
    expect = 0.25 * math.sqrt(8 * 1.380649e-23 * 300 * 6.6e-3 * 1e6) / 1.1
    assert n["tank"] == pytest.approx(expect, rel=1e-12)
    assert n["amp"] == 0.0
    # the amplitude path: 20 uV rms at the EA's input alone, det_gain 0.4
    n = habiq.noise_estimate(20e-6, 0.0, 0.4, 6.6e-3, 1.1, 0.25, 300.0, 1e6)
    assert n["amp"] == pytest.approx(0.25 * 2 * 6.6e-3 * 50e-6 / 1.1, rel=1e-12)


# ---------------------------------------------------------------- blockrun

def test_set_params_replaces_each_name_once():
    lines = [".param amp=0.3 f0=1.49e9 vt=0.45", "R1 a b {amp}"]
    out = blockrun.set_params(lines, {"amp": 0.27, "vt": "0.5"})
    assert out[0] == ".param amp=0.27 f0=1.49e9 vt=0.5"
    assert out[1] == "R1 a b {amp}"


def test_set_params_missing_or_repeated_name_fails():
    with pytest.raises(blockrun.RunError):
        blockrun.set_params([".param amp=0.3"], {"rsh": 200})
    with pytest.raises(blockrun.RunError):
        blockrun.set_params([".param amp=0.3", ".param amp=0.2"], {"amp": 0.1})


def test_build_deck_drops_the_cells_and_reads_in_the_rest(tmp_path):
    s = blockrun.Setting(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    text = blockrun.build_deck(blockrun.ROOT / "benches/whole.sp", s, {"rsh": 200})
    assert ".include $ROOT" not in text
    assert "cells/habiq_core.sp: from the cells' netlist" in text
    assert ".subckt habiq " in text and ".subckt coil_ladder" in text
    assert "rsh=200" in text
    assert text.splitlines()[2] == f".include {s.header}"


def test_figures_must_be_printed_once():
    log = "det_gain = 0.39\nvr_300_mv = 220.1\nvr_300_mv = 221\n"
    assert blockrun.figures(log, ["det_gain"], "x") == {"det_gain": 0.39}
    with pytest.raises(blockrun.RunError):
        blockrun.figures(log, ["vr_300_mv"], "x")
    with pytest.raises(blockrun.RunError):
        blockrun.figures(log, ["pkr_slope"], "x")


def test_tagged_lines_garbled_fail():
    assert blockrun.tagged("PAIR 1 2 3\nother\n", "PAIR", 3, "x") == [[1.0, 2.0, 3.0]]
    with pytest.raises(blockrun.RunError):
        blockrun.tagged("PAIR 1 2 x\n", "PAIR", 3, "x")
    with pytest.raises(blockrun.RunError):
        blockrun.tagged("PAIR 1 2\n", "PAIR", 3, "x")
    with pytest.raises(blockrun.RunError):
        blockrun.tagged("nothing\n", "PAIR", 3, "x")


def test_not_run_by_signoff_fails():
    with pytest.raises(blockrun.RunError):
        blockrun.setting_from_env({})


# ---------------------------------------------------------------- trim

import trim  # noqa: E402


def test_trim_from_log_passes_through_the_300_ohm_reading():
    log = ("model_gain_ua_per_ms = 130\nmodel_iout_600_ua = 390\n"
           "model_iout_300_ua = 607\ntr_iout_300_ua = 617\n")
    k, g0, _ = trim.trim_from_log(log)
    assert g0 == pytest.approx(390 / 130 - 1e3 / 600)
    assert k * (1e3 / 300 + g0) == pytest.approx(617, rel=1e-12)


def test_trim_from_log_missing_figure_fails():
    with pytest.raises(blockrun.RunError):
        trim.trim_from_log("model_gain_ua_per_ms = 130\n")


def test_committed_trim_file_is_generated_and_parses():
    import tomllib
    text = (blockrun.ROOT / "model/trim.toml").read_text()
    assert text.startswith("# GENERATED by model/trim.py")
    t = tomllib.loads(text)
    assert t["k_ua_per_ms"] > 0 and t["g0_ms"] > 0
