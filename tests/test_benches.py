"""The decks and cells keep to the house rules and to the timing that the
post scripts assume (benches/post/meas.py)."""
import re

import pytest

import meas
from conftest import ROOT, run_ngspice

DECKS = sorted((ROOT / "benches").glob("*.sp"))
CELLS = sorted((ROOT / "cells").glob("habiq*.sp"))
KIT_DEVICE = re.compile(r"\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|rhigh|rsil)\b")


def spice_value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[munpfk])?", tok.strip().lower())
    assert m, f"not a SPICE number: {tok}"
    scale = {"meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, None: 1}
    return float(m.group(1)) * scale[m.group(2)]


def tran_stop(text: str) -> list[float]:
    return [spice_value(m.group(1)) for m in re.finditer(r"^tran\s+\S+\s+(\S+)", text, re.M)]


def read_in(path):
    """A deck with its `.include $ROOT/...` files read in, as signoff reads it."""
    out = []
    for ln in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+\$ROOT/(\S+)", ln, re.I)
        out.append(read_in(ROOT / m.group(1)) if m else ln)
    return "\n".join(out)


def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


@pytest.mark.parametrize("path", DECKS, ids=lambda p: p.name)
def test_deck_rules(path):
    text = read_in(path)
    if path.name in ("fixture.sp", "stress_vectors.sp", "startup_noise.sp", "whole_us.sp", "states.sp") \
            or path.name.startswith("settle"):  # read-in fragments
        return
    assert re.search(r"^set num_threads=1", text, re.M), "one thread per ngspice run"
    assert not re.search(r"^\s*\.lib\b", text, re.M | re.I), "signoff supplies the models"


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.name)
def test_cell_rules(path):
    own = set(re.findall(r"^\.subckt\s+(\S+)", "\n".join(p.read_text() for p in CELLS), re.M))
    last_comment = False  # a comment line heads the group of devices below it
    for ln in path.read_text().splitlines():
        s = ln.strip()
        if not s:
            last_comment = False
            continue
        if s.startswith("*"):
            last_comment = True
            continue
        if not s[0].lower() == "x":
            last_comment = False
            continue
        toks = s.split("$")[0].split()
        model = next((t for t in toks[1:] if "=" not in t and (t in own or KIT_DEVICE.fullmatch(t))), None)
        if model in own:
            assert not re.search(r"\bm\s*=", s.split("$")[0]), f"m= on an own subcircuit: {s}"
        if model and KIT_DEVICE.fullmatch(model):
            assert last_comment or ("$" in s and len(s.split("$", 1)[1].strip()) > 5), \
                f"{path.name}: device without its reason beside it: {s}"


def test_readout_deck_matches_post_script():
    """One transient a shunt, in the post script's order, each t_run long
    (READOUT_RUN: the lead-in and the judged window), each from its shunt's
    own state (alterparam rsh_ic, the temperature, reset) with the shunt's
    conductance constant, each writing its own record; no transient paused
    and resumed; whole_us once, after the last."""
    text = deck("readout")
    t_run = re.search(r"^\.param\s+t_run=(\S+)\s*$", text, re.M).group(1)
    assert spice_value(t_run) == pytest.approx(meas.READOUT_RUN)
    assert re.search(r"^\.csparam\s+t_runc=\{t_run\}\s*$", text, re.M)
    assert re.search(r"^Vgsh\s+gsh\s+0\s+\{1/rsh_ic\}\s*$", text, re.M), "a constant shunt a run"
    ctl = text.split(".control", 1)[1].split(".endc", 1)[0]
    loop = re.search(r"^foreach\s+rsh\s+(.*?)\n(.*?)^end\s*$", ctl, re.M | re.S)
    assert [int(x) for x in loop.group(1).split()] == meas.READOUT_SHUNTS
    body = [ln.strip() for ln in loop.group(2).splitlines() if ln.strip() and not ln.strip().startswith("*")]
    order = [next(i for i, ln in enumerate(body) if ln.startswith(w)) for w in
             ("alterparam rsh_ic = $rsh", "alterparam st_temp = $temp", "reset", "save ", "tran ", "wrdata ")]
    assert order == sorted(order)
    assert [ln for ln in body if ln.startswith("tran ")] == ["tran 10p $&t_runc 0 30p"]
    assert "wrdata readout_{$rsh}.txt vd vcm iout idd vt pkm pkr" in body
    assert [meas.readout_record(r) for r in meas.READOUT_SHUNTS] == \
        [f"readout_{r}.txt" for r in meas.READOUT_SHUNTS]
    assert not re.search(r"^\s*(stop|resume)\b", ctl, re.M), "no transient paused and resumed"
    assert ctl.count(".include $ROOT/benches/whole_us.sp") == 1
    assert ctl.index(".include $ROOT/benches/whole_us.sp") > loop.end()


