"""habiq_core layout (IHP SG13G2), drawn with klayout.db.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core.py OUT.gds
(`make gds`). Every device is one of the kit's PCells (library SG13_dev),
placed one at a time; the wiring is explicit rectangles on Metal1..Metal5,
TopMetal1 (the MIM top plates) and TopMetal2 (the TP, TN and VDD pads) with
the vias drawn here. Schematic: cells/habiq_core.sp.

Floorplan, bottom to top (x = 0 is the pair's axis):
  VDD bar (Metal5) | decap, two halves of three row pairs (thin-oxide MOS
  capacitors between ptap strips: the Ca pair at the bottom, the two Cb
  pairs above it, Rb at each outer end), the port lines VT, IOUT, VC going
  down between the halves | VSS bar (Metal5) | VSS rail (ptap) | tail array
  D T1 T2 O T3 T4 D (tail units under cascodes, the readout stack O in the
  middle) | pair row D A B B A D (XM1 = A, XM2 = B)
  | ptap strip, TN and TP lines (Metal4) | tank MIMs XCT2 (left) and XCT1
  (right), point-symmetric | rhigh XRBP (left), XRBN (right), VB between them
  | main rectifier row (n-well at PKM) | replica rectifier row (n-well at PKR)
  | current sources (n-well at VDD).
  Left and right columns, mirror images: XCCP / XCCN beside the tail and
  pair, hold caps (main left, replica right) beside the rectifier rows.
  A TopMetal2 spine at x = 0 joins the VDD bar to the current sources; TP
  and TN go up to TopMetal2 pads at their lines' ends.
Computed from the size constants below (with Activ widths and MIM top-plate
insets read from the PCells): every device position, the rows' widths and
heights, the buses, lines, straps and spines, the MIM placements and so the
outline. Fixed: the gaps and widths named below and the small clearances
written in place (um).
"""
import sys

from draw import (Mos, bar_tap, box, label, mim, new, pcell, place, ptap, ntap,
                  shapes_of, stack, um, via_fill, width, write)

# ---- device sizes, equal to cells/habiq_core.sp (um) ----
DEC_W, DEC_L, DEC_NG = 7, 2, 28          # finger width, L, fingers of one decap row (XCA*, XCB*)
RB_SW, RB_SL = 5, 4.4                    # XRB1, XRB2 (rsil)
PAIR_W, PAIR_L, PAIR_NG = 240, 0.13, 48  # XM1, XM2; each drawn as two halves (ABBA)
TAIL_W, TAIL_L, TAIL_NG = 64, 0.5, 8     # XMT1..4 and XMO (habiq_mirror)
CASC_W, CASC_L, CASC_NG = 48, 0.13, 8    # XMC1..4 and XMOC (habiq_mirror)
RECT_W, RECT_L, RECT_NG = 240, 0.2, 48   # XMR1, XMR2 of XRM and XRR; two halves each (ABBA)
SRC_W, SRC_L, SRC_N = 5, 2, 5            # XMS1..5 of each rectifier (ng=1)
HOLD_S = 40.8                            # XCH side, one per rectifier
COUP_S = 46.2                            # XCCP, XCCN side
TANK_S = 8.6                             # XCT1, XCT2 side
RB_W, RB_L = 0.5, 7.75                   # XRBP, XRBN (rhigh)
DUMMY_NG = 2                             # fingers of each dummy transistor

# ---- fixed gaps and widths (um) ----
GAP_T = 1.5     # between tail-array columns
GAP_P = 1.2     # between pair halves
GAP_R = 1.0     # between rectifier halves
GAP_S = 1.0     # between current-source columns
LINE_W = 1.5    # TP / TN lines (Metal4)
GLINE_W = 0.8   # rectifier gate lines (Metal4)
GAP_CAP = 2.4   # between the two tank MIMs
SIDE = 3.0      # between the centre column and the side MIMs
X_DG = 7.0      # inner edge of each decap half (the port lines run between)

for n in (PAIR_NG, RECT_NG):
    assert n % 2 == 0, 'pair and rectifier devices are drawn as two equal halves'

new('habiq_core')


# =====================================================================
# Tail array: columns D T1 T2 O T3 T4 D (tail unit below, cascode above)
# =====================================================================
RAIL_Y = -2.6                       # bottom of the VSS rail (ptap)
TF, CF = TAIL_W / TAIL_NG, CASC_W / CASC_NG           # finger widths
tw, cw = width('nmos', TAIL_W, TAIL_L, TAIL_NG), width('nmos', CASC_W, CASC_L, CASC_NG)
dtw = width('nmos', TF * DUMMY_NG, TAIL_L, DUMMY_NG)
dcw = width('nmos', CF * DUMMY_NG, CASC_L, DUMMY_NG)
pitch_t = max(tw, cw) + GAP_T
y_link = TF + 0.30                  # Metal1 bar joining tail drains to cascode sources
y_c0 = TF + 0.90                    # cascode Activ bottom
y_ctop = y_c0 + CF                  # cascode Activ top
cols = []
names_t = ['T1', 'T2', 'O', 'T3', 'T4']
for k, nm in enumerate(names_t):
    xc = (k - 2) * pitch_t
    t = Mos('nmos', TAIL_W, TAIL_L, TAIL_NG, xc - tw / 2, 0)
    c = Mos('nmos', CASC_W, CASC_L, CASC_NG, xc - cw / 2, y_c0)
    cols.append((nm, xc, t, c))
