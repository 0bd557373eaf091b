#!/usr/bin/env python3
"""Habiq's own check of two IHP SG13G2 layout rule groups on a GDS cell.

Usage: python3 layout/rules.py GDS [--cell NAME]

Without --cell the layout must have exactly one top cell.  Prints one
`name = number` line per figure, then `RULES PASS` (exit 0) or `RULES FAIL`
(exit 1).  A check that cannot run (missing file, unreadable GDS, missing top
cell, no Activ or no Metal1 in the cell) prints a message on stderr and exits 2.

Layers (GDS layer/datatype, as in the kit's layer table and layers_def.drc;
drawing datatypes only, pins and fillers are not counted, as in the kit deck):
Activ 1/0, nSD.block 7/21, pSD 14/0, NWell 31/0, PWell.block 46/21,
Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0,
TopMetal2 134/0, IND 27/0.

Rules mirrored (kit deck ihp-sg13g2.drc, feol/7_2_latchup.drc,
beol/5_16_metal1.drc, beol/5_17_metaln.drc, beol/5_25_topmetal2.drc, values
from sg13g2_tech_default.json):

* LU.b  Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie
  is 20 um.  Kit derivations: nactiv = Activ not (pSD or nSD.block);
  pwell = chip not PWell.block not NWell; N+ = nact_fet = nactiv and pwell;
  tie = ptap = Activ and pSD and pwell.
  Interpretation: every point of every N+ area must lie within 20 um
  (Euclidean) of a tie.  The kit itself grows the ties by 40 octagonal
  0.5 um steps and flags only N+ shapes that touch no grown tie at all, so an
  N+ area partly beyond 20 um passes there; this check is stricter and fails
  it.  Ties are grown by d as the union of the ties, their edges swept d to
  both sides and a 360-gon inscribed in a circle of radius d at each vertex
  (a Minkowski sum with a disc; never more than d, at most 1 nm less at
  20 um).  lu_b_worst_um is the largest distance of any N+ point from its
  nearest tie, found by bisection to 1 nm (inf if there is N+ and no tie);
  lu_b_violations counts the N+ areas with any part beyond 20 um.
  (The kit also removes a 1 nm DigiSub outline from pwell; not done here.)

* M1.e  0.22 um min. space of Metal1 lines if at least one is wider than
  0.3 um and the parallel run is more than 1.0 um.
  M1.f  0.60 um, wider than 10 um, run more than 10 um.
  Mn.e  (n = 2..5) 0.24 um, wider than 0.39 um, run more than 1.0 um.
  Mn.f  (n = 2..5) 0.60 um, wider than 10 um, run more than 10 um.
  TM2.bR (a recommended rule in the kit, checked here as required)
  5.0 um, TopMetal2 wider than 5 um, run more than 50 um; the wide part
  excludes IND (inductor) areas.
  Implemented as in the deck: wide = metal.sized(-w/2).sized(w/2) (an
  opening, so exactly w wide is not wide), then metal.sep(wide, space,
  projection_limits(run + 1 nm, nil)), Euclidean, shielded.  The "parallel
  run" is therefore the projection of one facing edge on the other.
  Addition: that shielded sep misses two lines that are both wide (each
  wide edge lies on a metal edge, which shields it; the kit deck run on two
  1 um Metal2 lines 0.23 um apart reports no M2.e), so the space between
  wide parts (wide.space, same limits) is checked as well.
  For each rule <r>_min_space_um is the smallest such space found within
  4x the rule's space (inf if none) and <r>_violations the number of merged
  marker areas closer than the rule's space.  A metal layer absent from the
  cell gives inf and 0.
"""
import argparse
import math
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, IND = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21), (27, 0)
LU_B_UM = 20.0
CIRCLE_POINTS = 360
WINDOW_FACTOR = 4.0

# (figure prefix, kit rule, GDS layer, space um, width um, parallel run um)
METAL_RULES = [("m1_e", "M1.e", (8, 0), 0.22, 0.3, 1.0),
               ("m1_f", "M1.f", (8, 0), 0.60, 10.0, 10.0)]
for _n, _ld in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    METAL_RULES += [(f"m{_n}_e", f"M{_n}.e", _ld, 0.24, 0.39, 1.0),
                    (f"m{_n}_f", f"M{_n}.f", _ld, 0.60, 10.0, 10.0)]
METAL_RULES.append(("tm2_br", "TM2.bR", (134, 0), 5.0, 5.0, 50.0))


class RuleError(Exception):
    """The check cannot run on this input."""


