"""The start-up and step decks' two phases (benches/settle_check.sp,
benches/settle_rule.sp): the check's constants against the post script's,
its emulation (habiq_meas.deck_check) on envelopes of known settling, and
the same control code run in ngspice on a behavioural envelope."""
import re

import numpy as np
import pytest

import habiq_meas as hm
import meas
from conftest import ROOT, run_ngspice
from test_benches import read_in, spice_value
from test_meas import F0, START_EN, US, osc, stress_columns, uneven_time, write_rec

RULE = hm.read_params(ROOT / "benches" / "settle_rule.sp")
STARTUP_CAP = 5.7 * US   # benches/startup.sp's tstop, the run before the check
STEP_CAP = meas.STEP_AT + 3.5 * US  # 3.5 us past the step, the run every corner had before the check


def deck_params(name):
    return hm.read_params(ROOT / "benches" / name)


# ---------------------------------------------------------------- constants

def test_post_script_reads_the_decks_rule():
    """One copy of the rule: the post script's constants are the .params of
    benches/settle_rule.sp, which every settling deck reads in and none
    redefines."""
    assert meas.SETTLE_BAND == RULE["settle_band"] == pytest.approx(0.02)
    assert meas.SETTLE_FINAL == RULE["settle_final"] == pytest.approx(1e-6)
    assert meas.SETTLE_HOLD == RULE["settle_hold"]
    assert (meas.CHECK_BAND, meas.CHECK_MARGIN, meas.CHECK_WIN) == \
        (RULE["check_band"], RULE["check_margin"], RULE["check_win"])
    names = set(RULE)
    for deck in ("startup.sp", "step.sp", "startup_core.sp"):
        text = read_in(ROOT / "benches" / deck)
        assert text.count(".csparam ckspan=") == 1, f"{deck} reads benches/settle_rule.sp once"
        own = set(re.findall(r"^\.param\s+(\w+)", (ROOT / "benches" / deck).read_text(), re.M))
        assert not own & names, f"{deck} redefines {own & names}"


def test_check_is_tighter_than_the_rule():
    """The check's band is tighter than the post script's and its span covers
    the hold and the margin, so a record it passes holds the rule's band
    for the hold; windows of a few tens of cycles."""
    assert 0 < hm.CHECK_BAND < hm.SETTLE_BAND
    assert hm.CHECK_MARGIN > 0
    assert 10 / 3e9 < hm.CHECK_WIN <= 0.05 * US
    text = (ROOT / "benches" / "settle_rule.sp").read_text()
    assert re.search(r"^\.csparam ckspan=\{max\(settle_final, settle_hold \+ check_margin\)\}$", text, re.M)
    assert re.search(r"^\.csparam ckband=\{check_band\}$", text, re.M)
    assert re.search(r"^\.csparam ckwin=\{check_win\}$", text, re.M)
    assert re.search(r"^\.csparam ckfinal=\{settle_final\}$", text, re.M)


@pytest.mark.parametrize("deck, event_param, allow_param, cap", [
    ("startup.sp", "t_en", "settle_allow", STARTUP_CAP), ("step.sp", "t_step", "step_allow", STEP_CAP)])
def test_check_time_and_cap(deck, event_param, allow_param, cap):
    """t_check = event + allowance + hold + margin, long enough for the
    rule's final window and hold past the event, and no later than the cap,
    which stays the run each corner had before the check."""
    text = read_in(ROOT / "benches" / deck)
    assert re.search(r"^\.param t_check=\{%s \+ %s \+ settle_hold \+ check_margin\}$" % (event_param, allow_param),
                     text, re.M)
    p = hm.read_params(ROOT / "benches" / deck)
    event = spice_value(re.search(r"^\.param\s+%s=(\S+)" % event_param, text, re.M).group(1))
    assert p["tstop"] == pytest.approx(cap)
    tc = hm.check_time(event, p[allow_param])
    # a margin past the rule's shortest record: a record ending at t_check
    # must not miss it by a rounding
    assert tc - event >= hm.SETTLE_FINAL + hm.SETTLE_HOLD + 0.05 * US
    assert tc < p["tstop"]
    assert cap - event >= hm.SETTLE_FINAL + hm.SETTLE_HOLD
    if deck == "step.sp":
        assert event == pytest.approx(meas.STEP_AT)
    else:
        assert event == pytest.approx(START_EN)