xd_t = 2 * pitch_t + max(tw, cw) / 2 + GAP_T + max(dtw, dcw) / 2
dcols = []
for sgn in (-1, 1):
    xc = sgn * xd_t
    t = Mos('nmos', TF * DUMMY_NG, TAIL_L, DUMMY_NG, xc - dtw / 2, 0)
    c = Mos('nmos', CF * DUMMY_NG, CASC_L, DUMMY_NG, xc - dcw / 2, y_c0)
    dcols.append((xc, t, c))

for nm, xc, t, c in cols:
    t.extend(1, TF, y_link)                        # tail drains up to the link bar
    c.extend(0, y_link + 0.30, y_c0)               # cascode sources down to it
    box('m1', min(t.strips[0], c.strips[0]) - 0.08, y_link,
        max(t.strips[-1], c.strips[-1]) + 0.08, y_link + 0.30)
    t.sd_vias(0, 0.6, TF - 0.6)                    # sources to the VSS bus
    c.sd_vias(1, y_c0 + 0.5, y_ctop - 0.5)         # drains to CS (IOUT for O)
    box('m2', c.x0, y_c0 + 0.44, c.x1, y_ctop - 0.44)
    t.gate_bar('bot')
    c.gate_bar('top')
vt_bar = box('m1', cols[0][2].gates[0][0], -0.46, cols[-1][2].gates[-1][1], -0.20)
vc_bar = box('m1', cols[0][3].gates[0][0], y_ctop + 0.20, cols[-1][3].gates[-1][1], y_ctop + 0.46)
# tail sources: one Metal2 bus over the five units; every unit, the readout
# unit O as each tail unit, goes up from it to the VSS plane (Metal5, drawn
# with the VSS bar below) by its own two equal via stacks at xc -/+ STRAP_DX,
# so each unit sees the same return; the plane's drop along the array is
# nearly linear and cancels about the centre, where O sits
box('m2', cols[0][2].x0, 0.54, cols[-1][2].x1, TF - 0.54)
STRAP_DX = 2.2
for nm, xc, t, c in cols:
    for sx in (-1, 1):
        stack(xc + sx * STRAP_DX - 0.8, 0.54, xc + sx * STRAP_DX + 0.8, TF - 0.54, 'm2', 'm5')

# the four tail units' drains are one node (DT): a Metal2 line along the link
# bars, joined to each tail column's bar by a via and passing over the
# readout column's (IOUT's unit keeps its own node)
tails = [(xc, t, c) for nm, xc, t, c in cols if nm != 'O']
box('m2', tails[0][1].strips[0] - 0.08, y_link - 0.05, tails[-1][1].strips[-1] + 0.08, y_link + 0.35)
for xc, t, c in tails:
    via_fill('v1', xc - 1.0, y_link + 0.055, xc + 1.0, y_link + 0.245)

for xc, t, c in dcols:                             # dummies: every terminal on VSS
    t.extend(None, TF, y_link)
    c.extend(None, y_link + 0.30, y_c0)
    box('m1', min(t.x0, c.x0), y_link, max(t.x1, c.x1), y_link + 0.30)
    t.gate_bar('bot')
    c.gate_bar('top')
    box('m1', t.x0, RAIL_Y + 0.5, t.x1, 0.25)      # gate and strips to the rail
    box('m1', c.x0, y_ctop - 0.25, c.x1, y_ctop + 0.46)

X_T = xd_t + max(dtw, dcw) / 2                      # half width of the tail array
y_cs = y_ctop + 1.0                                 # CS bar (Metal3) above the cascodes
for nm, xc, t, c in cols:
    if nm != 'O':
        box('m3', xc - 0.8, y_c0 + 0.44, xc + 0.8, y_cs + 1.2)
        via_fill('v2', xc - 0.74, y_c0 + 0.5, xc + 0.74, y_ctop - 0.5)

