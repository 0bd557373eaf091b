"""Known-answer tests of the bench measurements (benches/post)."""
import math
import re

import numpy as np
import pytest

import habiq_meas as hm
import meas

US = 1e-6
F0 = 1.5e9


def uneven_time(t_end, step=12e-12, seed=3):
    """Non-uniform steps, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    dt = step * (0.5 + rng.random(int(t_end / step * 1.1) + 10))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t[t <= t_end]


def osc(t, env, f=F0):
    return env * np.sin(2 * np.pi * f * t)


def write_rec(path, cols):
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for r in rows:
            fh.write(" ".join(f"{x:.12e}" for x in r) + "\n")


def stress_columns(t, vtp=0.9, vtn=0.9, vcs=0.3):
    """Node voltages for the device-stress figures: constant levels of known
    difference unless given as arrays."""
    c = {"vtp": vtp, "vtn": vtn, "vcs": vcs, "vgp": 0.45, "vgn": 0.45, "vpkm": 0.68,
         "vpkr": 0.68, "vvrp": 0.56, "vvrn": 0.35}
    return {k: np.broadcast_to(np.asarray(v, float), t.shape).copy() for k, v in c.items()}


# ---------------------------------------------------------------- peaks

def test_cycle_peaks_known_amplitude_and_frequency():
    t = uneven_time(0.2 * US)
    tp, vp = hm.cycle_peaks(t, osc(t, 0.3))
    assert np.all(np.abs(vp - 0.3) < 0.3 * 2e-4)
    assert hm.frequency(t, osc(t, 0.3), 0, t[-1]) == pytest.approx(F0, rel=1e-4)
    # a factor of two in amplitude is seen
    _, vp2 = hm.cycle_peaks(t, osc(t, 0.6))
    assert np.mean(vp2) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("step", [20e-12, 30e-12, 40e-12])
def test_cycle_peaks_do_not_hinge_on_where_the_samples_fall(step):
    """A tank voltage with a 3rd and 5th harmonic: its true cycle peak is
    known; sampled on uneven steps of 20 to 40 ps (17 to 33 samples a cycle)
    every cycle reads it within 0.05 %, whatever the steps' phase."""
    t = uneven_time(0.1 * US, step=step, seed=int(step * 1e12))
    w = 2 * np.pi * F0
    v = 0.3 * np.sin(w * t) - 0.012 * np.sin(3 * w * t) + 0.004 * np.sin(5 * w * t + 0.4)
    tf = np.linspace(0, 2 / F0, 200001)
    vf = 0.3 * np.sin(w * tf) - 0.012 * np.sin(3 * w * tf) + 0.004 * np.sin(5 * w * tf + 0.4)
    _, vp = hm.cycle_peaks(t, v)
    assert len(vp) > 0.9 * 0.1 * US * F0
    assert np.max(np.abs(vp / vf.max() - 1)) < 5e-4


def test_cycle_peaks_refuses_no_oscillation():
    t = uneven_time(0.05 * US)
    with pytest.raises(hm.MeasureError):
        hm.cycle_peaks(t, 1e-3 * np.ones_like(t))


# ---------------------------------------------------------------- settling

def envelope_ringing(t, t0, a_final, a0, tau, f_ring):
    e = np.full_like(t, a0)
    m = t >= t0
    x = t[m] - t0
    e[m] = a_final * (1 + (a0 / a_final - 1) * np.exp(-x / tau) * np.cos(2 * np.pi * f_ring * x))
    return e


def test_settling_known_answer_and_overshoot():
    # First-order approach from 0.5 of final: |dev| = 0.5 exp(-x/tau) = 0.02 at x = tau ln 25
    t = uneven_time(6 * US, step=40e-12)
    tau = 0.2 * US
    env = envelope_ringing(t, 1 * US, 0.3, 0.15, tau, 0.0)
    tp, vp = hm.cycle_peaks(t, osc(t, env))
    s = hm.settling(tp, vp, 1 * US, t[-1])
    assert s.final == pytest.approx(0.3, rel=1e-3)
    assert s.settle == pytest.approx(tau * math.log(25), abs=2e-9)
    assert s.overshoot_pct == pytest.approx(0.0, abs=0.05)
    # ringing from above: first peak overshoot 20% -> overshoot_pct about 20
    env = envelope_ringing(t, 1 * US, 0.3, 0.36, tau, 0.0)
    tp, vp = hm.cycle_peaks(t, osc(t, env))
    s = hm.settling(tp, vp, 1 * US, t[-1])
    assert s.overshoot_pct == pytest.approx(20.0, abs=0.3)


def test_ringing_that_never_settles_fails():
    # a limit cycle: +-5% ringing at 1 MHz that does not decay
    t = uneven_time(6 * US, step=40e-12)
    env = 0.3 * (1 + 0.05 * np.sin(2 * np.pi * 1e6 * t))
    tp, vp = hm.cycle_peaks(t, osc(t, env))
    with pytest.raises(hm.MeasureError):
        hm.settling(tp, vp, 1 * US, t[-1])


def test_late_settling_without_hold_fails():
    # settles at 4.5 us of a 6 us run: the band holds 1.5 us < 2 us
    t = uneven_time(6 * US, step=40e-12)
    env = np.where(t < 4.5 * US, 0.2, 0.3)
    tp, vp = hm.cycle_peaks(t, osc(t, env))
    with pytest.raises(hm.MeasureError):
        hm.settling(tp, vp, 1 * US, t[-1])


def test_short_run_fails():
    t = uneven_time(2.5 * US, step=40e-12)
    tp, vp = hm.cycle_peaks(t, osc(t, 0.3))
    with pytest.raises(hm.MeasureError):
        hm.settling(tp, vp, 1 * US, t[-1])


