"""The coil's Q figures (model/q.py): known networks, Table I inductor 1 of
K. O's paper, and the command line."""
import math
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT

import coil  # noqa: E402  (conftest puts model/ on sys.path)
import q  # noqa: E402

TWO_PI = 2 * math.pi
Q_PY = ROOT / "model" / "q.py"
GOOD_ARGS = ["L=15.2n", "Rs=28", "Cp1=0.26p", "Cp2=0.26p", "Rsub1=104", "Rsub2=120"]


def inductor_1() -> coil.PiModel:
    t = tomllib.loads((ROOT / "tests/fixtures/ko_table1.toml").read_text())["inductor_1"]
    return coil.PiModel(L=t["L_nH"] * 1e-9, Rs=float(t["Rs_ohm"]), Cp1=t["Cp1_pF"] * 1e-12,
                        Cp2=t["Cp2_pF"] * 1e-12, Rsub1=float(t["Rsub1_ohm"]),
                        Rsub2=float(t["Rsub2_ohm"]))


# --- known networks --------------------------------------------------------

R_P, L_P, C_P = 500.0, 15e-9, 0.3e-12  # parallel RLC, self-resonant at 2.37 GHz


def y_parallel_rlc(f):
    return 1 / R_P + 1j * TWO_PI * f * C_P + 1 / (1j * TWO_PI * f * L_P)


def dy_parallel_rlc(f):
    return 1j * TWO_PI * C_P - 1 / (1j * TWO_PI * f * f * L_P)


@pytest.mark.parametrize("f", [0.1e9, 0.5e9, 1e9, 2e9, 2.3e9])
def test_parallel_rlc_q_bw_and_q_ps_are_r_over_wl(f):
    """R || L || C0 with C added to resonate at f: a simple parallel RLC, so
    f0/(f2 - f1) = R/(w0 L) exactly; the 3-dB points are root-found, so the
    match is to rounding."""
    expected = R_P / (TWO_PI * f * L_P)
    assert dy_parallel_rlc(f) == pytest.approx(q.derivative(y_parallel_rlc, f), rel=1e-10)
    assert q.q_bw(y_parallel_rlc, f) == pytest.approx(expected, rel=1e-12)
    assert q.q_ps(y_parallel_rlc, f, dy_parallel_rlc) == pytest.approx(expected, rel=1e-12)
    # Ridders' numerical derivative when no dy is given
    assert q.q_ps(y_parallel_rlc, f) == pytest.approx(expected, rel=1e-10)
    f1, fp, f2 = q.bandwidth_points(y_parallel_rlc, f)
    assert fp == pytest.approx(f, rel=1e-7)
    assert f1 < f < f2
    assert abs(y_parallel_rlc(f1) + 1j * TWO_PI * f1 * q.resonating_c(y_parallel_rlc, f)) \
        == pytest.approx(math.sqrt(2) / R_P, rel=1e-12)


def test_parallel_rlc_refused_above_self_resonance():
    srf = 1 / (TWO_PI * math.sqrt(L_P * C_P))
    with pytest.raises(ValueError, match="self-resonance"):
        q.q_bw(y_parallel_rlc, 1.01 * srf)
    with pytest.raises(ValueError, match="self-resonance"):
        q.q_ps(y_parallel_rlc, 1.01 * srf)


@pytest.mark.parametrize("f", [0.1e9, 1e9, 5e9])
def test_series_rl_q_conv_is_wl_over_r(f):
    r, l = 28.0, 15.2e-9
    assert q.q_conv(1 / (r + 1j * TWO_PI * f * l)) == pytest.approx(TWO_PI * f * l / r, rel=1e-14)
    # the pi model with negligible shunt branches (1e-21 F through 1e9 ohm)
    pi = coil.PiModel(L=l, Rs=r, Cp1=1e-21, Cp2=1e-21, Rsub1=1e9, Rsub2=1e9)
    assert q.q_figures(pi, f)["q_conv"] == pytest.approx(TWO_PI * f * l / r, rel=1e-6)