@pytest.mark.parametrize("deck", ["startup.sp", "step.sp"])
def test_two_phases_without_resume(deck):
    """First transient to t_check, the check, and only when not settled a
    fresh transient to the cap with the first one's time counted; whole_us
    once, after the transients and before the record."""
    text = read_in(ROOT / "benches" / deck)
    ctrl = text[text.index(".control"):]
    assert not re.search(r"^\s*(resume|stop)\b", ctrl, re.M), "no paused and resumed transient"
    trans = re.findall(r"^\s*tran\s.*$", ctrl, re.M)
    assert [t.strip() for t in trans] == ["tran 10p $&tcheckc 0 30p", "tran 10p $&tstopc 0 30p"]
    m = re.search(r"^tran 10p \$&tcheckc 0 30p\nlet vd = v\(tp\) - v\(tn\)\n(?:.*\n)*?"
                  r"let ckok = .*\n(?:.*\n)*?\s*if ckok = 0\n\s+set whole_prior_s = \"\$&ckend\"\n"
                  r"\s+tran 10p \$&tstopc 0 30p\n\s+let vd = v\(tp\) - v\(tn\)\n\s*end\n", ctrl, re.M)
    assert m, "check, then the fallback transient"
    assert ctrl.count("print whole_us") == 1
    assert ctrl.index("print whole_us") > ctrl.index("tran 10p $&tstopc") and \
        ctrl.index("print whole_us") < ctrl.index("wrdata")


def test_core_startup_deck_is_one_transient_with_whole_us():
    text = read_in(ROOT / "benches" / "startup_core.sp")
    assert re.search(r"^\.param t_check=\{tstop\}$", text, re.M)
    assert re.search(r"^\.param end_on_start=1$", text, re.M)
    assert text.count("print whole_us") == 1


# ---------------------------------------------------------------- emulation

def startup_like(t_in, wobble=0.0, t_end=STARTUP_CAP, step=30e-12):
    """A start-up record: the amplitude rises from 0.6 us to 345 mV at
    1.0 us and falls linearly to 300 mV at t_in, then holds (with a
    wobble of that relative size at 1 MHz, if any)."""
    t = uneven_time(t_end, step=step, seed=7)
    ven = np.clip((t - START_EN) / 1e-9, 0, 1) * 1.2
    env = np.interp(t, [0, 0.6 * US, 1.0 * US, t_in, 9 * US], [0, 0, 0.345, 0.3, 0.3])
    env = env * (1 + wobble * np.sin(2 * np.pi * 1e6 * t) * (t > t_in))
    vd = osc(t, env) + 1e-6
    idd = np.where(t < START_EN, 0.1e-3, 3e-3) + 0 * t
    return {"time": t, "ven": ven, "vd": vd, "idd": idd, **stress_columns(t, vtp=1.0 + vd / 2, vtn=1.0 - vd / 2)}


def cut(rec, t_end):
    keep = rec["time"] <= t_end
    return {k: v[keep] for k, v in rec.items()}


def written(rec, t_check):
    """The record the deck writes: the first transient's, cut at t_check,
    when the check passes; else the fresh run to the cap (the same run)."""
    c = cut(rec, t_check)
    ok, _ = hm.deck_check(c["time"], c["vd"])
    return ok, (c if ok else rec)


def script(tmp_path, capsys, rec):
    write_rec(tmp_path / "startup.txt", rec)
    rc = meas.main(["startup", "--dir", str(tmp_path), "--vdd", "1.2"])
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines() if " = " in l)
    return rc, {k: float(v) for k, v in out.items()}


T_CHECK = hm.check_time(START_EN, deck_params("startup.sp")["settle_allow"])


def test_settled_early_ends_at_t_check_with_the_full_runs_figures(tmp_path, capsys):
    rec = startup_like(1.3 * US)
    ok, w = written(rec, T_CHECK)
    assert ok and w["time"][-1] <= T_CHECK
    rc, short = script(tmp_path, capsys, w)
    rc_full, full = script(tmp_path, capsys, rec)
    assert rc == rc_full == 0
    for k in ("t_start_us", "t_settle_us", "vamp_final_mv", "vamp_peak_mv", "idd_peak_ma"):
        assert short[k] == pytest.approx(full[k], rel=2e-3), k


def test_settled_late_falls_back_to_the_cap(tmp_path, capsys):
    """Settled 2.9 us after enable: too late for t_check's record (whose
    rule would find no hold); the deck runs to the cap, where the rule gives
    the figure."""
    rec = startup_like(3.3 * US)
    ok, w = written(rec, T_CHECK)
    assert not ok and w["time"][-1] == rec["time"][-1]
    rc, out = script(tmp_path, capsys, w)
    assert rc == 0 and out["t_settle_us"] == pytest.approx(2.95, abs=0.1)
    rc, out = script(tmp_path, capsys, cut(rec, T_CHECK))
    assert rc == 1 and "t_settle_us" not in out