def test_start_and_edge_times():
    t = uneven_time(1 * US, step=40e-12)
    env = np.where(t < 0.3 * US, 0.0, 0.3 * np.minimum(1, (t - 0.3 * US) / (0.1 * US)))
    tp, vp = hm.cycle_peaks(t, osc(t, env) + 1e-6)
    # 30 mV is reached 10 ns after 0.3 us
    assert hm.first_above(tp, vp, 0.1 * US, 0.03) == pytest.approx(0.21 * US, abs=1e-9)
    en = np.clip((t - 0.1 * US) / 1e-9, 0, 1) * 1.2
    assert hm.crossing_time(t, en, 0.6) == pytest.approx(0.1 * US + 0.5e-9, abs=0.1e-9)


# ---------------------------------------------------------------- readout

def test_settled_amplitude_window():
    t = uneven_time(1 * US, step=40e-12)
    tp, vp = hm.cycle_peaks(t, osc(t, 0.3 * (1 + 0.002 * np.sin(2 * np.pi * 3e6 * t))))
    assert hm.settled_amplitude(tp, vp, 0.5 * US, 1 * US) == pytest.approx(0.3, rel=1e-3)
    tp, vp = hm.cycle_peaks(t, osc(t, 0.3 * (1 + 0.01 * np.sin(2 * np.pi * 3e6 * t))))
    with pytest.raises(hm.MeasureError):
        hm.settled_amplitude(tp, vp, 0.5 * US, 1 * US)


def test_inl_known_value_in_both_orders():
    g = [1 / 600, 1 / 400, 1 / 300, 1 / 200]
    line = [100 + 1e5 * x for x in g]
    bowed = list(line)
    span = line[-1] - line[0]
    bowed[1] += 0.02 * span  # 2% of span at 400 ohm
    bowed[2] -= 0.01 * span
    assert hm.inl_pct_span(g, bowed) == pytest.approx(2.0, rel=1e-9)
    assert hm.inl_pct_span(g[::-1], bowed[::-1]) == pytest.approx(2.0, rel=1e-9)
    bowed[1], bowed[2] = line[1] - 0.01 * span, line[2] + 0.03 * span
    assert hm.inl_pct_span(g, bowed) == pytest.approx(3.0, rel=1e-9)
    assert hm.inl_pct_span(g[::-1], bowed[::-1]) == pytest.approx(3.0, rel=1e-9)


def test_ordered_both_orders():
    g = [1, 2, 3, 4]
    assert hm.ordered(g, [1, 2, 3, 4]) == 1
    assert hm.ordered(g[::-1], [4, 3, 2, 1]) == 1
    assert hm.ordered(g, [1, 3, 2, 4]) == 0
    assert hm.ordered(g[::-1], [4, 2, 3, 1]) == 0
    assert hm.ordered(g, [1, 2, 2, 4]) == 0


# ---------------------------------------------------------------- loop gain

def test_tone_amplitude_and_phase():
    t = uneven_time(2.1 * US, step=1e-9)
    x = 0.01 * np.cos(2 * np.pi * 3e6 * t - 0.7) + 0.02 * np.cos(2 * np.pi * 5e6 * t)
    c = hm.tone(t, x, 3e6, 0, 2 * US)
    assert abs(c) == pytest.approx(0.01, rel=2e-3)
    assert np.angle(c) == pytest.approx(-0.7, abs=2e-3)


def two_pole(f, lgp, p2):
    """Integrator of loop-gain product lgp with a second pole p2 (Hz)."""
    return lgp / (1j * f) / (1 + 1j * f / p2)


def true_pm(Tfun):
    f = np.logspace(5, 8, 200001)
    T = Tfun(f)
    k = np.nonzero(np.abs(T) < 1)[0][0]
    return 180 + math.degrees(np.angle(T[k])), f[k]


def synth_records(tmp_path, Tv, Ti, tones=None, itones=None):
    """The one record of the stab bench: voltage tones at `tones` seen as
    Tv = -vx/vy, current tones at `itones` seen as Ti = ix/iy. At a voltage
    tone both currents are the loop's one current; at a current tone both
    voltages are the junction's (the series sources are shorts there). Tv and
    Ti are functions of frequency."""
    tones = np.array(meas.STAB_TONES if tones is None else tones)
    itones = np.array(meas.STAB_I_TONES if itones is None else itones)
    t = uneven_time(meas.STAB_TO + 0.1 * US, step=1e-9)
    rng = np.random.default_rng(1)
    ph = rng.random(len(tones)) * 2 * np.pi
    phi = rng.random(len(itones)) * 2 * np.pi
    ev = [np.exp(1j * (2 * np.pi * f * t + p)) for f, p in zip(tones, ph)]
    ei = [np.exp(1j * (2 * np.pi * f * t + p)) for f, p in zip(itones, phi)]
    vy = sum(np.real(e) for e in ev) + sum(np.real(0.7j * e) for e in ei)
    vx = sum(np.real(-Tv(f) * e) for f, e in zip(tones, ev)) + sum(np.real(0.7j * e) for e in ei)
    iy = sum(np.real(e) for e in ei) + sum(np.real((0.3 - 0.2j) * e) for e in ev)
    ix = sum(np.real(Ti(f) * e) for f, e in zip(itones, ei)) + sum(np.real((0.3 - 0.2j) * e) for e in ev)
    write_rec(tmp_path / "stab.txt", {"time": t, "vx": 1e-3 * vx, "vy": 1e-3 * vy,
                                      "ix": 1e-6 * ix, "iy": 1e-6 * iy})


def test_two_pole_loop_of_known_margin(tmp_path):
    # driver with no output impedance: Tv = T, Ti infinite-ish -> T
    T = lambda x: two_pole(x, 3e6, 8e6)
    pm_true, _ = true_pm(T)
    a = 1e-6  # Zout/Zload nearly zero
    synth_records(tmp_path, lambda x: T(x) + a, lambda x: (1 + T(x)) / a)
    fm, Tm = meas.stab_loop(tmp_path)
    pm, ugf = hm.phase_margin(fm, Tm)
    assert list(fm) == meas.STAB_TONES
    assert pm == pytest.approx(pm_true, abs=1.0)
    assert 40 < pm_true < 80