@pytest.mark.parametrize("f", [0.1e9, 0.5e9, 1e9, 5e9])
def test_series_rl_resonated_q_ps_closed_form(f):
    """Series R-L with C across it, resonated at w0: B' = 2 w0^2 L^3 / D^2
    and G = R / D (D = R^2 + w0^2 L^2), so Q_PS = Q^3 / (1 + Q^2) with
    Q = w0 L / R: below Q_conv = Q at low Q, equal to it at high Q."""
    r, l = 28.0, 15.2e-9
    qs = TWO_PI * f * l / r
    y = lambda x: 1 / (r + 1j * TWO_PI * x * l)  # noqa: E731
    assert q.q_ps(y, f) == pytest.approx(qs**3 / (1 + qs**2), rel=1e-10)


# --- the pi model's admittance --------------------------------------------

@pytest.mark.parametrize("f", [0.3e9, 1.5e9, 2.5e9])
def test_coil_admittance_matches_coil_py(f):
    pi = inductor_1()
    y, dy = q.coil_admittance(pi)
    assert y(f) == pytest.approx(np.linalg.inv(coil.pi_z(pi, f))[0, 0], rel=1e-12)
    assert dy(f) == pytest.approx(q.derivative(y, f), rel=1e-9)
    yd, dyd = q.coil_admittance(pi, differential=True)
    assert yd(f) == pytest.approx(coil.pi_diff_admittance(pi, f), rel=1e-12)
    assert dyd(f) == pytest.approx(q.derivative(yd, f), rel=1e-9)


@pytest.mark.parametrize("differential", [False, True])
def test_self_resonant_frequency_is_where_im_y_crosses_zero(differential):
    pi = inductor_1()
    y, _ = q.coil_admittance(pi, differential)
    srf = q.self_resonant_frequency(pi, differential)
    assert (2.7e9 < srf < 2.9e9) if not differential else (4.6e9 < srf < 4.8e9)
    assert abs(y(srf).imag) < 1e-12 * abs(y(srf))
    assert y(srf * (1 - 1e-9)).imag < 0 < y(srf * (1 + 1e-9)).imag


# --- Table I, inductor 1 ---------------------------------------------------

def test_table1_low_frequency_q_bw_agrees_with_q_conv():
    """At 0.3 GHz (wL/Rs = 1.02) Q_BW = 1.0034, Q_conv = 0.9938: within 1%.
    Both sit a little below wL/Rs for different reasons: Q_BW because at Q
    near 1 the resonated network is far from a simple parallel RLC (for the
    bare series R-L, Q_BW is 1.6% below wL/R there), Q_conv because it
    counts Cp1's electric energy against the magnetic ([Ko] eq. 2; 2.9%
    below). The electric energy grows with f, so they part as f rises: 4.8%
    at 0.5 GHz."""
    pi = inductor_1()
    r = q.q_figures(pi, 0.3e9)
    assert r["q_bw"] == pytest.approx(r["q_conv"], rel=0.015)
    r = q.q_figures(pi, 0.5e9)
    assert r["q_bw"] == pytest.approx(r["q_conv"], rel=0.06)


@pytest.mark.parametrize("differential", [False, True])
def test_table1_near_self_resonance_q_conv_collapses_q_bw_does_not(differential):
    pi = inductor_1()
    srf = q.self_resonant_frequency(pi, differential)
    r = q.q_figures(pi, 0.999 * srf, differential)
    assert 0 < r["q_conv"] < 0.005
    assert 1.0 < r["q_bw"] < 3.0 and math.isfinite(r["q_bw"])
    assert 0.3 < r["q_ps"] < 3.0 and math.isfinite(r["q_ps"])
    # and Q_conv falls toward zero as f approaches the SRF, Q_BW stays put
    r2 = q.q_figures(pi, 0.9999 * srf, differential)
    assert r2["q_conv"] < 0.2 * r["q_conv"]
    assert r2["q_bw"] == pytest.approx(r["q_bw"], rel=0.01)