# =====================================================================
# Cross-coupled pair: D A1 B1 B2 A2 D, each half W/2 with NG/2 fingers
# =====================================================================
PF = PAIR_W / PAIR_NG
hw = width('nmos', PAIR_W / 2, PAIR_L, PAIR_NG // 2)
dpw = width('nmos', PF * DUMMY_NG, PAIR_L, DUMMY_NG)
py0 = y_cs + 1.2 + 1.2
py1 = py0 + PF
xs_p = {'B1': -GAP_P / 2 - hw, 'B2': GAP_P / 2, 'A1': -1.5 * GAP_P - 2 * hw, 'A2': 1.5 * GAP_P + hw}
halves = {k: Mos('nmos', PAIR_W / 2, PAIR_L, PAIR_NG // 2, x, py0) for k, x in xs_p.items()}
dl = Mos('nmos', PF * DUMMY_NG, PAIR_L, DUMMY_NG, xs_p['A1'] - GAP_P - dpw, py0)
dr = Mos('nmos', PF * DUMMY_NG, PAIR_L, DUMMY_NG, xs_p['A2'] + hw + GAP_P, py0)
ys_s = (py0 + 0.3, py0 + PF / 2 - 0.3)      # source (CS) bus
ys_d = (py0 + PF / 2 + 0.3, py0 + PF - 0.3)  # drain buses
y_ptp = py1 + 0.9                             # ptap strip above the pair
y_tn = y_ptp + 0.78 + 0.8                     # TN line (Metal4)
y_tp = y_tn + LINE_W + 0.6                    # TP line (Metal4)
NET_P = {'A': ('TP', 'TN'), 'B': ('TN', 'TP')}  # (drain, gate)
line_y = {'TN': y_tn, 'TP': y_tp}
for k, h in halves.items():
    h.sd_vias(0, *ys_s)
    h.sd_vias(1, *ys_d)
    box('m2', h.x0, ys_d[0] - 0.06, h.x1, ys_d[1] + 0.06)
    bar = h.gate_bar('top')
    d_net, g_net = NET_P[k[0]]
    sgn = -1 if h.xc < 0 else 1                # mirror images about x = 0
    xd, xg = h.xc - sgn * 1.4, h.xc + sgn * 1.4
    yd = line_y[d_net]
    box('m3', xd - 0.6, ys_d[0] - 0.06, xd + 0.6, yd + LINE_W)
    via_fill('v2', xd - 0.54, ys_d[0], xd + 0.54, ys_d[1])
    via_fill('v3', xd - 0.54, yd + 0.06, xd + 0.54, yd + LINE_W - 0.06)
    yg = line_y[g_net]
    bar_tap(xg, bar, 'm3', w=1.2)
    box('m3', xg - 0.6, bar[1], xg + 0.6, yg + LINE_W)
    via_fill('v3', xg - 0.54, yg + 0.06, xg + 0.54, yg + LINE_W - 0.06)
    # source bus from the CS bar below
    box('m3', h.xc - 1.0, y_cs, h.xc + 1.0, ys_s[1] + 0.06)
    via_fill('v2', h.xc - 0.94, ys_s[0], h.xc + 0.94, ys_s[1])
box('m2', halves['A1'].x0, ys_s[0] - 0.06, halves['A2'].x1, ys_s[1] + 0.06)
x_cs = max(cols[-1][1] + 0.8, halves['A2'].xc + 1.0)   # CS bar (Metal3) reaches every strap
box('m3', -x_cs, y_cs, x_cs, y_cs + 1.2)
for d in (dl, dr):                              # dummies: strips and gate to the ptap strip
    d.gate_bar('top')
    box('m1', d.x0, py1 - 0.25, d.x1, y_ptp + 0.4)
x_line = halves['A2'].x1
box('m4', -x_line, y_tn, x_line, y_tn + LINE_W)
box('m4', -x_line, y_tp, x_line, y_tp + LINE_W)

# substrate ties: the rail below the tail, a strip above the pair, and the
# two sides joining them (every N+ Activ here is within 20 um of a tie)
X_PT = max(X_T, dr.x1) + 1.2                     # inner edge of the side ptaps
ptap(-X_PT - 0.78, RAIL_Y, 2 * X_PT + 1.56, 1.0)
ptap(-X_PT - 0.78, y_ptp, 2 * X_PT + 1.56, 0.78)
for xp in (-X_PT - 0.78, X_PT):                  # sides, apart from the strips, Metal1 joins
    ptap(xp, RAIL_Y + 1.5, 0.78, y_ptp - RAIL_Y - 2.0)
    box('m1', xp, RAIL_Y + 0.5, xp + 0.78, y_ptp + 0.3)

# the rail under the VSS plane: the same pair of stacks under every unit,
# one under each dummy
for nm, xc, t, c in cols:
    for sx in (-1, 1):
        stack(xc + sx * STRAP_DX - 0.8, RAIL_Y + 0.1, xc + sx * STRAP_DX + 0.8, RAIL_Y + 0.9, 'm1', 'm5')
for xc, t, c in dcols:
    stack(xc - 0.8, RAIL_Y + 0.1, xc + 0.8, RAIL_Y + 0.9, 'm1', 'm5')

# ---- decap rows (XCA*, XCB*) below the rail: each half three row pairs;
# a pair is a ptap strip, row A (gates at its bottom), the shared gate bar,
# row B (gates at its top), the next ptap strip; sources and drains of each
# row go to the ptap beside it in Metal1 ----
PP = 3.8 + 2 * DEC_W                        # pitch of the row pairs
yP = [RAIL_Y - 3.0 - k * PP for k in range(4)]   # bottoms of the four ptap strips
yA = [y - 0.6 for y in yP[:3]]              # row A Activ tops
yB = [y - DEC_W - 1.6 for y in yA]          # row B Activ tops
y_bot = yP[3] - 1.0                         # bottom edge of the core (VDD bar)
y_vss0, y_vss1 = yA[0] - 4.0, RAIL_Y - 1.8  # VSS bar (Metal5)
y_vdd1 = yB[2] - DEC_W + 4.0                # top of the VDD bar (Metal5)

# ports down between the decap halves: jogs at y_j to x = -/+ pitch_t/2
y_j = RAIL_Y - 1.0
X_VTO, X_VCO = -pitch_t / 2, pitch_t / 2
# IOUT: the readout cascode's drain bus down to the bottom edge (Metal4)
box('m4', -0.8, y_bot, 0.8, y_ctop - 0.44)
via_fill('v2', -0.74, y_c0 + 0.5, 0.74, y_ctop - 0.5)
box('m3', -0.8, y_c0 + 0.44, 0.8, y_ctop - 0.44)
via_fill('v3', -0.74, y_c0 + 0.5, 0.74, y_ctop - 0.5)
label('IOUT', 'm4', -0.8, y_bot, 0.8, y_bot + 0.8)
# VT: tail gate bar down to the bottom edge (Metal2), between T2 and O
x_vt = -pitch_t / 2
bar_tap(x_vt, vt_bar, 'm2', w=0.6)
box('m2', x_vt - 0.3, y_j, x_vt + 0.3, vt_bar[3])
box('m2', min(x_vt, X_VTO) - 0.3, y_j, max(x_vt, X_VTO) + 0.3, y_j + 0.6)
box('m2', X_VTO - 0.3, y_bot, X_VTO + 0.3, y_j + 0.6)
label('VT', 'm2', X_VTO - 0.3, y_bot, X_VTO + 0.3, y_bot + 0.8)
# VC: cascode gate bar down to the bottom edge (Metal3), between T1 and T2
x_vc = -1.5 * pitch_t
bar_tap(x_vc, vc_bar, 'm3', w=0.6)
box('m3', x_vc - 0.3, y_j, x_vc + 0.3, vc_bar[3])
box('m3', min(x_vc, X_VCO) - 0.3, y_j, max(x_vc, X_VCO) + 0.3, y_j + 0.6)
box('m3', X_VCO - 0.3, y_bot, X_VCO + 0.3, y_j + 0.6)
label('VC', 'm3', X_VCO - 0.3, y_bot, X_VCO + 0.3, y_bot + 0.8)

dw = width('nmos', DEC_W * DEC_NG, DEC_L, DEC_NG)   # width of a decap row
p_s = (dw - 1.0) / 6                                # strap pitch: six VSS and six gate straps a half
for sx in (-1, 1):
    x0 = X_DG if sx > 0 else -X_DG - dw             # the half's left edge
    for y in yP:
        ptap(x0, y, dw, 1.0)
    planes = []
    for k in range(3):
        a = Mos('nmos', DEC_W * DEC_NG, DEC_L, DEC_NG, x0, yA[k] - DEC_W)
        b = Mos('nmos', DEC_W * DEC_NG, DEC_L, DEC_NG, x0, yB[k] - DEC_W)
        a.gate_bar('bot')
        b.gate_bar('top')
        gx0, gx1 = a.gates[0][0], a.gates[-1][1]
        box('poly', gx0, a.y0 - 1.5, gx1, a.y0 - 0.1)     # the shared gate bar
        box('m1', gx0, a.y0 - 1.4, gx1, a.y0 - 0.2)
        via_fill('v1', gx0 + 0.1, a.y0 - 1.34, gx1 - 0.1, a.y0 - 0.26)
        box('m1', a.x0, a.y1 - 0.25, a.x1, yP[k] + 0.5)   # sources and drains to the ptaps
        box('m1', b.x0, yP[k + 1] + 0.5, b.x1, b.y0 + 0.25)
        planes.append(box('m2', a.x0, b.y0, a.x1, a.y1))  # the pair's gate plane (Metal2)
    for j in range(6):
        xs = x0 + 0.5 + p_s * (j + 0.25) if sx > 0 else x0 + dw - 0.5 - p_s * (j + 0.25)
        xg = xs + sx * p_s / 2
        # VSS strap: every ptap strip up to the VSS bar (Metal3)
        box('m3', xs - 1.5, yP[3], xs + 1.5, yP[0] + 1.0)
        for y in yP:
            stack(xs - 1.5, y, xs + 1.5, y + 1.0, 'm1', 'm3')
        stack(xs - 1.5, y_vss0, xs + 1.5, yP[0] + 1.0, 'm3', 'm5')
        # gate strap: pairs 0 and 1 (Cb, DB) joined in Metal3; pair 2 (Ca)
        # up to the VDD bar
        box('m3', xg - 1.0, planes[1][1] + 0.5, xg + 1.0, planes[0][3] - 0.5)
        for k in (0, 1):
            via_fill('v2', xg - 0.94, planes[k][1] + 0.56, xg + 0.94, planes[k][3] - 0.56)
        stack(xg - 1.0, planes[2][1], xg + 1.0, y_vdd1 - 0.2, 'm2', 'm5')
    # Rb at the half's outer end: DB (pair 1's plane) to VDD (pair 2's plane)
    xr0 = x0 + dw + 1.5 if sx > 0 else x0 - 1.5 - RB_SW
    yr = yP[2] + 0.5 - RB_SL / 2                     # the body centred on the ptap strip
    place(pcell('rsil', w=um(RB_SW), l=um(RB_SL), b='0'), xr0, yr)
    xe0, xe1 = (x0 + dw - 0.5, xr0 + RB_SW + 0.2) if sx > 0 else (xr0 - 0.2, x0 + 0.5)
    box('m2', xe0, yr + RB_SL - 0.2, xe1, planes[1][1] + 3.0)
    box('m2', xe0, planes[2][3] - 3.0, xe1, yr + 0.2)
    stack(xr0 + 0.02, yr + RB_SL + 0.07, xr0 + RB_SW - 0.02, yr + RB_SL + 0.33, 'm1', 'm2', iy=0.03)
    stack(xr0 + 0.02, yr - 0.33, xr0 + RB_SW - 0.02, yr - 0.07, 'm1', 'm2', iy=0.03)

# =====================================================================
# Tank MIMs: XCT2 (left, PLUS = TN) and XCT1 (right, PLUS = TP); each
# top plate crosses to the other's bottom plate, the two point-symmetric
# =====================================================================
S = TANK_S
yc0 = y_tp + LINE_W + 1.0
xct2, t2 = mim(S, -GAP_CAP / 2 - S, yc0)
xct1, t1 = mim(S, GAP_CAP / 2, yc0)
# a strap runs 0.6 from the other MIM and 1.64 from its top plate
sy1 = max(yc0 + S + 0.6, t1[3] + 1.64) + 0.1
sy2 = sy1 + 2.0


def rot(y):                                 # half turn about the tank's centre
    return 2 * yc0 + S - y


y_ext_top = sy2 + 0.2
# bottom plates (Metal5): down over both lines; XCT1's reaches up under the
# strap from XCT2, XCT2's reaches down under the strap from XCT1
box('m5', xct2[0] - 0.6, y_tn - 0.2, xct2[2] + 0.6, yc0 + S + 0.6)
box('m5', xct1[0] - 0.6, y_tn - 0.2, xct1[2] + 0.6, y_ext_top)
assert rot(y_ext_top) >= y_tn - 0.2 - 1e-6
for x1, x2, y in ((xct2[0] - 0.5, xct2[2] + 0.5, y_tp), (xct1[0] - 0.5, xct1[2] + 0.5, y_tn)):
    via_fill('v4', x1, y + 0.06, x2, y + LINE_W - 0.06)
# straps (TopMetal1)
box('tm1', t2[0], t2[3] - 1.0, t2[2], sy2)
box('tm1', t2[0], sy1, t1[2], sy2)
via_fill('tv1', t1[0], sy1 + 0.42, t1[2] - 0.42, sy2 - 0.42)
box('tm1', t1[0], t1[1] + 1.0, t1[2], rot(sy2))
box('tm1', t2[0], rot(sy2), t1[2], rot(sy1))
via_fill('tv1', t2[0] + 0.42, rot(sy2) + 0.42, t2[2], rot(sy1) - 0.42)
# TP (left) and TN (right): each line's end up to a TopMetal2 pad (Via4,
# the side's Metal5 plate, TopVia1, TopMetal1, TopVia2), mirror images
for net, sx, yl in (('TP', -1, y_tp), ('TN', 1, y_tn)):
    xa, xb = sorted((sx * (x_line - 3.0), sx * (x_line + 1.0)))
    xi, xo = sorted((sx * (x_line - 2.94), sx * (x_line - 0.06)))
    via_fill('v4', xi, yl + 0.06, xo, yl + LINE_W - 0.06)
    stack(xa, y_tn - 0.2, xb, y_tp + LINE_W + 0.2, 'm5', 'tm2')
    label(net, 'tm2', xa, y_tn - 0.2, xb, y_tp + LINE_W + 0.2)

# =====================================================================
# Gate-bias resistors: XRBP (left) and XRBN (right), mirror images, VB
# at their inner ends, GP and GN at their outer ends
# =====================================================================
y_rb = y_ext_top + 1.2                    # bottom of the resistor bodies
XR_IN = 1.0                               # inner end of each body from x = 0
rb = pcell('rhigh', w=um(RB_W), l=um(RB_L), b='0')
place(rb, -XR_IN, y_rb, rot=1)            # body from -XR_IN - RB_L to -XR_IN
place(rb, XR_IN, y_rb + RB_W, rot=3)      # body from XR_IN to XR_IN + RB_L
head = (y_rb + 0.02, y_rb + RB_W - 0.02)  # the heads' Metal1, rotated
x_rbo = XR_IN + RB_L + 0.28               # centre of each outer head

# =====================================================================
# Rectifier rows: main (n-well at PKM), replica (n-well at PKR) above it,
# the same drawing moved up; D A1 B1 B2 A2 D, A = XMR1 (G1), B = XMR2 (G2)
# =====================================================================
RF = RECT_W / RECT_NG
rw = width('pmos', RECT_W / 2, RECT_L, RECT_NG // 2)
drw = width('pmos', RF * DUMMY_NG, RECT_L, DUMMY_NG)
xs_r = {'B1': -GAP_R / 2 - rw, 'B2': GAP_R / 2, 'A1': -1.5 * GAP_R - 2 * rw, 'A2': 1.5 * GAP_R + rw}
X_R = xs_r['A2'] + rw + GAP_R + drw       # half width of a row
X_PK = X_R + 1.5                          # PKM (left) and PKR (right) spines, Metal3
X_VSS = X_R + 5.0                         # VSS spines, Metal3
x_cc = X_PT + 0.78 + SIDE + 0.6                     # inner MIM edge of XCCP / XCCN
_c = pcell('cmim', w=um(COUP_S), l=um(COUP_S))
CC_IN = shapes_of(_c, 'tm1')[0].left - shapes_of(_c, 'mim')[0].left   # top plate inset
X_GL = x_cc + CC_IN + 1.2                 # GP / GN come down here from the coupling caps
assert X_GL - 1.2 > X_PK + 0.6
# main row: lower gate line (G1), above the resistors and clear of the coupling caps' plates
gl1 = max(y_rb + RB_W + 1.2, RAIL_Y + COUP_S + 0.6 + 1.2)
ROW_P = RF + 5.6                          # pitch of the two rows
ry_m = gl1 + 2.2 + 1.2                    # main row Activ bottom
assert x_rbo + 0.6 < X_R


def rect_row(ry, side):
    """One rectifier row at Activ bottom ry; its OUT leaves left (side -1) or right (+1)."""
    la, lb = ry - 3.4, ry - 3.4 + GLINE_W + 0.6     # G1 and G2 lines (Metal4)
    hs = {k: Mos('pmos', RECT_W / 2, RECT_L, RECT_NG // 2, x, ry) for k, x in xs_r.items()}
    ds = [Mos('pmos', RF * DUMMY_NG, RECT_L, DUMMY_NG, -X_R, ry),
          Mos('pmos', RF * DUMMY_NG, RECT_L, DUMMY_NG, X_R - drw, ry)]
    yv = (ry + 0.3, ry + RF / 2 - 0.3)              # VSS bus (drains)
    yo = (ry + RF / 2 + 0.3, ry + RF - 0.3)         # OUT bus (sources, bulk)
    for k, h in hs.items():
        h.sd_vias(1, *yv)
        h.sd_vias(0, *yo)
        bar = h.gate_bar('bot')
        yl = la if k[0] == 'A' else lb
        bar_tap(h.xc, bar, 'm3', w=1.2)
        box('m3', h.xc - 0.6, yl, h.xc + 0.6, bar[3])
        via_fill('v3', h.xc - 0.54, yl + 0.06, h.xc + 0.54, yl + GLINE_W - 0.06)
    for d in ds:                                      # dummies: every terminal on OUT
        d.sd_vias(None, *yo)
        d.gate_bar('bot')
        box('m1', d.x0, ry - 0.46, d.x1, ry + 0.25)
    yt = ry + RF + 0.9                                # n-well tap strip
    ntap(-X_R, yt, 2 * X_R, 1.0)
    via_fill('v1', -X_R + 0.4, yt + 0.15, X_R - 0.4, yt + 0.85)
    box('nwell', -X_R - 0.6, ry - 0.8, X_R + 0.6, yt + 1.4)
    box('m2', -X_VSS - 1.0, yv[0] - 0.06, X_VSS + 1.0, yv[1] + 0.06)
    for sx in (-1, 1):
        via_fill('v2', sx * X_VSS - 0.94, yv[0], sx * X_VSS + 0.94, yv[1])
    xo = side * (X_PK + 0.6)
    box('m2', min(-X_R, xo), yo[0] - 0.06, max(X_R, xo), yt + 1.0)
    via_fill('v2', side * X_PK - 0.54, yo[0], side * X_PK + 0.54, yo[1])
    box('m4', -X_GL - 1.2, la, X_R, la + GLINE_W)
    box('m4', -X_R, lb, X_GL + 1.2, lb + GLINE_W)
    return la, lb, yo


la_m, lb_m, yo_m = rect_row(ry_m, -1)   # G1 = GP, G2 = GN, OUT = PKM
ry_r = ry_m + ROW_P
la_r, lb_r, yo_r = rect_row(ry_r, 1)    # G1 = VRP, G2 = VRN, OUT = PKR
assert abs(la_m - gl1) < 1e-6
# resistor outer heads to GP (lower line) and GN (upper line), Metal3
for sx, yl in ((-1, la_m), (1, lb_m)):
    x = sx * x_rbo
    stack(x - 0.6, head[0], x + 0.6, head[1], 'm1', 'm3', iy=0.05)
    box('m3', x - 0.6, head[0], x + 0.6, yl + GLINE_W)
    via_fill('v3', x - 0.54, yl + 0.06, x + 0.54, yl + GLINE_W - 0.06)

# =====================================================================
# Current sources: n-well at VDD, two rows of SRC_N, checkerboard (row a
# M R M R M, row b R M R M R: each rectifier gets SRC_N, both centred on
# x = 0), a dummy at each row end; row a's gates on top, row b's below,
# one PB bar between them
# =====================================================================
sw = width('pmos', SRC_W, SRC_L, 1)
pitch_s = sw + GAP_S
ya = ry_r + RF + 7.6
yb = ya + SRC_W + 1.2
X_S = (SRC_N + 1) / 2 * pitch_s + sw / 2           # half width of the array
bands = {'a': {'VDD': (ya + 0.3, ya + 1.5), 'PKM': (ya + 1.9, ya + 3.1), 'PKR': (ya + 3.5, ya + 4.7)},
         'b': {'PKR': (yb + 0.3, yb + 1.5), 'PKM': (yb + 1.9, yb + 3.1), 'VDD': (yb + 3.5, yb + 4.7)}}
for row, y in (('a', ya), ('b', yb)):
    units = []
    for k in range(-1, SRC_N + 1):
        m = Mos('pmos', SRC_W, SRC_L, 1, (k - (SRC_N - 1) / 2) * pitch_s - sw / 2, y)
        bar = m.gate_bar('top' if row == 'a' else 'bot')
        if k in (-1, SRC_N):                         # dummy: all on VDD
            m.sd_vias(None, *bands[row]['VDD'])
            if row == 'a':
                box('m1', m.x0, m.y1 - 0.25, m.x1, bar[3])
            else:
                box('m1', m.x0, bar[1], m.x1, m.y0 + 0.25)
            continue
        units.append(bar)
        net = 'PKM' if (k % 2 == 0) == (row == 'a') else 'PKR'
        cx0, cx1 = m.strips                          # source (VDD), drain
        for cx, band in ((cx0, bands[row]['VDD']), (cx1, bands[row][net])):
            box('m1', cx - 0.105, band[0] - 0.05, cx + 0.105, band[1] + 0.05)
            via_fill('v1', cx - 0.095, band[0], cx + 0.095, band[1])
box('m1', units[0][0], ya + SRC_W + 0.20, units[-1][2], yb - 0.20)
yt_lo, yt_hi = ya - 1.9, yb + SRC_W + 0.9          # n-well taps below and above
for yt in (yt_lo, yt_hi):
    ntap(-X_S, yt, 2 * X_S, 1.0)
    via_fill('v1', -X_S + 0.4, yt + 0.15, X_S - 0.4, yt + 0.85)
box('nwell', -X_S - 0.6, yt_lo - 0.4, X_S + 0.6, yt_hi + 1.4)
X_VDD = X_S + 1.2                                   # VDD straps (Metal3) at both ends
box('m2', -X_VDD - 0.6, yt_lo, X_VDD + 0.6, bands['a']['VDD'][1] + 0.06)
box('m2', -X_VDD - 0.6, bands['b']['VDD'][0] - 0.06, X_VDD + 0.6, yt_hi + 1.0)
for sx in (-1, 1):
    x = sx * X_VDD
    box('m3', x - 0.6, yt_lo, x + 0.6, yt_hi + 1.0)
    for yy in (bands['a']['VDD'], bands['b']['VDD']):
        via_fill('v2', x - 0.54, yy[0], x + 0.54, yy[1])
for net, sx in (('PKM', -1), ('PKR', 1)):
    for row in 'ab':
        yy = bands[row][net]
        box('m2', min(sx * (X_PK + 0.6), -X_S), yy[0] - 0.06, max(sx * (X_PK + 0.6), X_S), yy[1] + 0.06)
        via_fill('v2', sx * X_PK - 0.54, yy[0], sx * X_PK + 0.54, yy[1])
# PK spines (Metal3): current sources down to their row's OUT bus
box('m3', -X_PK - 0.6, yo_m[0] - 0.06, -X_PK + 0.6, bands['b']['PKM'][1] + 0.06)
box('m3', X_PK - 0.6, yo_r[0] - 0.06, X_PK + 0.6, bands['b']['PKR'][1] + 0.06)

# =====================================================================
# Side columns: coupling caps XCCP (left, PLUS = GP, MINUS = TP) and XCCN
# (right) beside the tail and pair; hold caps (main left, replica right)
# beside the rectifier rows; VSS spines between them and the rows
# =====================================================================
y_h0 = gl1 + 3.6                                    # hold caps' MIM bottom
x_h = X_R + 6.6                                     # inner MIM edge of the hold caps
y_top_vss = y_h0 + HOLD_S                           # top of the VSS spines
for sx in (-1, 1):
    _, tcc = mim(COUP_S, -x_cc - COUP_S if sx < 0 else x_cc, RAIL_Y)
    _, th = mim(HOLD_S, -x_h - HOLD_S if sx < 0 else x_h, y_h0)
    assert abs(abs(tcc[2] if sx < 0 else tcc[0]) - (x_cc + CC_IN)) < 1e-6
    # tank node: the tank MIM's bottom plate over to the coupling cap's
    box('m5', sx * (x_cc - 0.6 + 0.5), y_tn - 0.2, sx * (GAP_CAP / 2 + S), y_tp + LINE_W + 0.2)
    # coupling cap top plate up to the gate line's end (TopMetal1, TopVia1)
    xi = sx * (x_cc + CC_IN)                        # inner edge of its top plate
    box('tm1', xi, RAIL_Y + COUP_S - 1.0, xi + sx * 2.4, gl1 + 1.4)
    box('m5', sx * (X_GL - 1.2), gl1 - 0.6, sx * (X_GL + 1.2), gl1 + 2.2)
    via_fill('tv1', sx * X_GL - 0.78, gl1 - 0.18, sx * X_GL + 0.78, gl1 + 0.98)
    yl = la_m if sx < 0 else lb_m
    box('m4', sx * (X_GL - 1.2), yl, sx * (X_GL + 1.2), yl + GLINE_W)
    box('m4', sx * (X_GL - 1.2), gl1 - 0.6, sx * (X_GL + 1.2), gl1 + 2.2)
    via_fill('v4', sx * X_GL - 1.14, yl + 0.06, sx * X_GL + 1.14, yl + GLINE_W - 0.06)
    # VSS spine: ptap strip above the pair up to the hold cap's plate
    xv = sx * X_VSS
    box('m1', sx * (X_PT + 0.5), y_ptp + 0.09, xv + sx * 1.0, y_ptp + 0.69)
    stack(xv - 1.0, y_ptp + 0.09, xv + 1.0, y_ptp + 0.69, 'm1', 'm3')
    box('m3', xv - 1.0, y_ptp + 0.1, xv + 1.0, y_top_vss)
    box('m5', sx * (x_h - 0.6), y_top_vss - 5.0, sx * (X_VSS - 1.0), y_top_vss + 0.6)
    stack(xv - 1.0, y_top_vss - 5.0, xv + 1.0, y_top_vss, 'm3', 'm5')
    # hold node: the row's PK spine to the hold cap's top plate
    xp = sx * X_PK
    yo = yo_m if sx < 0 else yo_r
    yc = (yo[0] + yo[1]) / 2
    stack(xp - 1.2, yc - 1.2, xp + 1.2, yc + 1.2, 'm3', 'm5')
    box('tm1', th[2] if sx < 0 else th[0], yc - 1.2, xp - sx * 1.2, yc + 1.2)
    via_fill('tv1', min(xp + sx * 1.1, xp - sx * 0.78), yc - 0.78, max(xp + sx * 1.1, xp - sx * 0.78), yc + 0.78)

# =====================================================================
# VSS bar (Metal5) above the decap, joined to the VSS plane over the tail;
# VDD bar (Metal5) along the bottom edge; both reach the core's sides. A
# TopMetal2 spine at x = 0 takes VDD up to the current sources' plate.
# =====================================================================
X_E = x_cc + COUP_S + 0.6                     # half width of the core
box('m5', -X_E, y_vss0, X_E, y_vss1)
box('m5', -X_PT - 0.78, y_vss0, X_PT + 0.78, TF - 0.54)
box('m5', -X_E, y_bot, X_E, y_vdd1)
label('VSS', 'm5', X_E - 5.0, y_vss0, X_E, y_vss1)
label('VDD', 'm5', X_E - 5.0, y_bot, X_E, y_vdd1)
stack(-2.0, y_bot + 0.5, 2.0, y_vdd1 - 0.5, 'm5', 'tm2')
stack(-2.0, bands['b']['VDD'][0] - 0.06, 2.0, yt_hi + 1.0, 'm2', 'tm2')
box('tm2', -1.0, y_bot + 0.5, 1.0, yt_hi + 1.0)
# =====================================================================
# Ports at the core's edges, where the level above wires them: PKM and
# PKR up to the top edge (their spines, Metal3); VB (from the resistors'
# inner heads), VRP (down a step from its line's right end, clear of VRN),
# VRN (its line) and PB (from its bar's right end) out to the right edge
# (Metal4, under the replica's hold cap); IOUT, VT, VC, VDD and VSS as above
# =====================================================================
y_top = y_top_vss + 0.6                       # the top edge (the hold caps' VSS plates)
for net, sx in (('PKM', -1), ('PKR', 1)):
    box('m3', sx * X_PK - 0.6, bands['b'][net][1], sx * X_PK + 0.6, y_top)
    label(net, 'm3', sx * X_PK - 0.6, y_top - 1.0, sx * X_PK + 0.6, y_top)
box('m1', -XR_IN - 0.41, head[0], XR_IN + 0.41, head[1])   # the inner heads joined
stack(-0.6, head[0], 0.6, head[1], 'm1', 'm4')
box('m4', -0.6, head[0], X_E, head[1])
label('VB', 'm4', X_E - 1.0, head[0], X_E, head[1])
y_vrp = la_r - 4.0                            # VRP's step down, under the hold cap
box('m4', X_R - 0.8, y_vrp, X_R, la_r + GLINE_W)
box('m4', X_R - 0.8, y_vrp, X_E, y_vrp + GLINE_W)
label('VRP', 'm4', X_E - 1.0, y_vrp, X_E, y_vrp + GLINE_W)
box('m4', X_GL + 1.2, lb_r, X_E, lb_r + GLINE_W)
label('VRN', 'm4', X_E - 1.0, lb_r, X_E, lb_r + GLINE_W)
x_pb = units[-1][2] - 0.4                     # on the last unit's gate bar of row a
assert x_pb + 0.4 < X_VDD - 0.6 - 0.3
stack(x_pb - 0.4, ya + SRC_W + 0.20, x_pb + 0.4, ya + SRC_W + 0.46, 'm1', 'm4', iy=0.03)
box('m4', x_pb - 0.4, ya + SRC_W + 0.20, X_E, yb - 0.20)
label('PB', 'm4', X_E - 1.0, ya + SRC_W + 0.20, X_E, yb - 0.20)
write(sys.argv[1])