STANDIN = """* a stand-in for the whole circuit: the nodes and sources the readout
* deck saves; v(tp) follows the shunt's conductance, VT starts at its .ic
.param vdd=1.2
.param st_temp=27
.temp 27
.subckt standin
Rvt vt 0 1meg
Cvt vt 0 1p
Rpkm pkm 0 1k
Rpkr pkr 0 1k
.ends standin
xdut standin
.ic v(xdut.vt)={0.3 + 1e-4*rsh_ic}
Vsup vsup 0 1.2
Rsup vsup 0 1k
Vload vl 0 0.6
Rload vl 0 100
Btp tp 0 v = 100*v(gsh)
Rtn tn 0 1k
"""


def test_readout_deck_loop_in_ngspice(tmp_path):
    """The deck's own .control on a stand-in circuit, its runs 20 ns: four
    records, each starting at its shunt's .ic and conductance, and whole_us
    the four runs' sum (the three earlier runs' ends through whole_prior_s)."""
    text = deck("readout")
    keep = []
    for ln in text.splitlines():
        if re.match(r"^\.include\s+\$ROOT/(cells|coil|benches/fixture|benches/settled)", ln) or \
                re.match(r"^(xdut|Ven)\s", ln):
            continue
        keep.append(ln)
    body = "\n".join(keep).replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.param t_run=\S+", ".param t_run=20n", body, flags=re.M)
    body = body.replace("\n.control", "\n" + STANDIN + ".control", 1)
    d = tmp_path / "readout_standin.sp"
    d.write_text(body)
    log = run_ngspice(d, timeout=120)
    whole = float(re.search(r"^whole_us = (\S+)", log, re.M).group(1))
    assert whole == pytest.approx(4 * 0.02, rel=1e-6)
    assert log.count("whole_us = ") == 1
    for rsh in meas.READOUT_SHUNTS:
        lines = (tmp_path / meas.readout_record(rsh)).read_text().splitlines()
        head = lines[0].split()
        assert head == ["time", "vd", "vcm", "iout", "idd", "vt", "pkm", "pkr"]
        first = dict(zip(head, map(float, lines[1].split())))
        last = dict(zip(head, map(float, lines[-1].split())))
        assert first["time"] == 0 and last["time"] == pytest.approx(20e-9)
        assert first["vt"] == pytest.approx(0.3 + 1e-4 * rsh, rel=1e-6)
        assert first["vd"] == pytest.approx(100 / rsh, rel=1e-6)
        assert last["vd"] == pytest.approx(100 / rsh, rel=1e-6)


def test_step_deck_matches_post_script():
    """One step, 600 to 200 ohm at t_step (the post script's STEP_AT); the
    run's cap 3.5 us past it (final window and band hold after a settle of up
    to 1.5 us, where the step was judged before the step back left the
    bench); the first transient's end t_check and the fallback:
    tests/test_settle_check.py."""
    text = deck("step")
    t_step = re.search(r"^\.param\s+t_step=(\S+)", text, re.M).group(1)
    assert spice_value(t_step) == pytest.approx(meas.STEP_AT), "one step time for deck and post script"
    pwl = re.search(r"^Vgsh\s+gsh\s+0\s+PWL\((.*)\)", text, re.M).group(1).split()
    assert pwl == ["0", "{1/600}", "{t_step}", "{1/600}", "{t_step", "+", "10n}", "{1/200}"], \
        "one step, 600 to 200 ohm, at t_step"
    tstop = spice_value(re.search(r"^\.param\s+tstop=(\S+)", text, re.M).group(1))
    assert tstop - meas.STEP_AT == pytest.approx(3.5e-6)
    assert tstop - meas.STEP_AT >= meas.SETTLE_FINAL + meas.SETTLE_HOLD
    assert re.search(r"^\.csparam\s+tstopc=\{tstop\}\s*$", text, re.M)
    assert re.search(r"^\.csparam\s+tcheckc=\{t_check\}\s*$", text, re.M)
    assert [ln.strip() for ln in re.findall(r"^\s*tran\s.*$", text, re.M)] == \
        ["tran 10p $&tcheckc 0 30p", "tran 10p $&tstopc 0 30p"]
    assert re.search(r"^wrdata\s+step\.txt\s+vd\s+" + r"\s+".join(meas.STRESS_NODES) + r"\s*$", text, re.M)