def load(path, cell_name=None):
    """Read a GDS and return (layout, top cell); RuleError if that fails."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # klayout raises RuntimeError for all reader errors
        raise RuleError(f"cannot read layout {path}: {exc}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"cell {cell_name!r} not found in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise RuleError(f"{path} needs exactly one top cell (found: {names}); use --cell")
    return layout, tops[0]


def shapes(layout, cell, ld):
    """All polygons of GDS layer/datatype ld in cell (flattened, merged)."""
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grow(region, d):
    """The points within d dbu of region (Euclidean): region, each edge swept
    d to both sides, and a 360-gon inscribed in a circle of radius d at every
    vertex (never more than d, at most 1 nm less at 20 um): a Minkowski sum
    with a disc, much faster than Region.minkowski_sum with a 360-gon."""
    n = CIRCLE_POINTS
    disc = db.Polygon([db.Point(round(d * math.cos(2 * math.pi * i / n)),
                                round(d * math.sin(2 * math.pi * i / n))) for i in range(n)])
    out = region.dup()
    out.insert(region.edges().extended(0, 0, d, d, False))
    for poly in region.each():
        for edge in poly.each_edge():
            out.insert(disc.moved(edge.p1.x, edge.p1.y))
    return out.merged()


def lu_b(activ, psd, nsd_block, nwell, pwell_block, dbu, limit_um=LU_B_UM):
    """LU.b: (largest distance in um of any N+ point from a tie, number of N+
    areas with a part farther than limit_um)."""
    nplus = (activ - psd - nsd_block - nwell - pwell_block).merged()
    ties = (activ & psd) - nwell - pwell_block
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    def beyond(d):  # the parts of N+ farther than d dbu from every tie
        return nplus - grow(ties, d)

    limit = round(limit_um / dbu)
    outside = beyond(limit)
    violations = nplus.interacting(outside).count()
    # bisection: N+ is never inside a tie, so some N+ point is beyond lo; none beyond hi
    if outside.is_empty():
        lo, hi = 0, limit
    else:
        box = nplus.bbox() + ties.bbox()
        lo, hi = limit, math.ceil(1.001 * math.hypot(box.width(), box.height())) + 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if beyond(mid).is_empty():
            hi = mid
        else:
            lo = mid
    return hi * dbu, violations


def wide_space(metal, dbu, space_um, width_um, run_um, wide_exclude=None):
    """Kit-style wide-line space check: (smallest space beside a wide line
    within WINDOW_FACTOR x space_um, in um or inf; number of violations)."""
    half = round(width_um / 2 / dbu)
    base = metal - wide_exclude if wide_exclude is not None else metal
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return math.inf, 0
    min_run = round(run_um / dbu) + 1  # projection_limits(run + 0.001 um, nil)

    def sep(d_um):  # the kit's sep, plus wide-to-wide spaces that its shielding hides
        d = round(d_um / dbu)
        pairs = metal.separation_check(wide, d, False, db.Metrics.Euclidian, None, min_run, None)
        return pairs + wide.space_check(d, False, db.Metrics.Euclidian, None, min_run, None)

    found = sep(WINDOW_FACTOR * space_um)
    smallest = min((ep.distance() for ep in found.each()), default=None)
    errors = sep(space_um)
    count = errors.polygons(1).merged().count() if not errors.is_empty() else 0
    return (math.inf if smallest is None else smallest * dbu), count


def check(path, cell_name=None):
    """Run all rules; return (list of (name, value), passed)."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    get = lambda ld: shapes(layout, cell, ld)
    activ = get(ACTIV)
    if activ.is_empty():
        raise RuleError(f"cell {cell.name!r} has no Activ ({ACTIV[0]}/{ACTIV[1]}): LU.b cannot run")
    if get(METAL_RULES[0][2]).is_empty():
        raise RuleError(f"cell {cell.name!r} has no Metal1 (8/0): the metal rules cannot run")
    worst, lu_viol = lu_b(activ, get(PSD), get(NSD_BLOCK), get(NWELL), get(PWELL_BLOCK), dbu)
    figures = [("lu_b_worst_um", worst), ("lu_b_violations", lu_viol)]
    ok = lu_viol == 0
    ind = get(IND)
    for prefix, _rule, ld, space, width, run in METAL_RULES:
        smallest, count = wide_space(get(ld), dbu, space, width, run,
                                     ind if prefix == "tm2_br" else None)
        figures += [(f"{prefix}_min_space_um", smallest), (f"{prefix}_violations", count)]
        ok = ok and count == 0
    return figures, ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = ap.parse_args(argv)
    try:
        figures, ok = check(args.gds, args.cell)
    except RuleError as exc:
        print(f"rules.py: {exc}", file=sys.stderr)
        print("RULES FAIL")
        return 2
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print("RULES PASS" if ok else "RULES FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
