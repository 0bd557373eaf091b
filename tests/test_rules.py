"""Known-answer tests of layout/rules.py (LU.b and the wide-metal spacing
rules) on small layouts built with klayout.db."""
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21), (46, 21)
M1, M2, M3, TM2, IND = (8, 0), (10, 0), (30, 0), (134, 0), (27, 0)

# A tie (Activ + pSD) at the origin and a small Metal1 square far away: the
# least a layout needs for the checks to run, and harmless to every rule.
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
BASE = TIE + [(M1, (-300, -300, -299.5, -299.5))]


def write(path, shapes, cell="habiq_core"):
    """Write shapes [(layer/datatype, box in um)] into one top cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for ld, box in shapes:
        top.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    ly.write(str(path))
    return path


def figures(tmp_path, shapes, name="t.gds"):
    """Run the check in-process; return ({name: value}, passed)."""
    figs, ok = rules.check(write(tmp_path / name, shapes))
    return dict(figs), ok


def cli(*args):
    r = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                       capture_output=True, text=True, timeout=60)
    return r.returncode, r.stdout, r.stderr


def nplus(x1, y1, x2, y2):
    return (ACTIV, (x1, y1, x2, y2))


# ------------------------------------------------------------------ LU.b

@pytest.mark.parametrize("far, passes", [(19.9, True), (20.1, False)])
def test_lu_b_far_edge_of_nplus_just_inside_and_outside(tmp_path, far, passes):
    # tie right edge at x = 1; N+ 1 um wide whose far edge is `far` from it
    f, ok = figures(tmp_path, BASE + [nplus(far, 0, 1 + far, 1)])
    assert f["lu_b_worst_um"] == pytest.approx(far, abs=0.003)
    assert f["lu_b_violations"] == (0 if passes else 1)
    assert ok is passes


@pytest.mark.parametrize("d, passes", [(14.07, True), (14.21, False)])
def test_lu_b_distance_is_euclidean_on_the_diagonal(tmp_path, d, passes):
    # far corner of N+ at (1 + d, 1 + d): distance d * sqrt(2) = 19.898 / 20.096
    f, ok = figures(tmp_path, BASE + [nplus(d, d, 1 + d, 1 + d)])
    assert f["lu_b_worst_um"] == pytest.approx(d * 2 ** 0.5, abs=0.003)
    assert ok is passes


def test_lu_b_nplus_partly_beyond_20um_fails(tmp_path):
    # one N+ strip starting 1 um from the tie and ending 29 um from it
    f, ok = figures(tmp_path, BASE + [nplus(2, 0, 30, 1)])
    assert f["lu_b_worst_um"] == pytest.approx(29.0, abs=0.003)
    assert f["lu_b_violations"] == 1
    assert not ok


@pytest.mark.parametrize("bad_first", [True, False])
@pytest.mark.parametrize("far_x, worst, violations", [(-26, 26.0, 1), (-16, 16.0, 0)])
def test_lu_b_worst_of_two_areas_in_either_order(tmp_path, bad_first, far_x, worst, violations):
    # a near area at 5 um and a far one at 26 um (fails) or 16 um (passes)
    near, far = nplus(5, 0, 6, 1), nplus(far_x, 0, far_x + 1, 1)
    f, ok = figures(tmp_path, BASE + ([far, near] if bad_first else [near, far]))
    assert f["lu_b_worst_um"] == pytest.approx(worst, abs=0.003)
    assert f["lu_b_violations"] == violations
    assert ok is (violations == 0)


def test_lu_b_nplus_in_nwell_is_not_checked(tmp_path):
    # an n-tap 60 um away inside an n-well is not N+ outside a well
    f, ok = figures(tmp_path, BASE + [nplus(60, 0, 61, 1), (NWELL, (59, -1, 62, 2))])
    assert f["lu_b_violations"] == 0 and ok


def test_lu_b_nsd_block_and_pwell_block_activ_is_not_nplus(tmp_path):
    f, ok = figures(tmp_path, BASE + [nplus(60, 0, 61, 1), (NSD_BLOCK, (59, -1, 62, 2)),
                                      nplus(0, 60, 1, 61), (PWELL_BLOCK, (-1, 59, 2, 62))])
    assert f["lu_b_violations"] == 0 and ok


def test_lu_b_p_plus_inside_nwell_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (NWELL, (-1, -1, 2, 2)),
              (M1, (-300, -300, -299.5, -299.5)), nplus(5, 0, 6, 1)]
    f, ok = figures(tmp_path, shapes)
    assert f["lu_b_worst_um"] == float("inf")
    assert f["lu_b_violations"] == 1 and not ok


@pytest.mark.parametrize("inner, passes", [(39.6, True), (40.4, False)])
def test_lu_b_nplus_inside_a_tie_ring_worst_point_is_not_a_vertex(tmp_path, inner, passes):
    # a square tie ring with an opening `inner` wide and a 1x1 um N+ at its
    # centre: the N+ point farthest from the ring is the N+ centre, inner/2
    # away, while its corners are only inner/2 - 0.5 away
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("habiq_core")
    ring = db.Region(db.DBox(-2, -2, inner + 2, inner + 2).to_itype(ly.dbu)) - \
        db.Region(db.DBox(0, 0, inner, inner).to_itype(ly.dbu))
    for ld in (ACTIV, PSD):
        top.shapes(ly.layer(*ld)).insert(ring)
    c = inner / 2
    top.shapes(ly.layer(*ACTIV)).insert(db.DBox(c - 0.5, c - 0.5, c + 0.5, c + 0.5))
    top.shapes(ly.layer(*M1)).insert(db.DBox(-300, -300, -299.5, -299.5))
    ly.write(str(tmp_path / "ring.gds"))
    f, ok = rules.check(tmp_path / "ring.gds")
    assert dict(f)["lu_b_worst_um"] == pytest.approx(c, abs=0.003)
    assert ok is passes


# ------------------------------------------------------ wide-metal spacing

def wide_and_neighbour(ld, width, space, run=5.0, length=5.0, narrow=0.2):
    """A line `width` wide and `length` long at x >= 0 and a `narrow` line
    beside it at `space`, overlapping it over `run` (both along y)."""
    return [(ld, (0, 0, width, length)),
            (ld, (width + space, 0, width + space + narrow, run))]


@pytest.mark.parametrize("layer, rule, space, passes", [
    (M1, "m1_e", 0.21, False), (M1, "m1_e", 0.23, True),
    (M2, "m2_e", 0.23, False), (M2, "m2_e", 0.25, True)])
def test_space_beside_wide_line(tmp_path, layer, rule, space, passes):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(layer, 1.0, space))
    assert f[f"{rule}_min_space_um"] == pytest.approx(space, abs=1e-6)
    assert f[f"{rule}_violations"] == (0 if passes else 1)
    assert ok is passes


@pytest.mark.parametrize("width, passes", [(0.30, True), (0.31, False)])
def test_m1_e_only_lines_wider_than_0_3_count(tmp_path, width, passes):
    # exactly 0.3 um wide is not wider than 0.3 um; M1.b (0.18) is met
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(M1, width, 0.21, narrow=width))
    assert f["m1_e_violations"] == (0 if passes else 1)
    assert ok is passes
    if passes:
        assert f["m1_e_min_space_um"] == float("inf")


def test_m1_e_narrow_lines_at_0_21_pass(tmp_path):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(M1, 0.2, 0.21))
    assert f["m1_e_violations"] == 0 and ok


@pytest.mark.parametrize("run, passes", [(0.9, True), (1.0, True), (1.1, False)])
def test_m1_e_parallel_run_must_exceed_1um(tmp_path, run, passes):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(M1, 1.0, 0.2, run=run))
    assert f["m1_e_violations"] == (0 if passes else 1)
    assert ok is passes


@pytest.mark.parametrize("width, passes", [(0.39, True), (0.40, False)])
def test_m2_e_only_lines_wider_than_0_39_count(tmp_path, width, passes):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(M2, width, 0.23))
    assert f["m2_e_violations"] == (0 if passes else 1)
    assert ok is passes


@pytest.mark.parametrize("ld, prefix", [(M1, "m1_f"), (M3, "m3_f")])
@pytest.mark.parametrize("space, passes", [(0.59, False), (0.61, True)])
def test_f_rules_10um_wide_over_10um_run(tmp_path, ld, prefix, space, passes):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(ld, 12.0, space, run=20, length=20, narrow=1))
    assert f[f"{prefix}_min_space_um"] == pytest.approx(space, abs=1e-6)
    assert f[f"{prefix}_violations"] == (0 if passes else 1)
    assert ok is passes


@pytest.mark.parametrize("width, run, passes", [(12, 9, True), (10, 20, True), (12, 11, False)])
def test_f_rules_need_both_width_and_run_above_10um(tmp_path, width, run, passes):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(M1, width, 0.5, run=run, length=20, narrow=1))
    assert f["m1_f_violations"] == (0 if passes else 1)
    assert f["m1_e_violations"] == 0
    assert ok is passes


@pytest.mark.parametrize("space, passes", [(4.9, False), (5.1, True)])
def test_tm2_br_space_beside_wide_line_over_60um(tmp_path, space, passes):
    f, ok = figures(tmp_path, BASE + wide_and_neighbour(TM2, 6.0, space, run=60, length=60, narrow=2))
    assert f["tm2_br_min_space_um"] == pytest.approx(space, abs=1e-6)
    assert f["tm2_br_violations"] == (0 if passes else 1)
    assert ok is passes


def test_tm2_br_run_of_40um_and_inductor_lines_pass(tmp_path):
    short = wide_and_neighbour(TM2, 6.0, 4.9, run=40, length=60, narrow=2)
    f, ok = figures(tmp_path, BASE + short, "short.gds")
    assert f["tm2_br_violations"] == 0 and ok
    under_ind = wide_and_neighbour(TM2, 6.0, 4.9, run=60, length=60, narrow=2)
    f, ok = figures(tmp_path, BASE + under_ind + [(IND, (-10, -10, 30, 70))], "ind.gds")
    assert f["tm2_br_violations"] == 0 and ok


def two_gaps(ld, bad, good, bad_first):
    """Two wide lines, each with a narrow neighbour; the gaps in either order."""
    a = wide_and_neighbour(ld, 1.0, bad)
    b = [(l, (x1, y1 + 20, x2, y2 + 20)) for l, (x1, y1, x2, y2) in wide_and_neighbour(ld, 1.0, good)]
    return a + b if bad_first else b + a


@pytest.mark.parametrize("bad_first", [True, False])
def test_m1_e_smallest_of_two_gaps_in_either_order(tmp_path, bad_first):
    f, ok = figures(tmp_path, BASE + two_gaps(M1, 0.21, 0.30, bad_first))
    assert f["m1_e_min_space_um"] == pytest.approx(0.21, abs=1e-6)
    assert f["m1_e_violations"] == 1 and not ok
    f, ok = figures(tmp_path, BASE + two_gaps(M1, 0.23, 0.30, bad_first), "pass.gds")
    assert f["m1_e_min_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert f["m1_e_violations"] == 0 and ok


def test_two_wide_lines_facing_count_as_one_violation_and_two_gaps_as_two(tmp_path):
    f, ok = figures(tmp_path, BASE + [(M2, (0, 0, 1, 5)), (M2, (1.23, 0, 2.23, 5))], "one.gds")
    assert f["m2_e_violations"] == 1 and not ok
    f, ok = figures(tmp_path, BASE + two_gaps(M2, 0.22, 0.23, True), "two.gds")
    assert f["m2_e_violations"] == 2 and not ok


def test_shapes_in_subcells_are_checked(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("habiq_core"), ly.create_cell("wide")
    for ld, box in BASE:
        top.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    for ld, box in wide_and_neighbour(M1, 1.0, 0.21):
        sub.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(50, 0))))
    ly.write(str(tmp_path / "hier.gds"))
    f, ok = rules.check(tmp_path / "hier.gds")
    assert dict(f)["m1_e_violations"] == 1 and not ok


def test_clean_layout_passes_through_the_command_line(tmp_path):
    gds = write(tmp_path / "clean.gds", BASE + [nplus(5, 0, 6, 1)] + wide_and_neighbour(M1, 1.0, 0.3))
    rc, out, err = cli(gds, "--cell", "habiq_core")
    lines = out.strip().splitlines()
    assert rc == 0, out + err
    assert lines[-1] == "RULES PASS"
    values = dict(line.split(" = ") for line in lines[:-1])
    assert float(values["lu_b_worst_um"]) == pytest.approx(5.0, abs=0.003)
    assert values["lu_b_violations"] == "0"
    assert float(values["m1_e_min_space_um"]) == pytest.approx(0.3, abs=1e-6)
    assert {f"m{n}_{r}_violations" for n in range(1, 6) for r in "ef"} <= set(values)
    assert "tm2_br_violations" in values


def test_violating_layout_fails_through_the_command_line(tmp_path):
    gds = write(tmp_path / "bad.gds", BASE + [nplus(2, 0, 30, 1)])
    rc, out, _ = cli(gds)
    assert rc == 1
    assert out.strip().splitlines()[-1] == "RULES FAIL"
    assert "lu_b_violations = 1" in out


# ------------------------------------------------- checks that cannot run

def assert_cannot_run(rc, out, err, *words):
    assert rc == 2
    assert "RULES PASS" not in out
    assert out.strip().splitlines()[-1] == "RULES FAIL"
    for w in words:
        assert w in err


def test_missing_file_fails(tmp_path):
    assert_cannot_run(*cli(tmp_path / "nothere.gds"), "cannot read")


def test_garbled_file_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 8 + b"\x00\x06\x00\x02\x02\x58" + bytes(range(255, -1, -1)))
    assert_cannot_run(*cli(junk), "cannot read")


def test_truncated_gds_fails(tmp_path):
    gds = write(tmp_path / "full.gds", BASE + wide_and_neighbour(M1, 1.0, 0.3))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:150])
    rc, out, err = cli(cut)
    assert rc == 2 and "RULES PASS" not in out, out + err


def test_empty_layout_fails(tmp_path):
    assert_cannot_run(*cli(write(tmp_path / "empty.gds", [])), "no Activ")


def test_layout_without_metal1_fails(tmp_path):
    assert_cannot_run(*cli(write(tmp_path / "nom1.gds", TIE)), "no Metal1")


def test_missing_cell_fails(tmp_path):
    assert_cannot_run(*cli(write(tmp_path / "t.gds", BASE), "--cell", "other"), "not found")


def test_several_top_cells_need_a_cell_name(tmp_path):
    ly = db.Layout()
    for name in ("habiq_core", "stray"):
        cell = ly.create_cell(name)
        for ld, box in BASE:
            cell.shapes(ly.layer(*ld)).insert(db.DBox(*box))
    ly.write(str(tmp_path / "two.gds"))
    assert_cannot_run(*cli(tmp_path / "two.gds"), "one top cell")
    rc, out, _ = cli(tmp_path / "two.gds", "--cell", "habiq_core")
    assert rc == 0 and out.strip().endswith("RULES PASS")