def test_stab_deck_matches_post_script():
    text = deck("stab")
    fv = [spice_value(f.replace("Meg", "meg")) for f in
          re.findall(r"^Vinj\d+\s+\S+\s+\S+\s+SIN\(0\s+\S+\s+(\S+)", text, re.M)]
    fi = [spice_value(f.replace("Meg", "meg")) for f in
          re.findall(r"^Iinj\d+\s+\S+\s+\S+\s+SIN\(0\s+\S+\s+(\S+)", text, re.M)]
    assert fv == pytest.approx(meas.STAB_TONES) and fi == pytest.approx(meas.STAB_I_TONES)
    window = meas.STAB_TO - meas.STAB_FROM
    for f in meas.STAB_TONES + meas.STAB_I_TONES:
        assert f * window == pytest.approx(round(f * window)), "whole periods in the DFT window"
    assert tran_stop(text) == pytest.approx([meas.STAB_TO])
    assert re.search(r"^wrdata\s+stab\.txt\s+vx\s+vy\s+ix\s+iy\s*$", text, re.M)


def test_offset_deck_matches_post_script():
    assert tran_stop(deck("offset")) == pytest.approx([meas.OFFSET_TO])


@pytest.mark.parametrize("name, after, end_on_start", [("startup", 5.6e-6, "0"), ("startup_core", 2.2e-6, "1")])
def test_startup_decks_run_past_enable(name, after, end_on_start):
    """A cap 5.6 us after enable for the settle row (a settle of up to 3.6 us
    with its 2 us band hold; the run ends sooner at t_check once settled:
    tests/test_settle_check.py), 2.2 us at most for the core's start-up row
    (2 us limit), which ends once started."""
    text = read_in(ROOT / "benches" / f"{name}.sp")
    en = re.search(r"^Ven\s+en_src\s+0\s+PULSE\(0\s+\S+\s+(\S+)", text, re.M).group(1)
    assert en == "{t_en}"
    en = re.search(r"^\.param\s+t_en=(\S+)", text, re.M).group(1)
    tstop = re.search(r"^\.param\s+tstop=(\S+)", text, re.M).group(1)
    assert re.search(r"^tran\s+10p\s+\$&tcheckc\s", text, re.M)
    assert spice_value(tstop) - spice_value(en) == pytest.approx(after)
    assert re.search(r"^\.param\s+end_on_start=(\S+)", text, re.M).group(1) == end_on_start
    meas_lines = re.findall(r"^\.meas.*$", text, re.M | re.I)
    assert (len(meas_lines) == 1) == (end_on_start == "1"), "autostop waits for every measure"


def test_core_start_rule_matches_the_post_script():
    """benches/startup_core.sp ends the run (autostop) START_CYCLES cycles
    after the first rise of v(tp) - v(tn) through START_LEVEL."""
    text = read_in(ROOT / "benches" / "startup_core.sp")
    assert re.search(r"^Bstartvd\s+startvd\s+0\s+v\s*=\s*v\(tp\)\s*-\s*v\(tn\)\s*$", text, re.M)
    m = re.search(r"^\.meas\s+tran\s+start_rule_dt\s+TRIG\s+v\(startvd\)\s+VAL=(\S+)\s+RISE=1\s+"
                  r"TARG\s+v\(startvd\)\s+VAL=(\S+)\s+RISE=(\d+)\s*$", text, re.M)
    assert m, "the start measure"
    assert spice_value(m.group(1)) == pytest.approx(meas.START_LEVEL)
    assert spice_value(m.group(2)) == pytest.approx(meas.START_LEVEL)
    assert int(m.group(3)) == meas.START_CYCLES + 1
    assert re.search(r"^if end_on_startc = 1\n\s+save v\(startvd\)\n\s+set autostop\nend\ntran ", text, re.M)