def test_never_settled_falls_back_and_fails(tmp_path, capsys):
    rec = startup_like(1.3 * US, wobble=0.05)
    ok, w = written(rec, T_CHECK)
    assert not ok
    rc, out = script(tmp_path, capsys, w)
    assert rc == 1 and "t_settle_us" not in out


def test_wobble_inside_the_rule_but_outside_the_check_runs_to_the_cap(tmp_path, capsys):
    """+-1.8 %: within the rule's 2 % band, outside the check's: the check
    is conservative, the run goes to the cap, and the rule passes it."""
    rec = startup_like(1.3 * US, wobble=0.018)
    ok, w = written(rec, T_CHECK)
    assert not ok
    rc, out = script(tmp_path, capsys, w)
    assert rc == 0 and "t_settle_us" in out


def test_short_or_garbled_record_fails(tmp_path, capsys):
    """A record that ends before the rule's final window and hold (a run
    stopped early) fails, as does a garbled one; the check on a record
    shorter than its span never passes."""
    rec = startup_like(1.3 * US)
    rc, out = script(tmp_path, capsys, cut(rec, START_EN + hm.SETTLE_FINAL + hm.SETTLE_HOLD - 0.05 * US))
    assert rc == 1 and "t_settle_us" not in out
    c = cut(rec, 1.5 * US)
    assert not hm.deck_check(c["time"], c["vd"])[0]
    write_rec(tmp_path / "startup.txt", cut(rec, T_CHECK))
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    assert meas.main(["startup", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "t_settle_us" not in capsys.readouterr().out


# ---------------------------------------------------------------- ngspice

TOY = """settle check toy
.param settle_band=0.02
.param settle_final=1u
.param settle_hold={hold}
.param check_band={band}
.param check_margin=0.2u
.param check_win=20n
.csparam ckband={{check_band}}
.csparam ckwin={{check_win}}
.csparam ckfinal={{settle_final}}
.csparam ckspan={{max(settle_final, settle_hold + check_margin)}}
B1 a 0 v = {env}*sin(2*3.14159265*1.5e9*time)
R1 a 0 1k
.control
set num_threads=1
tran 20p 3.2u 0 20p
let vd = v(a)
{check}
if ckok = 0
  set whole_prior_s = "$&ckend"
  tran 20p 0.5u 0 20p
  let vd = v(a)
end
{whole}
.endc
.end
"""


@pytest.mark.parametrize("env, settled", [
    ("0.3*(1 - 0.5*exp(-time/0.2u))", True),                 # in the 1.5 % band from 0.6 us
    ("0.3*(1 + 0.012*sin(2*3.14159265*1e6*time))", True),    # +-1.2 %, inside the check's band
    ("0.3*(1 + 0.018*sin(2*3.14159265*1e6*time))", False),   # +-1.8 %, outside it
    ("0.3*(1 - 0.5*exp(-time/0.5u))", False),                # in the band only from 2.0 us
])
def test_ngspice_check_agrees_with_its_emulation(tmp_path, env, settled):
    """benches/settle_check.sp and benches/whole_us.sp run in ngspice on an
    envelope of known settling: the same decision and deviation as
    habiq_meas.deck_check on the record, and whole_us the sum of both
    transients on a fallback."""
    deck = tmp_path / "toy.sp"
    deck.write_text(TOY.format(hold="2u", band=hm.CHECK_BAND, env=env,
                               check=(ROOT / "benches" / "settle_check.sp").read_text(),
                               whole=(ROOT / "benches" / "whole_us.sp").read_text()))
    log = run_ngspice(deck)
    ok = float(re.search(r"settled \(1\) or not \(0\): (\S+)", log).group(1))
    assert bool(ok) == settled
    whole = float(re.search(r"^whole_us = (\S+)", log, re.M).group(1))
    assert whole == pytest.approx(3.2 if settled else 3.7, rel=1e-6)
    # the emulation on the first transient's samples
    t = 3.2 * US
    tt = uneven_time(t, step=20e-12)
    e = eval(env.replace("exp", "np.exp").replace("sin", "np.sin").replace("time", "tt").replace("u)", "e-6)"))
    ok_py, dev_py = hm.deck_check(tt, e * np.sin(2 * np.pi * 1.5e9 * tt))
    assert ok_py == settled
    if settled:
        dev = float(re.search(r"within (\S+) of their mean", log).group(1))
        assert dev == pytest.approx(dev_py, abs=1e-3)