@pytest.mark.parametrize("differential", [False, True])
@pytest.mark.parametrize("x", [1.0, 1.01, 1.5])
def test_table1_at_and_above_self_resonance_is_refused(differential, x):
    pi = inductor_1()
    srf = q.self_resonant_frequency(pi, differential)
    with pytest.raises(ValueError, match="self-resonant"):
        q.q_figures(pi, x * srf, differential)


def test_table1_figures_at_one_and_a_half_ghz():
    """The figures at the fit frequency (computed by this module; no
    independent source): Q_BW and Q_PS above Q_conv, and close to each
    other, as [Ko] section IV reports for this inductor."""
    r = q.q_figures(inductor_1(), 1.5e9)
    assert r["q_conv"] == pytest.approx(2.327, abs=0.001)
    assert r["q_bw"] == pytest.approx(3.444, abs=0.001)
    assert r["q_ps"] == pytest.approx(3.334, abs=0.001)
    assert r["q_theta"] == pytest.approx(2.249, abs=0.001)
    assert r["q_bw"] > r["q_conv"] and r["q_ps"] > r["q_conv"]
    assert r["q_ps"] == pytest.approx(r["q_bw"], rel=0.05)


def test_q_theta_tracks_q_conv_only_where_the_line_is_low_loss():
    """[Horng] eq. (12) approximates the port-2-shorted Q_conv under a
    low-loss condition. A low-loss coil (Rs = 2 ohm, Rsub = 1 ohm): a/theta
    below 0.04 from 0.3 GHz, and Q(theta) within 0.2% of Q_conv there. Table
    I's coil is lossy (a/theta = 0.73 at 0.1 GHz): there eq. (12) gives twice
    Q_conv, so no agreement at low frequency; from 0.5 to 2 GHz
    (a/theta 0.26 to 0.34) they agree within 8%."""
    low_loss = coil.PiModel(L=15.2e-9, Rs=2.0, Cp1=0.26e-12, Cp2=0.26e-12, Rsub1=1.0, Rsub2=1.0)
    for f in (0.3e9, 0.5e9, 1e9):
        line = coil.line_of(low_loss, f)
        assert line.a / line.theta < 0.04
        r = q.q_figures(low_loss, f)
        assert r["q_theta"] == pytest.approx(r["q_conv"], rel=0.002)
    pi = inductor_1()
    r = q.q_figures(pi, 0.1e9)
    assert r["q_theta"] > 1.8 * r["q_conv"]
    for f in (0.5e9, 1e9, 1.5e9, 2e9):
        r = q.q_figures(pi, f)
        assert r["q_theta"] == pytest.approx(r["q_conv"], rel=0.08)


def test_q_theta_matches_coil_report():
    pi = inductor_1()
    line = coil.line_of(pi, 1.5e9)
    a_c, a_d = coil.loss_split(line)
    expected = coil.q_theta(line.theta, line.theta / (2 * a_c), line.theta / (2 * a_d))
    assert q.q_figures(pi, 1.5e9)["q_theta"] == expected
    assert f"Q(theta) = {expected:.4g}" in coil.report(pi, 1.5e9)
    assert math.isnan(q.q_figures(pi, 1.5e9, differential=True)["q_theta"])


def test_q_sweep_matches_q_figures_and_is_nan_above_srf():
    pi = inductor_1()
    fs = np.array([0.5e9, 1.5e9, 2.7e9, 3e9])
    s = q.q_sweep(pi, fs)
    for i, f in enumerate(fs[:3]):
        r = q.q_figures(pi, f)
        for k in ("q_conv", "q_bw", "q_ps", "q_theta"):
            assert s[k][i] == r[k]
    assert all(math.isnan(s[k][3]) for k in ("q_conv", "q_bw", "q_ps", "q_theta"))
    assert list(s["f"]) == list(fs)


@pytest.mark.parametrize("bad", [0.0, -1e9, math.nan, math.inf])
def test_bad_frequency_is_refused(bad):
    with pytest.raises(ValueError, match="frequency"):
        q.q_figures(inductor_1(), bad)


# --- command line ------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, str(Q_PY), *args], capture_output=True, text=True,
                          timeout=60)


