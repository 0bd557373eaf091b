"""benches/states.py and the file it generates, benches/states.sp: the
corner's own starting state, picked by ngspice at parse time."""
import re
import sys

import numpy as np
import pytest

import meas
from conftest import ROOT, run_ngspice
from habiq_meas import MeasureError
from test_meas import uneven_time, write_rec

sys.path.insert(0, str(ROOT / "benches"))
import states  # noqa: E402

STATES = ROOT / "benches" / "states.sp"
US = 1e-6

# ---------------------------------------------------------------- the generator on made-up runs

KIT = {"cornerMOSlv.lib": {"mos_tt": {"sg13g2_lv_nmos_ctl": 1.208, "sg13g2_lv_pmos_ctl": 1.957},
                           "mos_ss": {"sg13g2_lv_nmos_ctl": 0.4939, "sg13g2_lv_pmos_ctl": 1.352}},
       "cornerRES.lib": {"res_typ": {"rsh_rppd": 260.0}, "res_wcs": {"rsh_rppd": 286.0}},
       "cornerCAP.lib": {"cap_typ": {"cap_cpara": 1.0}, "cap_wcs": {"cap_cpara": 1.1}},
       "cornerHBT.lib": {"hbt_typ": {"vbic_is": 1.0}, "hbt_wcs": {"vbic_is": 0.74}}}
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27, 1.2),
           "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 85, 1.08)}
# VT at 600, 400, 300 and 200 ohm, and the hold nodes, of each made-up corner
VT = {"tt": [0.389, 0.4082, 0.4275, 0.4655], "ss_hot": [0.42, 0.445, 0.47, 0.52]}
PK = {"tt": (0.676, 0.6758), "ss_hot": (0.6637, 0.6635)}


def fake_kit(folder):
    for lib, sections in KIT.items():
        text = "* made-up corner library\n"
        for sec, params in sections.items():
            text += f".LIB {sec}\n" + "".join(f"  .param {k} = {v}\n" for k, v in params.items()) + f".ENDL {sec}\n"
        (folder / lib).write_text(text)


def fake_run(folder, corner, kit, settle=True, drift=0.0, run=2.0 * US):
    mos, res, cap, hbt, temp, vdd = CORNERS[corner]
    d = folder / "spec" / "readout" / corner
    d.mkdir(parents=True)
    (d / "run.sp").write_text(
        f"* run at {corner}\n.lib {kit}/cornerMOSlv.lib {mos}\n.lib {kit}/cornerRES.lib {res}\n"
        f".lib {kit}/cornerCAP.lib {cap}\n.lib {kit}/cornerHBT.lib {hbt}\n.temp {temp}\n.param vdd={vdd}\n")
    # one record a shunt, each run longer than the bench's (as `make states`
    # runs it) and judged over its own last 0.5 us: a lead-in from
    # another state, then the shunt's own
    for k, rsh in enumerate(meas.READOUT_SHUNTS):
        t = uneven_time(run, step=0.5e-9, seed=k + 1)
        lead = t < t[-1] - meas.READOUT_WINDOW - 0.1 * US
        env = 0.3 * np.where(lead, 0.9, 1.0)
        if not settle and rsh == 200:  # the 200 ohm run's amplitude still rising 2 % over its window
            env = env * (1 + 0.04 * (t - t[-1]) / US)
        vd = env * np.sin(2 * np.pi * 100e6 * t)
        vt = np.where(lead, VT[corner][0] - 0.02, VT[corner][k]) + drift * (t / US)
        pkm = np.where(lead, 0.65, PK[corner][0])
        pkr = PK[corner][1] * np.ones_like(t)
        write_rec(d / meas.readout_record(rsh), {"time": t, "vd": vd, "vt": vt, "pkm": pkm, "pkr": pkr})