def test_loaded_loop_seen_through_both_injections(tmp_path):
    """12 MHz loop-gain product, 60 MHz hold pole, and a heavy tail-gate load
    that puts the driver's pole at 10 MHz: the true loop has 40 deg; the
    voltage ratio alone would read it as a pass. Ti is seen only at the
    current tones (6 to 24 MHz) and carried to the voltage tones."""
    f = np.array(meas.STAB_TONES)
    T0 = lambda x: 12e6 / (1j * x) / (1 + 1j * x / 60e6)
    a = lambda x: 1j * x / 10e6
    Ttrue = lambda x: T0(x) / (1 + a(x))
    pm_true, ugf_true = true_pm(Ttrue)
    assert 38 < pm_true < 46
    synth_records(tmp_path, lambda x: T0(x) + a(x), lambda x: (1 + T0(x)) / a(x))
    fm, Tm = meas.stab_loop(tmp_path)
    pm, ugf = hm.phase_margin(fm, Tm)
    assert pm == pytest.approx(pm_true, abs=1.0)
    assert ugf == pytest.approx(ugf_true, rel=0.05)
    pm_v, _ = hm.phase_margin(f, T0(f) + a(f))
    assert pm_v > 70  # what a voltage-only bench would have printed


def test_heavy_loading_below_the_current_tones_is_refused(tmp_path, capsys):
    """A crossing near 4 MHz, below the lowest current tone, where the load
    (driver pole at 5 MHz) corrects T by more than half: Ti would only be
    extended there, so the bench gives no figure."""
    T0 = lambda x: 6e6 / (1j * x) / (1 + 1j * x / 40e6)
    a = lambda x: 1j * x / 5e6
    synth_records(tmp_path, lambda x: T0(x) + a(x), lambda x: (1 + T0(x)) / a(x))
    with pytest.raises(hm.MeasureError, match="not measured"):
        meas.stab_loop(tmp_path)
    assert meas.main(["stab", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_stab_tones_interleave_on_the_window():
    """Whole periods of every tone in the DFT window; the current tones are
    multiples of the lowest one and no voltage tone is, so no product of
    current tones (sums, differences, harmonics) lands on a voltage tone; and
    current tones on both sides of the highest voltage tone."""
    window = meas.STAB_TO - meas.STAB_FROM
    for f in meas.STAB_TONES + meas.STAB_I_TONES:
        assert f * window == pytest.approx(round(f * window))
    base = meas.STAB_I_TONES[0]
    assert all(round(f / base) * base == f for f in meas.STAB_I_TONES)
    assert all(round(f / base) * base != f for f in meas.STAB_TONES)
    assert min(meas.STAB_I_TONES) < max(meas.STAB_TONES) < max(meas.STAB_I_TONES)
    assert meas.STAB_TONES[0] == 1e6


def test_stab_script_refuses_a_short_or_old_record(tmp_path, capsys):
    synth_records(tmp_path, lambda x: 3e6 / (1j * x), lambda x: 50.0 + 0j)
    r = hm.load_wrdata(tmp_path / "stab.txt", ["vx", "vy", "ix", "iy"])
    cut = r["time"] < meas.STAB_TO - 0.2 * US
    write_rec(tmp_path / "stab.txt", {k: v[cut] for k, v in r.items()})
    assert meas.main(["stab", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "shorter" in capsys.readouterr().err
    (tmp_path / "stab.txt").unlink()
    write_rec(tmp_path / "stab_v.txt", {k: r[k] for k in ("time", "vx", "vy")})
    assert meas.main(["stab", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_interpolate_log_power_law_and_smooth_response():
    f = np.array([6e6, 8e6, 12e6, 17e6, 24e6])
    q = np.array([1e6, 2e6, 5e6, 7e6, 10e6, 20e6, 30e6])
    law = lambda x: 3e9 * (1j * x) ** -1.5 * np.exp(-0.4j)
    assert hm.interpolate_log(f, law(f), q) == pytest.approx(law(q), rel=1e-9)
    # a pole-zero response, like the ratio Ti of the tail gates' load to the
    # amplifier's output: within 3 % between the samples
    resp = lambda x: 400 * (1 + 1j * x / 15e6) / (1j * x / 1e6) / (1 + 1j * x / 3e6)
    inside = (q >= f[0]) & (q <= f[-1])
    got = hm.interpolate_log(f, resp(f), q[inside])
    assert np.max(np.abs(got / resp(q[inside]) - 1)) < 0.03
    # the phase is carried through a wrap at 180 deg
    ph = np.array([170.0, 178.0, -174.0, -166.0]) * np.pi / 180
    mid = hm.interpolate_log(np.array([1.0, 2.0, 4.0, 8.0]), np.exp(1j * ph), np.array([2 * 2 ** 0.5]))
    assert np.degrees(np.angle(mid[0])) == pytest.approx(-178.0, abs=1e-9)
    for bad in ([f[::-1], resp(f)], [f[:1], resp(f[:1])], [f, np.r_[resp(f[:-1]), 0]], [f, np.r_[resp(f[:-1]), np.nan]]):
        with pytest.raises(hm.MeasureError):
            hm.interpolate_log(bad[0], bad[1], q)


def test_phase_margin_integrator_and_no_crossing():
    f = np.array([1e6, 2e6, 4e6, 8e6])
    pm, ugf = hm.phase_margin(f, 3e6 / (1j * f))
    assert pm == pytest.approx(90.0, abs=1e-6)
    assert ugf == pytest.approx(3e6, rel=1e-6)
    with pytest.raises(hm.MeasureError):
        hm.phase_margin(f, 100e6 / (1j * f))
    with pytest.raises(hm.MeasureError):
        hm.phase_margin(f[::-1], 3e6 / (1j * f[::-1]))


def test_combine_tian_recovers_loaded_gain():
    T0, a = 3.0 - 2.0j, 0.4 + 0.3j
    T = hm.combine_tian(T0 + a, (1 + T0) / a)
    assert T == pytest.approx(T0 / (1 + a), rel=1e-12)


# ---------------------------------------------------------------- garbled input

def test_missing_and_garbled_records_fail(tmp_path, capsys):
    with pytest.raises(hm.MeasureError):
        hm.load_wrdata(tmp_path / "none.txt", ["vd"])
    p = tmp_path / "step.txt"
    p.write_text("time vd\n0 0\n1e-9 abc\n2e-9 0\n")
    with pytest.raises(hm.MeasureError):
        hm.load_wrdata(p, ["vd"])
    p.write_text("time vx\n0 0\n1e-9 1\n2e-9 0\n")
    with pytest.raises(hm.MeasureError):
        hm.load_wrdata(p, ["vd"])
    p.write_text("time vd\n0 0\n2e-9 1\n1e-9 0\n")
    with pytest.raises(hm.MeasureError):
        hm.load_wrdata(p, ["vd"])
    # the script exits non-zero and prints no figure
    assert meas.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "=" not in capsys.readouterr().out
    assert meas.main(["offset", "--dir", str(tmp_path / "nowhere"), "--vdd", "1.2"]) == 1


def step_record(t_end, step=60e-12):
    """Settled at 300 mV, the step at STEP_AT: a 30 % swell decaying with
    0.15 us back to 300 mV (settles 0.15 ln(0.3/0.02) us after the step)."""
    t = uneven_time(t_end, step=step)
    env = envelope_ringing(t, meas.STEP_AT, 0.3, 0.39, 0.15 * US, 0.0)
    vd = osc(t, env)
    return {"time": t, "vd": vd, **stress_columns(t, vtp=0.9 + vd / 2, vtn=0.9 - vd / 2)}


# benches/step.sp's run, 3.5 us past the step, and a shorter record that
# still holds final window and band hold past the settle
STEP_DECK_END = meas.STEP_AT + 3.5 * US
STEP_SHORT_END = meas.STEP_AT + meas.SETTLE_FINAL + meas.SETTLE_HOLD + 0.1 * US


@pytest.mark.parametrize("t_end", [STEP_SHORT_END, STEP_DECK_END, 5.5 * US])
def test_step_script_on_synthetic_record(tmp_path, capsys, t_end):
    """The same figures from records of any length that hold the rule."""
    rec = step_record(t_end)
    write_rec(tmp_path / "step.txt", rec)
    assert meas.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert float(out["overshoot_pct"]) == pytest.approx(30.0, abs=0.5)
    assert float(out["settle_us"]) == pytest.approx(0.15 * math.log(0.3 / 0.02), abs=0.01)
    assert float(out["vamp_final_mv"]) == pytest.approx(300.0, rel=2e-3)
    assert "vamp_rev_peak_mv" not in out and "overshoot_rev_pct" not in out  # reverse.sp's figures
    peak = 0.39
    # pair: V_GD is the differential swing; V_DS the drain over CS (0.3 V);
    # V_GB the gate over the substrate
    assert float(out["pair_vgd_max_v"]) == pytest.approx(peak, rel=5e-3)
    assert float(out["pair_vds_max_v"]) == pytest.approx(0.9 + peak / 2 - 0.3, rel=5e-3)
    assert float(out["pair_vgb_max_v"]) == pytest.approx(0.9 + peak / 2, rel=5e-3)
    assert float(out["rect_vgs_max_v"]) == pytest.approx(0.68 - 0.35, abs=1e-6)
    assert float(out["rect_vds_max_v"]) == pytest.approx(0.68, abs=1e-6)


def test_step_script_short_or_without_stress_fails(tmp_path, capsys):
    # shorter than final window and band hold past the step: no settle figure
    rec = step_record(meas.STEP_AT + meas.SETTLE_FINAL + meas.SETTLE_HOLD - 0.05 * US)
    write_rec(tmp_path / "step.txt", rec)
    assert meas.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1  # too short
    assert "settle_us" not in capsys.readouterr().out
    rec = step_record(STEP_SHORT_END)
    del rec["vgn"]
    write_rec(tmp_path / "step.txt", rec)
    assert meas.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1  # a node missing
    assert "stress" not in capsys.readouterr().out


def test_step_script_garbled_or_ragged_record_fails(tmp_path, capsys):
    rec = step_record(STEP_SHORT_END, step=120e-12)
    write_rec(tmp_path / "step.txt", rec)
    lines = (tmp_path / "step.txt").read_text().splitlines()
    # a record cut mid-line (a run killed while writing)
    (tmp_path / "step.txt").write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    assert meas.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    # a record whose time runs back (two runs appended)
    (tmp_path / "step.txt").write_text("\n".join(lines + lines[1:50]) + "\n")
    assert meas.main(["step", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "=" not in capsys.readouterr().out


# ---------------------------------------------------------------- settling, records of any length

def last_exit(x, dev, band=0.02):
    """Where |dev| last exceeds band on a dense grid x (the known answer)."""
    k = np.nonzero(np.abs(dev) > band)[0]
    return x[k[-1]] if len(k) else 0.0


def test_ringing_envelope_settles_at_its_known_time():
    """A decaying ring about 300 mV: the settle time is the ring's last exit
    from +-2 %, the same from a record ending 2.1 us past it as from a long one."""
    t0, tau, fr = 1 * US, 0.25 * US, 2.5e6
    x = np.linspace(0, 4 * US, 400001)
    known = last_exit(x, 0.25 * np.exp(-x / tau) * np.cos(2 * np.pi * fr * x))
    assert 0.5 * US < known < 0.8 * US
    for t_end in (t0 + max(known + hm.SETTLE_HOLD + 0.1 * US, hm.SETTLE_FINAL + hm.SETTLE_HOLD + 0.1 * US),
                  t0 + 5 * US):
        t = uneven_time(t_end, step=40e-12)
        env = 0.3 * (1 + 0.25 * np.exp(-np.clip(t - t0, 0, None) / tau)
                     * np.cos(2 * np.pi * fr * np.clip(t - t0, 0, None)))
        tp, vp = hm.cycle_peaks(t, osc(t, env))
        s = hm.settling(tp, vp, t0, t[-1])
        # within one cycle of the carrier (the peaks' spacing) and the fit
        assert s.settle == pytest.approx(known, abs=2e-9)
        assert s.overshoot_pct == pytest.approx(25.0, abs=0.3)
        assert s.final == pytest.approx(0.3, rel=1e-3)


def test_late_exit_fails_until_the_band_has_held():
    """Settled, then a 4 % dip at 2.5 us after the step: a record that ends
    less than SETTLE_HOLD after the dip gives no figure; a longer one gives
    the dip's end as the settle time."""
    t0 = 1 * US
    dip = (t0 + 2.5 * US, t0 + 2.6 * US)

    def record(t_end):
        t = uneven_time(t_end, step=40e-12)
        env = np.where((t > dip[0]) & (t < dip[1]), 0.288, 0.3)
        return hm.cycle_peaks(t, osc(t, env)), t[-1]

    (tp, vp), t_end = record(dip[1] + hm.SETTLE_HOLD - 0.05 * US)
    with pytest.raises(hm.MeasureError):
        hm.settling(tp, vp, t0, t_end)
    (tp, vp), t_end = record(dip[1] + hm.SETTLE_HOLD + 0.05 * US)
    assert hm.settling(tp, vp, t0, t_end).settle == pytest.approx(dip[1] - t0, abs=2e-9)


@pytest.mark.parametrize("first, second", [(0.12, 0.03), (0.03, 0.12)], ids=["big first", "small first"])
def test_settling_picks_the_last_exit_and_the_highest_peak_in_both_orders(first, second):
    """Two swells above 300 mV, 0.5 and 1.0 us after the step, of 12 % and 3 %
    in either order: the settle time is the later swell's end whatever its
    size, the overshoot the bigger swell's whatever its place."""
    t0 = 1 * US
    t = uneven_time(t0 + 4 * US, step=40e-12)
    x = t - t0
    env = 0.3 * (1 + first * ((x > 0.4 * US) & (x < 0.5 * US)) + second * ((x > 0.9 * US) & (x < 1.0 * US)))
    tp, vp = hm.cycle_peaks(t, osc(t, env))
    s = hm.settling(tp, vp, t0, t[-1])
    assert s.settle == pytest.approx(1.0 * US, abs=2e-9)
    assert s.overshoot_pct == pytest.approx(12.0, abs=0.1)


def test_short_or_garbled_peaks_fail():
    t = uneven_time(3 * US, step=40e-12)
    tp, vp = hm.cycle_peaks(t, osc(t, 0.3 * np.ones_like(t)))
    # settled from the start, but shorter than final window + hold past t0
    with pytest.raises(hm.MeasureError):
        hm.settling(tp, vp, 0.1 * US, t[-1])
    # a record whose end lies beyond its last cycle peaks (a stalled run)
    with pytest.raises(hm.MeasureError):
        hm.settling(tp[tp < 1.5 * US], vp[tp < 1.5 * US], 0.0, 3.5 * US)
    # a negative amplitude (garbled peaks)
    with pytest.raises(hm.MeasureError):
        hm.settling(tp, -vp, 0.0, t[-1])


@pytest.mark.parametrize("order", [1, -1])
def test_mos_stress_picks_the_worst_device_and_sign(order):
    t = np.linspace(0, 1e-9, 101)
    v = {"a": 1.0 + 0.5 * np.sin(2 * np.pi * 3e9 * t), "b": np.full_like(t, 0.2), "c": np.full_like(t, -0.4)}
    devs = [("a", "b", "0", "0"), ("0", "c", "b", "b")][::order]
    s = hm.mos_stress(v, devs)
    assert s["vds"] == pytest.approx(1.5, rel=1e-3)       # a over ground
    assert s["vgs"] == pytest.approx(0.6, rel=1e-9)       # |c - b|, negative
    assert s["vgd"] == pytest.approx(1.3, rel=1e-3)       # |b - a| at a's peak
    assert s["vgb"] == pytest.approx(0.6, rel=1e-9)
    with pytest.raises(hm.MeasureError):
        hm.mos_stress(v, [("a", "x", "0", "0")])
    with pytest.raises(hm.MeasureError):
        hm.mos_stress({**v, "a": np.full_like(t, np.nan)}, devs)


def write_readout_records(d, amps_mv, run=None, vcm_mv=None, before_mv=None, step=60e-12):
    """The readout bench's four records, one a shunt (READOUT_SHUNTS order),
    each `run` long (default READOUT_RUN): a settled amplitude amps_mv[k], a
    readout current on the line 100 uA + 0.1 S * g (a gain of 100 uA/mS), a
    supply current of 3 mA + 0.1 S * g * 1 V, and a common-mode tone at twice
    the oscillation of vcm_mv[k] (its amplitude read within 0.5 % on 20 ps
    steps). before_mv[k], where given, is the amplitude
    and IOUT twice its value up to the judged window's start (a record still
    settling there)."""
    run = meas.READOUT_RUN if run is None else run
    for k, rsh in enumerate(meas.READOUT_SHUNTS):
        t = uneven_time(run, step=step, seed=k + 1)
        t[-1] = run
        g = 1.0 / rsh
        env = np.full_like(t, amps_mv[k] * 1e-3)
        iout = np.full_like(t, 100e-6 + 0.1 * g)
        if before_mv is not None:
            early = t < run - meas.READOUT_WINDOW
            env[early] = before_mv[k] * 1e-3
            iout[early] *= 2
        vcm = (0.0 if vcm_mv is None else vcm_mv[k] * 1e-3) * np.cos(2 * np.pi * 2 * F0 * t)
        write_rec(d / meas.readout_record(rsh), {"time": t, "vd": osc(t, env), "vcm": vcm, "iout": iout,
                                                 "idd": 3e-3 + 0.1 * g + 0.0 * t,
                                                 "vt": 0.4 + 0.0 * t, "pkm": 0.67 + 0.0 * t,
                                                 "pkr": 0.67 + 0.0 * t})


def readout_figures(d, capsys):
    assert meas.main(["readout", "--dir", str(d), "--vdd", "1.2"]) == 0
    return {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)}


@pytest.mark.parametrize("amps_mv", [[300.0, 296.0, 304.0, 290.0], [290.0, 304.0, 296.0, 300.0]])
def test_readout_script_picks_worst_amplitude_in_both_orders(tmp_path, capsys, amps_mv):
    # four settled runs of unequal amplitude; the lowest and the highest
    # must be the ones reported, whichever shunt's run holds them
    write_readout_records(tmp_path, amps_mv, vcm_mv=[2.0, 5.0, 1.0, 3.0], step=20e-12)
    out = readout_figures(tmp_path, capsys)
    assert out["vamp_min_mv"] == pytest.approx(min(amps_mv), rel=2e-3)
    assert out["vamp_max_mv"] == pytest.approx(max(amps_mv), rel=2e-3)
    for rsh, a in zip(meas.READOUT_SHUNTS, amps_mv):
        assert out[f"vamp_{rsh}_mv"] == pytest.approx(a, rel=2e-3)
        assert out[f"iout_{rsh}_ua"] == pytest.approx(100 + 1e5 / rsh, rel=1e-5)
    assert out["gain_ua_per_ms"] == pytest.approx(100.0, rel=1e-5)
    assert out["idd_200_ma"] == pytest.approx(3.5, rel=1e-5)
    assert out["f_osc_ghz"] == pytest.approx(F0 / 1e9, rel=1e-4)
    assert out["vcm_2f_mv"] == pytest.approx(5.0, rel=5e-3)
    assert out["ordered"] == 1
    assert out["inl_pct_span"] < 0.01  # a straight line
    # the same figures printed in the same order as the one-run bench's
    assert list(out) == ["vamp_600_mv", "iout_600_ua", "vamp_400_mv", "iout_400_ua", "vamp_300_mv",
                         "iout_300_ua", "vamp_200_mv", "iout_200_ua", "idd_200_ma", "f_osc_ghz",
                         "vamp_min_mv", "vamp_max_mv", "gain_ua_per_ms", "inl_pct_span", "ordered",
                         "vcm_2f_mv"]


@pytest.mark.parametrize("run_us", [0.8, 2.0])
def test_readout_judges_each_record_over_its_last_window(tmp_path, capsys, run_us):
    """Each record is judged over its own last READOUT_WINDOW, whatever its
    length (`make states` runs the deck longer): a lead-in at another
    amplitude and twice the current does not count."""
    amps = [301.0, 302.0, 303.0, 304.0]
    write_readout_records(tmp_path, amps, run=run_us * US, before_mv=[280.0, 320.0, 250.0, 350.0])
    out = readout_figures(tmp_path, capsys)
    assert [out[f"vamp_{r}_mv"] for r in meas.READOUT_SHUNTS] == pytest.approx(amps, rel=2e-3)
    assert [out[f"iout_{r}_ua"] for r in meas.READOUT_SHUNTS] == pytest.approx(
        [100 + 1e5 / r for r in meas.READOUT_SHUNTS], rel=1e-3)
    assert out["gain_ua_per_ms"] == pytest.approx(100.0, rel=2e-3)


def test_readout_refuses_missing_short_garbled_or_unsettled_records(tmp_path, capsys):
    amps = [300.0, 300.0, 300.0, 300.0]
    write_readout_records(tmp_path, amps)
    readout_figures(tmp_path, capsys)
    rec = tmp_path / meas.readout_record(300)
    good = rec.read_text()
    # a missing record
    rec.unlink()
    assert meas.main(["readout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "readout_300.txt" in capsys.readouterr().err
    # the one-run bench's record alone is no longer read
    write_rec(tmp_path / "readout.txt", {"time": np.array([0.0, 1e-9, 2e-9]), "vd": np.zeros(3),
                                         "vcm": np.zeros(3), "iout": np.zeros(3), "idd": np.zeros(3)})
    assert meas.main(["readout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    capsys.readouterr()
    # a record shorter than READOUT_RUN (cut before its end)
    lines = good.splitlines()
    t = np.array([float(l.split()[0]) for l in lines[1:]])
    keep = int(np.count_nonzero(t < meas.READOUT_RUN - 0.05 * US))
    rec.write_text("\n".join(lines[:1 + keep]) + "\n")
    assert meas.main(["readout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "shorter" in capsys.readouterr().err
    # a garbled record: a field that is no number, and a ragged row
    rec.write_text(good.replace(lines[40], lines[40].replace("e", "x", 1)))
    assert meas.main(["readout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "readout_300.txt" in capsys.readouterr().err
    rec.write_text(good.replace(lines[40], " ".join(lines[40].split()[:-1])))
    assert meas.main(["readout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    capsys.readouterr()
    # a record whose window is not settled (peaks spread 1 %)
    write_readout_records(tmp_path, amps)
    r = hm.load_wrdata(rec, ["vd", "vcm", "iout", "idd", "vt", "pkm", "pkr"])
    r["vd"] = r["vd"] * (1 + 0.01 * np.sin(2 * np.pi * 5e6 * r["time"]))
    write_rec(rec, r)
    assert meas.main(["readout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "not settled" in capsys.readouterr().err
    assert "vamp_min_mv" not in capsys.readouterr().out


def test_readout_timing():
    """One run a shunt: a lead-in, then the judged window, the record's end."""
    assert meas.READOUT_RUN == pytest.approx(meas.READOUT_LEAD + meas.READOUT_WINDOW)
    assert meas.READOUT_LEAD == pytest.approx(0.3 * US)
    assert meas.READOUT_WINDOW == pytest.approx(0.5 * US)
    assert meas.READOUT_SHUNTS == [600, 400, 300, 200]
    assert [meas.readout_record(r) for r in (600, 200)] == ["readout_600.txt", "readout_200.txt"]


# ---------------------------------------------------------------- start-up

def test_moving_mean_max_known_answers():
    t = uneven_time(100e-9, step=20e-12)
    # a 10 ns plateau of 2 wider than the 1 ns window: the plateau itself
    x = np.where((t > 40e-9) & (t < 50e-9), 2.0, 0.5)
    assert hm.moving_mean_max(t, x, 0.0, 1e-9) == pytest.approx(2.0, rel=1e-9)
    # a 0.4 ns pulse of 3 seen through a 1 ns window: its area over the window
    x = np.where((t > 40e-9) & (t < 40.4e-9), 3.5, 0.5)
    assert hm.moving_mean_max(t, x, 0.0, 1e-9) == pytest.approx(0.5 + 3.0 * 0.4, abs=0.05)
    # only windows wholly after t_from count: the plateau before it does not
    x = np.where(t < 30e-9, 2.0, 0.5)
    assert hm.moving_mean_max(t, x, 31e-9, 1e-9) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(hm.MeasureError):
        hm.moving_mean_max(t, x, 99.5e-9, 1e-9)


START_EN = 0.1 * US  # benches/startup.sp: EN step at 0.1 us, 1 ns edges


def startup_record(step=20e-12):
    """A start-up run of known figures: EN at 0.1 us; the amplitude grows from
    1.2 us to a 345 mV peak at 1.5 us and settles at 300 mV from 2.0 us; the
    supply current is 0.1 mA while disabled, 3 mA after enable with a 6 mA
    plateau from 1.3 to 1.4 us, and carries a per-cycle spike at twice the
    oscillation (8 mA at full amplitude) that averages out over a period."""
    t = uneven_time(START_EN + 8 * US, step=step)
    ven = np.clip((t - START_EN) / 1e-9, 0, 1) * 1.2
    env = np.interp(t, [0, 1.2 * US, 1.5 * US, 2.0 * US, 9 * US], [0, 0, 0.345, 0.3, 0.3])
    vd = osc(t, env) + 1e-6
    bump = np.interp(t, [0, 1.25 * US, 1.3 * US, 1.4 * US, 1.45 * US, 9 * US], [0, 0, 3e-3, 3e-3, 0, 0])
    idd = np.where(t < START_EN, 0.1e-3, 3e-3) + bump + 8e-3 * env / 0.3 * np.cos(2 * np.pi * 2 * F0 * t)
    return {"time": t, "ven": ven, "vd": vd, "idd": idd,
            **stress_columns(t, vtp=1.0 + vd / 2, vtn=1.0 - vd / 2)}


def run_startup_script(tmp_path, capsys, rec):
    write_rec(tmp_path / "startup.txt", rec)
    rc = meas.main(["startup", "--dir", str(tmp_path), "--vdd", "1.2"])
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    return rc, {k: float(v) for k, v in out.items()}


def test_startup_script_peaks_known_answer(tmp_path, capsys):
    rec = startup_record()
    assert np.max(rec["idd"]) > 12e-3  # the raw per-cycle spikes reach twice the current
    rc, out = run_startup_script(tmp_path, capsys, rec)
    assert rc == 0
    assert out["t_start_us"] == pytest.approx(1.2 + 0.3 * 0.03 / 0.345 - 0.1, abs=2e-3)
    assert out["vamp_final_mv"] == pytest.approx(300.0, rel=2e-3)
    # within 0.5%: a factor of 2 (or a peak taken as the final value) fails
    assert out["vamp_peak_mv"] == pytest.approx(345.0, rel=5e-3)
    # the 6 mA plateau, not the spikes (over 12 mA) nor the settled 3 mA
    assert out["idd_peak_ma"] == pytest.approx(6.0, rel=1e-2)
    # device voltages: the pair's drain at 1 V + 172.5 mV over CS at 0.3 V
    assert out["pair_vds_max_v"] == pytest.approx(1.0 + 0.1725 - 0.3, rel=5e-3)
    assert out["pair_vgd_max_v"] == pytest.approx(0.345, rel=5e-3)


def test_startup_script_sign_and_scale_of_supply(tmp_path, capsys):
    rec = startup_record(step=30e-12)
    rec["idd"] = 2 * rec["idd"]
    _, out = run_startup_script(tmp_path, capsys, rec)
    assert out["idd_peak_ma"] == pytest.approx(12.0, rel=1e-2)  # scale passes through
    # a deck that wrote +i(vsup) (the source's sign) gives no supply figure
    rec["idd"] = -rec["idd"] / 2
    rc, out = run_startup_script(tmp_path, capsys, rec)
    assert rc == 1 and "idd_peak_ma" not in out


START_T = 1.2 + 0.3 * 0.03 / 0.345  # us: startup_record's 30 mV crossing


def cut(rec, t_end):
    keep = rec["time"] <= t_end
    return {k: np.asarray(v)[keep] for k, v in rec.items()}


def test_startup_start_gives_no_settling_figure(tmp_path, capsys):
    """The core's start-up row (benches/startup_core.sp): the record ends
    START_CYCLES cycles past the start; the same t_start_us, and the peaks
    over that record, no settling figure."""
    rec = cut(startup_record(), START_T * US + meas.START_CYCLES / F0)
    write_rec(tmp_path / "startup.txt", rec)
    rc = meas.main(["startup_start", "--dir", str(tmp_path), "--vdd", "1.2"])
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert rc == 0
    assert float(out["t_start_us"]) == pytest.approx(START_T - 0.1, abs=2e-3)
    assert float(out["idd_peak_ma"]) == pytest.approx(6.0, rel=1e-2)
    assert "t_settle_us" not in out
    # a record that ends 60 cycles after the start: too few to judge the
    # oscillation by
    write_rec(tmp_path / "startup.txt", cut(startup_record(), START_T * US + 60 / F0))
    assert meas.main(["startup_start", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_startup_script_on_records_of_any_length(tmp_path, capsys):
    """startup_record enters the 2 % band at 1.93 us and holds it: a record
    ending 2.1 us later (at 4.1 us) gives the long record's figures; one
    shorter than the rule needs gives no settle figure and fails."""
    rc, full = run_startup_script(tmp_path, capsys, startup_record())
    assert rc == 0
    rc, short = run_startup_script(tmp_path, capsys, cut(startup_record(), 4.1 * US))
    assert rc == 0
    for k in ("t_start_us", "t_settle_us", "vamp_peak_mv", "idd_peak_ma"):
        assert short[k] == pytest.approx(full[k], rel=2e-3), k
    assert short["t_settle_us"] == pytest.approx(1.83, abs=0.01)
    # the band held only 1.9 us at the record's end
    rc, out = run_startup_script(tmp_path, capsys, cut(startup_record(), 3.9 * US))
    assert rc == 1 and "t_settle_us" not in out
    # shorter than final window and hold past the enable, though settled
    rc, out = run_startup_script(tmp_path, capsys, cut(startup_record(), 3.05 * US))
    assert rc == 1 and "t_settle_us" not in out


def test_startup_script_missing_or_garbled_record_fails(tmp_path, capsys):
    rc, out = run_startup_script(tmp_path, capsys, {"time": [0, 1e-9, 2e-9], "ven": [0, 0, 0],
                                                    "vd": [0, 0, 0], "idd": [0, 0, 0]})
    assert rc == 1 and not out
    rec = startup_record(step=40e-12)
    del rec["idd"]
    rc, out = run_startup_script(tmp_path, capsys, rec)
    assert rc == 1 and not out
    (tmp_path / "startup.txt").write_text("time ven vd idd\n0 0 0 1e-4\n1e-9 0 x 1e-4\n2e-9 0 0 1e-4\n")
    assert meas.main(["startup", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert meas.main(["startup", "--dir", str(tmp_path / "nowhere"), "--vdd", "1.2"]) == 1
    assert "=" not in capsys.readouterr().out


def test_startup_deck_writes_what_the_script_reads():
    """benches/startup_circuit.sp, the run that startup.sp and startup_core.sp read in."""
    from conftest import ROOT
    text = (ROOT / "benches" / "startup_circuit.sp").read_text()
    assert re.search(r"^save\s+v\(tp\)\s+v\(tn\)\s+v\(en\)\s+i\(vsup\)\s", text, re.M)
    assert re.search(r"^let\s+idd\s*=\s*-i\(vsup\)\s*$", text, re.M), "idd = -i(vsup), as the readout bench"
    assert re.search(r"^wrdata\s+startup\.txt\s+ven\s+vd\s+idd\s+" + r"\s+".join(meas.STRESS_NODES) + r"\s*$",
                     text, re.M)
    assert "$ROOT/benches/stress_vectors.sp" in text
    assert re.search(r"^Ven\s+en_src\s+0\s+PULSE\(0\s+\S+\s+\{t_en\}\s", text, re.M)
    en = re.search(r"^\.param\s+t_en=(\S+)", text, re.M).group(1)
    assert en == "0.1u" and START_EN == pytest.approx(0.1e-6)


# ---------------------------------------------------------------- offset

def test_offset_script_known_answer_and_short_run(tmp_path, capsys):
    t = uneven_time(meas.OFFSET_TO + 5e-9, step=20e-12)
    rec = {"time": t, "vd": osc(t, 0.297 * np.ones_like(t)),
           "iout": 500e-6 + 2e-6 * (t > meas.OFFSET_FROM)}
    write_rec(tmp_path / "offset.txt", rec)
    assert meas.main(["offset", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    assert float(out["vamp_mv"]) == pytest.approx(297.0, abs=0.05)
    assert float(out["iout_ua"]) == pytest.approx(502.0, abs=0.05)  # the window's, not the run's
    short = {k: v[t < 0.9 * meas.OFFSET_TO] for k, v in rec.items()}
    write_rec(tmp_path / "offset.txt", short)
    assert meas.main(["offset", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_offset_deck_writes_what_the_script_reads():
    from conftest import ROOT
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"^wrdata offset\.txt vd iout$", text, re.M)


# ---------------------------------------------------------------- reverse

def reverse_record(tr=100e-9, peak=0.39, step=25e-12):
    """Settled at 300 mV; the shunt's conductance falls from 5 mS to 1.667 mS
    over tr from REVERSE_AT; the amplitude swells to `peak` and decays."""
    t0 = meas.REVERSE_AT
    t = uneven_time(t0 + tr + 1.2 * US, step=step)
    t = np.union1d(t, [t0, t0 + tr])
    g = np.interp(t, [0, t0, t0 + tr, 1], [5e-3, 5e-3, 1 / 600, 1 / 600])
    x = np.clip(t - t0, 0, None)
    env = 0.3 + (peak - 0.3) * (x / (0.1 * US)) * np.exp(1 - x / (0.1 * US))
    vd = osc(t, env)
    return {"time": t, "vd": vd, "gsh": g, **stress_columns(t, vtp=1.0 + vd / 2, vtn=1.0 - vd / 2)}


@pytest.mark.parametrize("tr, peak", [(100e-9, 0.39), (1e-6, 0.33)])
def test_reverse_script_known_answer(tmp_path, capsys, tr, peak):
    write_rec(tmp_path / "reverse.txt", reverse_record(tr, peak))
    assert meas.main(["reverse", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    out = {k: float(v) for k, v in (l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)}
    assert out["vamp_before_mv"] == pytest.approx(300.0, rel=2e-3)
    assert out["vamp_rev_peak_mv"] == pytest.approx(peak * 1e3, rel=3e-3)
    assert out["overshoot_rev_pct"] == pytest.approx((peak / 0.3 - 1) * 100, abs=0.5)
    assert out["rate_ms_per_us"] == pytest.approx((5e-3 - 1 / 600) * 1e3 / (tr / US), rel=1e-3)
    assert out["pair_vgd_max_v"] == pytest.approx(peak, rel=3e-3)


def test_reverse_script_refuses_a_rising_shunt_or_a_short_run(tmp_path, capsys):
    rec = reverse_record()
    rec["gsh"] = rec["gsh"][::-1].copy()
    write_rec(tmp_path / "reverse.txt", rec)
    assert meas.main(["reverse", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    rec = reverse_record()
    keep = rec["time"] < meas.REVERSE_AT + 0.5 * US
    write_rec(tmp_path / "reverse.txt", {k: v[keep] for k, v in rec.items()})
    assert meas.main(["reverse", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "=" not in capsys.readouterr().out