def parse_cli(text):
    blocks = []
    for line in text.splitlines():
        if line.startswith("f = "):
            blocks.append({"f_ghz": float(line.split()[2])})
        else:
            k, v = line.split(" = ")
            blocks[-1][k] = float(v)
    return blocks


@pytest.mark.parametrize("diff_arg", [None, "diff=1", "--differential"])
def test_cli_good_run_parses(diff_arg):
    args = GOOD_ARGS + ["f=0.5g,1G,1.5e9,2000meg"] + ([diff_arg] if diff_arg else [])
    r = run_cli(*args)
    assert r.returncode == 0, r.stderr
    assert r.stderr == ""
    blocks = parse_cli(r.stdout)
    assert [b["f_ghz"] for b in blocks] == [0.5, 1.0, 1.5, 2.0]
    differential = diff_arg is not None
    pi = inductor_1()
    for b in blocks:
        # Q(theta) is defined with port 2 grounded: the differential form leaves it out
        expect = {"f_ghz", "q_conv", "q_bw", "q_ps"} | (set() if differential else {"q_theta"})
        assert set(b) == expect
        ref = q.q_figures(pi, b["f_ghz"] * 1e9, differential)
        for k in expect - {"f_ghz"}:
            assert b[k] == pytest.approx(ref[k], rel=1e-5)


def test_cli_suffixes_are_case_insensitive():
    a = run_cli("l=15.2N", "RS=28", "cp1=0.26P", "Cp2=260f", "Rsub1=0.104K", "Rsub2=120", "F=1.5G")
    b = run_cli(*GOOD_ARGS, "f=1.5e9")
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    assert a.stdout == b.stdout


@pytest.mark.parametrize("args", [
    pytest.param(GOOD_ARGS[1:] + ["f=1g"], id="missing-L"),
    pytest.param(GOOD_ARGS, id="missing-f"),
    pytest.param(GOOD_ARGS + ["f=1g", "Q=3"], id="unknown"),
    pytest.param(GOOD_ARGS + ["f=1g", "Rs=30"], id="repeated"),
    pytest.param(GOOD_ARGS + ["f=1g", "diff=1", "--differential"], id="repeated-diff"),
    pytest.param(["L=15.2nx"] + GOOD_ARGS[1:] + ["f=1g"], id="non-number"),
    pytest.param(GOOD_ARGS + ["f=1g,abc"], id="non-number-f"),
    pytest.param(GOOD_ARGS + ["f=1g,"], id="empty-f"),
    pytest.param(["L=nan"] + GOOD_ARGS[1:] + ["f=1g"], id="nan"),
    pytest.param(GOOD_ARGS[:1] + ["Rs=-28"] + GOOD_ARGS[2:] + ["f=1g"], id="negative"),
    pytest.param(GOOD_ARGS + ["f=-1g"], id="negative-f"),
    pytest.param(GOOD_ARGS[:2] + ["Cp1=0"] + GOOD_ARGS[3:] + ["f=1g"], id="zero"),
    pytest.param(GOOD_ARGS + ["f=0"], id="zero-f"),
    pytest.param(GOOD_ARGS + ["f=1g,3g"], id="above-srf"),
    pytest.param(GOOD_ARGS + ["f=2.5g,5g", "diff=1"], id="above-srf-diff"),
    pytest.param(GOOD_ARGS + ["f=1g", "diff=2"], id="bad-diff"),
    pytest.param(GOOD_ARGS + ["f=1g", "stray"], id="not-name-value"),
])
def test_cli_bad_input_one_line_on_stderr_nothing_on_stdout(args):
    r = run_cli(*args)
    assert r.returncode != 0
    assert r.stdout == ""
    lines = r.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("q.py: error: "), r.stderr


def test_cli_at_srf_names_self_resonance():
    srf = q.self_resonant_frequency(inductor_1())
    r = run_cli(*GOOD_ARGS, f"f={srf!r}")
    assert r.returncode != 0 and r.stdout == ""
    assert "self-resonant" in r.stderr