@pytest.fixture()
def made_up(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    fake_kit(kit)
    return tmp_path, kit


def test_generator_reads_each_corner_and_its_key(made_up):
    tmp, kit = made_up
    fake_run(tmp / "a", "tt", kit)
    fake_run(tmp / "b", "ss_hot", kit)
    c = states.read_runs([tmp / "a", tmp / "b"])
    assert set(c) == {"tt", "ss_hot"}
    # each shunt's own record, its lead-in not read
    assert [c["ss_hot"]["states"][r]["vt"] for r in meas.READOUT_SHUNTS] == pytest.approx(VT["ss_hot"], abs=1e-9)
    assert c["ss_hot"]["states"][400]["pkm"] == pytest.approx(PK["ss_hot"][0], abs=1e-9)
    assert c["ss_hot"]["states"][400]["pkr"] == pytest.approx(PK["ss_hot"][1], abs=1e-9)
    assert dict(c["ss_hot"]["key"]) == pytest.approx({"vdd": 1.08, "st_temp": 85, "sg13g2_lv_nmos_ctl": 0.4939,
                                                      "sg13g2_lv_pmos_ctl": 1.352, "rsh_rppd": 286.0,
                                                      "cap_cpara": 1.1, "vbic_is": 0.74})


def test_generator_refuses_unsettled_drifting_or_missing_runs(made_up):
    tmp, kit = made_up
    fake_run(tmp / "a", "tt", kit, settle=False)
    with pytest.raises(MeasureError, match="not settled"):
        states.read_runs([tmp / "a"])
    fake_run(tmp / "b", "tt", kit, drift=5e-3)  # 5 mV/us: 2.5 mV over a window
    with pytest.raises(MeasureError, match="drifts"):
        states.read_runs([tmp / "b"])
    fake_run(tmp / "c", "ss_hot", kit)
    with pytest.raises(MeasureError, match="no run at tt"):
        states.read_runs([tmp / "c"])
    with pytest.raises(MeasureError):
        states.read_runs([tmp / "none"])
    # a missing, short or garbled record
    fake_run(tmp / "d", "tt", kit)
    rec = tmp / "d" / "spec" / "readout" / "tt" / meas.readout_record(300)
    good = rec.read_text()
    rec.unlink()
    with pytest.raises(MeasureError, match="readout_300.txt"):
        states.read_runs([tmp / "d"])
    fake_run(tmp / "e", "tt", kit, run=0.7 * US)
    with pytest.raises(MeasureError, match="shorter"):
        states.read_runs([tmp / "e"])
    rec.write_text(good.replace("e-", "x-", 3))
    with pytest.raises(MeasureError, match="unparsed"):
        states.read_runs([tmp / "d"])


# ---------------------------------------------------------------- the deck's choice, in ngspice

def entries(text):
    """{corner: {name: value}} from the .param st_is_CORNER lines."""
    out = {}
    for m in re.finditer(r"^\.param st_is_(\w+) = \{(.*)\}$", text, re.M):
        out[m.group(1)] = {n: float(v) for n, v in re.findall(r"abs\((\w+) - (\S+)\)", m.group(2))}
    return out


def table(text):
    """{corner: {shunt: (vt, pkm, pkr)}} from the generated file's comment table."""
    out = {}
    for m in re.finditer(r"^\* (\w+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)$", text, re.M):
        out.setdefault(m.group(1), {})[int(m.group(2))] = tuple(float(x) for x in m.group(3, 4, 5))
    return out


def picked(tmp_path, states_file, key, rsh, name="pick"):
    """vt_ic, pkm_ic, pkr_ic as ngspice evaluates them for a corner given by
    its key (the kit's parameters, vdd and the temperature)."""
    kit = "".join(f".param {n} = {v}\n" for n, v in key.items() if n not in ("vdd", "st_temp"))
    deck = tmp_path / f"{name}.sp"
    deck.write_text(
        f"* the choice of a starting state\n{kit}.temp {key['st_temp']}\n.param vdd={key['vdd']}\n"
        f".param rsh_ic={rsh}\n.include {states_file}\n"
        "Va a 0 {vt_ic}\nRa a 0 1k\nVb b 0 {pkm_ic}\nRb b 0 1k\nVc c 0 {pkr_ic}\nRc c 0 1k\n"
        ".control\nset num_threads=1\nalterparam st_temp = $temp\nreset\nop\n"
        "let va = v(a)\nlet vb = v(b)\nlet vc = v(c)\nprint va vb vc\n.endc\n.end\n")
    log = run_ngspice(deck, timeout=60)
    got = {n: float(v) for n, v in re.findall(r"^(v[abc]) = (\S+)", log, re.M)}
    assert set(got) == {"va", "vb", "vc"}, log[-2000:]
    return got["va"], got["vb"], got["vc"]


def test_generated_deck_picks_each_corner_and_falls_back(made_up):
    tmp, kit = made_up
    fake_run(tmp / "a", "tt", kit)
    fake_run(tmp / "a", "ss_hot", kit)
    out = tmp / "states.sp"
    text = states.deck_text(states.read_runs([tmp / "a"]), "made-up runs")
    out.write_text(text)
    keys = entries(text)
    for corner in ("tt", "ss_hot"):
        for k, rsh in enumerate(meas.READOUT_SHUNTS):
            v = picked(tmp, out, keys[corner], rsh, f"{corner}_{rsh}")
            assert v == pytest.approx((VT[corner][k],) + PK[corner], abs=1e-4)
    # between shunts: linear in conductance; beyond 200 ohm: along the end piece
    g = 1 / 250
    g3, g2 = 1 / 300, 1 / 200
    vt = VT["ss_hot"][2] + (VT["ss_hot"][3] - VT["ss_hot"][2]) * (g - g3) / (g2 - g3)
    assert picked(tmp, out, keys["ss_hot"], 250, "mid")[0] == pytest.approx(vt, abs=1e-4)
    vt = VT["ss_hot"][2] + (VT["ss_hot"][3] - VT["ss_hot"][2]) * (1 / 100 - g3) / (g2 - g3)
    assert picked(tmp, out, keys["ss_hot"], 100, "beyond")[0] == pytest.approx(vt, abs=2e-4)
    # a corner not in the file (ss_hot's models at another temperature): typical's values
    other = dict(keys["ss_hot"], st_temp=-40)
    assert picked(tmp, out, other, 600, "other") == pytest.approx((VT["tt"][0],) + PK["tt"], abs=1e-4)


def test_committed_file_picks_each_of_its_corners(tmp_path):
    text = STATES.read_text()
    assert text.startswith("* Generated by benches/states.py")
    keys, values = entries(text), table(text)
    assert set(keys) == set(values) and {"tt", "ss_hot", "ss_cold", "ff_cold"} <= set(keys)
    for corner in keys:
        for rsh in (600, 200):
            assert picked(tmp_path, STATES, keys[corner], rsh, f"{corner}_{rsh}") == \
                pytest.approx(values[corner][rsh], abs=2e-6)
    # no two entries share a key, and a crossing (ss_hot's process at -40 C
    # and 1.32 V, as ss_cold_hv) starts from typical's values
    assert len({tuple(sorted(k.items())) for k in keys.values()}) == len(keys)
    other = dict(keys["ss_cold"], vdd=1.32)
    assert picked(tmp_path, STATES, other, 600, "crossing") == pytest.approx(values["tt"][600], abs=2e-6)


def test_decks_that_start_settled_pass_the_temperature_first():
    """Every deck that reads in the starting state runs the alterparam and
    the reset before its first transient (the readout deck in its loop,
    before each shunt's transient)."""
    users = [p for p in sorted((ROOT / "benches").glob("*.sp"))
             if re.search(r"^\.include \$ROOT/benches/settled(_top)?\.sp", p.read_text(), re.M)]
    assert {p.name for p in users} >= {"readout.sp", "step.sp", "offset.sp", "stab.sp", "reverse.sp"}
    for p in users:
        ctl = p.read_text().split(".control", 1)[1]
        a = re.search(r"^\s*alterparam st_temp = \$temp\s*\n\s*reset\s*$", ctl, re.M)
        t = re.search(r"^\s*tran ", ctl, re.M)
        assert a and t and a.start() < t.start(), p.name
