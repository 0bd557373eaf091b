"""habiq_ea layout (IHP SG13G2), drawn with klayout.db.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/ea.py OUT.gds
Every device is one of the kit's PCells (library SG13_dev), placed one at a
time; the wiring is explicit rectangles on Metal1..Metal5 and TopMetal1 with
the vias drawn here. Schematic: cells/habiq_ea.sp.

Floorplan, bottom to top (x = 0 is the input pair's axis):
  VSS rail (ptap) | NB gate bar | bias-unit row D XM7C XMT XM7 D (XMT centred
  under the pair, the tail strap straight up from it) | ptap strip | input
  pair, a cross-coupled quad of two rows, A1 B1 over B2 A2 (XM1 = A, XM2 = B,
  each half 7 fingers of 2.5 um), a dummy at each row end | ptap strip |
  Metal4 lines INP, INN (full width, equal), d1, dm | n-well: mirror row
  D A B B A D (XM4 = A, XM3 = B, gate bar dm below), ntap strip, XM6 (left,
  gate bar d1 above) | enable and kick devices: PMOS (own n-well and ntap),
  XRZ, NMOS (ptap), drains to Metal3 lines below, gates to lines above |
  Miller MIMs XCC1 (left), XCC2 (right).
  Side ptap columns join the rail and the strips; OUT is a Metal5 spine on
  the left from XM7C up to the MIMs' bottom plates.
Inputs: INP and INN are two equal full-width Metal4 lines; each half of the
quad has its gate tap and drain strap at the mirror image of the other
side's, so the two inputs see the same wiring but for one line pitch (1.8 um
of Metal3) more on each INN tap.
Ports on the block's edges (for layout/top.py): INP and INN drop from their
lines to the bottom edge (Metal5, at -/+ X_DROP), NB (Metal4), ENB (Metal3)
and VDD (the Metal2 plate) reach the right edge, OUT (Metal5) the left edge,
VSS is the rail along the bottom edge.
Layers: Metal2 source/drain bands, Metal3 vertical straps, Metal4 long lines,
Metal5 the OUT spine and the MIM bottom plates, TopMetal1 the top plates (x).
"""
import sys

from draw import (Mos, bar_tap, box, label, mim, new, pcell, place, ptap, ntap,
                  shapes_of, stack, um, via_fill, width, write)

# ---- device sizes, equal to cells/habiq_ea.sp (um) ----
PAIR_W, PAIR_L, PAIR_NG = 35, 9, 14      # XM1, XM2; each drawn as two halves (cross quad)
LOAD_W, LOAD_L, LOAD_NG = 120, 2, 24     # XM3, XM4; each drawn as two halves (ABBA)
OUT_W, OUT_L, OUT_NG = 210, 1, 42        # XM6
TAIL_W, TAIL_L, TAIL_NG = 45, 2, 9       # XMT, fingers of the NB unit 5u/2u
SINK_W, SINK_L, SINK_NG = 110, 2, 22     # XM7
CASC_W, CASC_L, CASC_NG = 220, 1, 44     # XM7C
CC_S = 57.7                              # XCC1, XCC2 side
RZ_W, RZ_L = 1, 7.4                      # XRZ (rppd)
SMALL = [  # name, kind, w, l, drain net, gate net (source at VDD / VSS)
    ('XINP', 'pmos', 1, 0.13, 'enl', 'ENB'),
    ('XMPU', 'pmos', 4, 0.5, 'd1', 'enl'),
    ('XMKP', 'pmos', 0.15, 8, 'ks', 'ENB'),
    ('XINN', 'nmos', 0.5, 0.13, 'enl', 'ENB'),
    ('XMKE', 'nmos', 0.5, 0.13, 'ks', 'ENB'),
    ('XMEN', 'nmos', 5, 0.5, 'OUT', 'ENB'),
    ('XMKV', 'nmos', 8, 0.5, 'ks', 'OUT'),
    ('XMKD', 'nmos', 0.5, 0.5, 'd1', 'ks'),
]

# ---- fixed gaps and widths (um) ----
GAP = 1.2       # between transistors of a row
GAP_N = 1.5     # between the bias-unit devices
GAP_S = 2.0     # between the small devices
LINE_W = 1.0    # Metal4 lines
LINE_P = 1.8    # their pitch
SL_W, SL_P = 0.5, 0.9   # Metal3 lines of the small devices
GAP_C = 3.0     # between the two MIMs
X_OUT = -70.0   # OUT spine (Metal5)

for n in (PAIR_NG, LOAD_NG):
    assert n % 2 == 0, 'pair and mirror devices are drawn as two equal halves'

new('habiq_ea')


def bands(y, h):
    """Lower and upper source/drain bands of an Activ of height h at y."""
    return (y + 0.3, y + h / 2 - 0.3), (y + h / 2 + 0.3, y + h - 0.3)


def m2band(x1, x2, b):
    box('m2', x1, b[0] - 0.06, x2, b[1] + 0.06)


def strap(x, y1, y2, w=1.2):
    box('m3', x - w / 2, y1, x + w / 2, y2)


def v2(x, b, w=1.2):
    via_fill('v2', x - w / 2 + 0.06, b[0], x + w / 2 - 0.06, b[1])


def v3(x, y, h, w=1.2):
    via_fill('v3', x - w / 2 + 0.06, y + 0.06, x + w / 2 - 0.06, y + h - 0.06)


def gate_pad(m):
    """Poly pad, contact and Metal1 pad over the top end of a one-finger gate
    too short for gate_bar; returns the Metal1 pad."""
    g1, g2 = m.gates[0]
    gc, hw = (g1 + g2) / 2, max((g2 - g1) / 2, 0.21)
    box('poly', gc - hw, m.y1 + 0.10, gc + hw, m.y1 + 0.48)
    via_fill('cont', gc - 0.08, m.y1 + 0.21, gc + 0.08, m.y1 + 0.41)
    return box('m1', gc - hw, m.y1 + 0.20, gc + hw, m.y1 + 0.46)


# =====================================================================
# Bias-unit row: D XM7C XMT XM7 D on one NB gate bar; XMT centred at x = 0
# =====================================================================
RAIL_Y = -2.6
H = 5.0                                   # finger width of every device in the row
tw = width('nmos', TAIL_W, TAIL_L, TAIL_NG)
cw = width('nmos', CASC_W, CASC_L, CASC_NG)
xmt = Mos('nmos', TAIL_W, TAIL_L, TAIL_NG, -tw / 2, 0)
xm7c = Mos('nmos', CASC_W, CASC_L, CASC_NG, -tw / 2 - GAP_N - cw, 0)
xm7 = Mos('nmos', SINK_W, SINK_L, SINK_NG, tw / 2 + GAP_N, 0)
dn1 = Mos('nmos', H, CASC_L, 1, xm7c.x0 - GAP_N - width('nmos', H, CASC_L, 1), 0)
dn2 = Mos('nmos', H, TAIL_L, 1, xm7.x1 + GAP_N, 0)
bl, bh = bands(0, H)
xm7c.sd_vias(0, *bl)                      # OUT
xm7c.sd_vias(1, *bh)                      # m7
xmt.sd_vias(0, *bl)                       # VSS
xmt.sd_vias(1, *bh)                       # tail
xm7.sd_vias(0, *bl)                       # VSS
xm7.sd_vias(1, *bh)                       # m7
m2band(xm7c.x0, xm7c.x1, bl)
m2band(xmt.x0, xm7.x1, bl)
for m in (xm7c, xmt, xm7):
    m2band(m.x0, m.x1, bh)
    m.gate_bar('bot')
box('m1', xm7c.gates[0][0], -0.46, xm7.gates[-1][1], -0.20)
for d in (dn1, dn2):                      # dummies: every terminal on VSS
    d.gate_bar('bot')
    box('m1', d.x0, RAIL_Y + 0.5, d.x1, 0.25)
# m7: the cascode's source band to the sink's drain band over XMT (Metal4)
for x in (xm7c.x1 - 1.5, xm7.x0 + 1.5):
    stack(x - 0.8, bh[0] - 0.06, x + 0.8, bh[1] + 0.06, 'm2', 'm4')
box('m4', xm7c.x1 - 2.3, bh[0] - 0.06, xm7.x0 + 2.3, bh[1] + 0.06)
# VSS: the sources' band down to the rail across the NB bar (Metal2)
for x in (xmt.xc - 6, xmt.xc + 6, xm7.xc - 15, xm7.xc, xm7.xc + 15):
    box('m2', x - 0.5, RAIL_Y + 0.1, x + 0.5, bl[1] + 0.06)
    via_fill('v1', x - 0.44, RAIL_Y + 0.16, x + 0.44, RAIL_Y + 0.84)
# OUT: the cascode's drain band up the spine
stack(X_OUT - 1.0, bl[0] - 0.06, X_OUT + 1.0, bl[1] + 0.06, 'm2', 'm5')

# =====================================================================
# Input pair: cross-coupled quad, row a A1 B1, row b B2 A2, dummies at the
# row ends; row a's gate bars below it, row b's above
# =====================================================================
PF = PAIR_W / PAIR_NG
hw = width('nmos', PAIR_W / 2, PAIR_L, PAIR_NG // 2)
dw = width('nmos', PF, PAIR_L, 1)
y_p1 = H + 0.9                            # ptap strip under the pair
ya = y_p1 + 0.78 + 1.36                   # row a Activ bottom
yb = ya + PF + 1.2                        # row b Activ bottom
xl, xr = -GAP / 2 - hw, GAP / 2           # left and right halves
rows = {'a': (ya, 'bot', {'A1': xl, 'B1': xr}), 'b': (yb, 'top', {'B2': xl, 'A2': xr})}
bars, pbands = {}, {}
for r, (y, side, hs) in rows.items():
    s, d = bands(y, PF)
    pbands[r] = (s, d)
    for k, x in hs.items():
        h = Mos('nmos', PAIR_W / 2, PAIR_L, PAIR_NG // 2, x, y)
        h.sd_vias(0, *s)                  # tail
        h.sd_vias(1, *d)                  # drain
        m2band(h.x0, h.x1, d)
        bars[k] = h.gate_bar(side)
    m2band(xl, xr + hw, s)
    for x in (xl - GAP - dw, xr + hw + GAP):
        dum = Mos('nmos', PF, PAIR_L, 1, x, y)   # every terminal on VSS
        dum.gate_bar(side)
        if side == 'bot':
            box('m1', dum.x0, y_p1 + 0.4, dum.x1, y + 0.25)
        else:
            box('m1', dum.x0, y + PF - 0.25, dum.x1, y + PF + 1.3)
X_P = xr + hw + GAP + dw                  # half width of the pair rows
y_p2 = yb + PF + 0.9                      # ptap strip above the pair
# Metal4 lines: INP, INN (full width, equal), d1, dm
y_line = {n: y_p2 + 0.78 + 0.8 + k * LINE_P for k, n in enumerate(('INP', 'INN', 'd1', 'dm'))}
X_IN = xr + hw                            # INP / INN lines' half length
for n in ('INP', 'INN'):
    box('m4', -X_IN, y_line[n], X_IN, y_line[n] + LINE_W)
# straps of each half at fixed offsets from its centre, mirror images
# (gate taps at 22, drains at 8, the tail at 0)
xcl, xcr = xl + hw / 2, xr + hw / 2
TAPS = {'A1': (xcl - 22, xcl - 8, 'INP', 'd1'), 'B1': (xcr + 22, xcr + 8, 'INN', 'dm'),
        'B2': (xcl + 22, xcl + 8, 'INN', 'dm'), 'A2': (xcr - 22, xcr - 8, 'INP', 'd1')}
for k, (xg, xd, ng_, nd) in TAPS.items():
    r = 'a' if k[1] == '1' else 'b'
    bar = bars[k]
    bar_tap(xg, bar, 'm3', w=1.2)
    strap(xg, bar[1], y_line[ng_] + LINE_W)
    v3(xg, y_line[ng_], LINE_W)
    d = pbands[r][1]
    strap(xd, d[0] - 0.06, y_line[nd] + LINE_W)
    v2(xd, d)
    v3(xd, y_line[nd], LINE_W)
# tail: the two rows' source bands joined at each half's centre and at x = 0,
# which runs down to XMT's drain band
for x in (xcl, xcr):
    strap(x, pbands['a'][0][0] - 0.06, pbands['b'][0][1] + 0.06)
    v2(x, pbands['a'][0])
    v2(x, pbands['b'][0])
strap(0, bh[0] - 0.06, pbands['b'][0][1] + 0.06)
v2(0, bh)
v2(0, pbands['a'][0])
v2(0, pbands['b'][0])

# =====================================================================
# n-well: mirror row D A1 B1 B2 A2 D (A = XM4 at d1, B = XM3 at dm, the
# diode), ntap strip, XM6; one VDD plate (Metal2) over the mirror's sources,
# the ntap and XM6's sources
# =====================================================================
LF = LOAD_W / LOAD_NG
lw = width('pmos', LOAD_W / 2, LOAD_L, LOAD_NG // 2)
ldw = width('pmos', 2 * LF, LOAD_L, 2)
ym = y_line['dm'] + LINE_W + 1.2          # mirror Activ bottom
xs_m = {'A1': -1.5 * GAP - 2 * lw, 'B1': -GAP / 2 - lw, 'B2': GAP / 2, 'A2': 1.5 * GAP + lw}
ml, mh = bands(ym, LF)
mirror = {k: Mos('pmos', LOAD_W / 2, LOAD_L, LOAD_NG // 2, x, ym) for k, x in xs_m.items()}
m_bar = box('m1', mirror['A1'].gates[0][0], ym - 0.46, mirror['A2'].gates[-1][1], ym - 0.20)
X_M = xs_m['A2'] + lw + GAP + ldw         # half width of the mirror row
for k, h in mirror.items():
    h.sd_vias(1, *ml)                     # drains
    h.sd_vias(0, *mh)                     # sources (VDD)
    h.gate_bar('bot')
    m2band(h.x0, h.x1, ml)
    net = 'd1' if k[0] == 'A' else 'dm'
    strap(h.xc, y_line[net], ml[1] + 0.06)
    v2(h.xc, ml)
    v3(h.xc, y_line[net], LINE_W)
    if k[0] == 'B':                       # diode: drains to the gate bar
        for x in (h.xc - 6, h.xc + 6):
            bar_tap(x, m_bar, 'm2', w=1.0)
            box('m2', x - 0.5, ym - 0.46, x + 0.5, ml[0])
for x in (-X_M, X_M - ldw):               # dummies: every terminal on VDD
    d = Mos('pmos', 2 * LF, LOAD_L, 2, x, ym)
    d.sd_vias(None, *mh)
    d.gate_bar('bot')
    box('m1', d.x0, ym - 0.46, d.x1, ym + 0.25)
y_nt = ym + LF + 0.9                      # ntap strip
y6 = y_nt + 1.0 + 0.9                     # XM6 Activ bottom
xm6 = Mos('pmos', OUT_W, OUT_L, OUT_NG, X_OUT - 2.0, y6)
ol, oh = bands(y6, OUT_W / OUT_NG)
xm6.sd_vias(0, *ol)                       # VDD
xm6.sd_vias(1, *oh)                       # OUT
m2band(xm6.x0, xm6.x1, oh)
d1_bar = xm6.gate_bar('top')
stack(X_OUT - 1.0, oh[0] - 0.06, X_OUT + 1.0, oh[1] + 0.06, 'm2', 'm5')
X_NT = min(xm6.x0, -X_M)
ntap(X_NT, y_nt, X_M - X_NT, 1.0)
via_fill('v1', X_NT + 0.4, y_nt + 0.15, X_M - 0.4, y_nt + 0.85)
box('m2', X_NT - 0.6, mh[0] - 0.06, X_M + 0.6, ol[1] + 0.06)
y_well = y6 + OUT_W / OUT_NG + 1.0        # top of the n-well
box('nwell', X_NT - 0.6, ym - 0.8, X_M + 0.6, y_well)
# d1: line up to XM6's gate bar and on to the small devices' d1 line
X_D1 = (mirror['A1'].x1 + mirror['B1'].x0) / 2   # in the gap between the mirror's A1 and B1
bar_tap(X_D1, d1_bar, 'm3', w=1.2)
strap(X_D1, y_line['d1'], d1_bar[3])
v3(X_D1, y_line['d1'], LINE_W)
X_DL = max(h.xc for h in mirror.values()) + 0.6   # d1 / dm lines' half length
for n in ('d1', 'dm'):
    box('m4', -X_DL, y_line[n], X_DL, y_line[n] + LINE_W)
y_cb = y_well + 0.6                       # base of the small devices' lines

# =====================================================================
# Enable and kick devices: PMOS in their own n-well, XRZ, NMOS; drains down
# to Metal3 lines (Metal2 verticals), gates up to Metal3 lines
# =====================================================================
low = {n: y_cb + k * SL_P for k, n in enumerate(('d1', 'OUT', 'ks', 'enl'))}
# the gates' lines lie above XRZ's top head (XRZ stands 6.4 um above y_cb)
Y_UP = max(14.7, 6.4 + RZ_L + 0.73 + 0.6)
up = {n: y_cb + Y_UP + k * SL_P for k, n in enumerate(('ENB', 'enl', 'OUT', 'ks'))}
y_tap = y_cb + 3.7                        # ntap / ptap strip
y_dev = y_cb + 5.6                        # Activ bottom of the small devices
strap(X_D1, d1_bar[1], low['d1'] + SL_W)
spans = {}                                # Metal3 line -> x extent


def reach(key, x):
    a, b = spans.get(key, (x, x))
    spans[key] = (min(a, x), max(b, x))


def vert(x, y1, y2):
    box('m2', x - 0.17, y1, x + 0.17, y2)


pmos_x0 = xs = xm6.x1 + 4.0              # right of XM6, room for the VDD strap
for name, kind, w, l, dn, gn in SMALL:
    if kind == 'nmos' and name == 'XINN':  # XRZ between the two groups
        pmos_x1 = xs - GAP_S
        x_rz = xs + 1.0
        xs = x_rz + RZ_W + 3.0
    m = Mos(kind, w, l, 1, xs, y_dev)
    xs = m.x1 + GAP_S
    m.extend(0, y_tap + 0.5, m.y0 + 0.1)  # source to the tap strip
    cx = m.strips[1]
    y0 = m.y0 + min(0.155, (m.y1 - m.y0 - 0.19) / 2)
    yv = (y0, y0 + 0.19)
    m.sd_vias(1, *yv)
    box('m1', cx - 0.105, yv[0] - 0.05, cx + 0.3, yv[1] + 0.05)   # Metal1 area (M1.d)
    vert(cx, low[dn], yv[1] + 0.06)
    via_fill('v2', cx - 0.095, low[dn] + 0.155, cx + 0.095, low[dn] + 0.345)
    reach(('low', dn), cx)
    pad = m.gate_bar('top') if l > 1 else gate_pad(m)
    gx = (pad[0] + pad[2]) / 2
    via_fill('v1', gx - 0.095, pad[1] + 0.035, gx + 0.095, pad[3] - 0.035)
    vert(gx, pad[1] - 0.01, up[gn] + SL_W)
    via_fill('v2', gx - 0.095, up[gn] + 0.155, gx + 0.095, up[gn] + 0.345)
    reach(('up', gn), gx)
nmos_x1 = xs - GAP_S
# PMOS group: ntap and n-well; VDD from the plate below (Metal2)
ntap(pmos_x0 - 1.5, y_tap, pmos_x1 - pmos_x0 + 2.0, 1.0)
top_p = y_dev + max(w for _, k, w, *_ in SMALL if k == 'pmos')
box('nwell', pmos_x0 - 2.1, y_tap - 0.6, pmos_x1 + 1.1, top_p + 0.6)
x_vdd = pmos_x0 - 1.0
box('m2', x_vdd - 0.3, ol[0], x_vdd + 0.3, y_tap + 0.9)
via_fill('v1', x_vdd - 0.25, y_tap + 0.2, x_vdd + 0.25, y_tap + 0.8)
# enl and ks: the drains' lines joined to the gates' lines right of the NMOS
for k, n in enumerate(('enl', 'ks')):
    x = nmos_x1 + 1.0 + k * 0.9
    vert(x, low[n], up[n] + SL_W)
    for y in (low[n], up[n]):
        via_fill('v2', x - 0.095, y + 0.155, x + 0.095, y + 0.345)
    reach(('low', n), x)
    reach(('up', n), x)
# OUT lines to the spine, d1 to its strap
reach(('low', 'OUT'), X_OUT)
reach(('up', 'OUT'), X_OUT)
reach(('low', 'd1'), X_D1)
for y in (low['OUT'], up['OUT']):
    stack(X_OUT - 1.0, y, X_OUT + 1.0, y + SL_W, 'm3', 'm5')
# XRZ: bottom head (d1) down to the d1 line, top head (x) up to the MIMs
y_rz = y_dev + 0.8
place(pcell('rppd', w=um(RZ_W), l=um(RZ_L), b='0'), x_rz, y_rz)
stack(x_rz, y_rz - 0.73, x_rz + RZ_W, y_rz - 0.13, 'm1', 'm2')
vert(x_rz + RZ_W / 2, low['d1'], y_rz - 0.13)
via_fill('v2', x_rz + 0.405, low['d1'] + 0.155, x_rz + 0.595, low['d1'] + 0.345)
reach(('low', 'd1'), x_rz + RZ_W / 2)
stack(x_rz, y_rz + RZ_L + 0.13, x_rz + RZ_W, y_rz + RZ_L + 0.73, 'm1', 'm5')
for (side, n), (a, b) in spans.items():
    y = (low if side == 'low' else up)[n]
    box('m3', a - 0.3, y, b + 0.3, y + SL_W)
# NMOS group: ptap strip out to the right side column
X_PT = max(X_P, -dn1.x0, dn2.x1) + 1.2    # inner edge of the side ptap columns
x_n0 = x_rz + RZ_W + 2.0
ptap(x_n0, y_tap, X_PT + 0.78 - x_n0, 1.0)

# =====================================================================
# Miller MIMs: XCC1 (left), XCC2 (right); bottom plates (Metal5) at OUT,
# joined and on the spine; top plates (TopMetal1) at x, joined and down to
# XRZ's top head
# =====================================================================
y_mim = up['ks'] + SL_W + 2.4
_, t1 = mim(CC_S, -GAP_C / 2 - CC_S, y_mim)
_, t2 = mim(CC_S, GAP_C / 2, y_mim)
box('m5', X_OUT - 1.0, bl[0] - 0.06, X_OUT + 1.0, y_mim + 2.0)
box('m5', X_OUT - 1.0, y_mim, -GAP_C / 2 - CC_S + 2.0, y_mim + 2.0)   # spine to XCC1's bottom plate
box('m5', -GAP_C / 2 - 1.0, y_mim + CC_S - 20, GAP_C / 2 + 1.0, y_mim + CC_S)
box('tm1', t1[2] - 1.0, y_mim + 1.0, t2[0] + 1.0, y_mim + 4.0)
y_x = y_mim - 0.6 - 0.8                   # top of the Metal5 pad under XCC2's edge
box('m5', x_rz - 0.5, y_rz + RZ_L + 0.13, x_rz + RZ_W + 0.5, y_x)
box('m5', x_rz - 0.5, y_x - 2.0, x_rz + RZ_W + 1.5, y_x)
box('tm1', x_rz - 0.5, y_x - 2.0, x_rz + RZ_W + 1.5, y_mim + 1.0)
via_fill('tv1', x_rz - 0.5 + 0.42, y_x - 2.0 + 0.42, x_rz + RZ_W + 1.5 - 0.42, y_x - 0.42)

# =====================================================================
# Substrate ties: the rail below, the strips under and above the pair, the
# side columns joining them (the right one up to the small NMOS' strip)
# =====================================================================
ptap(-X_PT - 0.78, RAIL_Y, 2 * X_PT + 1.56, 1.0)
ptap(-X_PT - 0.78, y_p1, 2 * X_PT + 1.56, 0.78)
ptap(-X_PT - 0.78, y_p2, 2 * X_PT + 1.56, 0.78)
for xp, top_y in ((-X_PT - 0.78, y_p2 + 0.78), (X_PT, y_tap + 1.0)):
    ys = [RAIL_Y + 1.0, y_p1, y_p1 + 0.78, y_p2, y_p2 + 0.78] + ([y_tap] if xp > 0 else [])
    for y1, y2 in zip(ys[0::2], ys[1::2]):
        ptap(xp, y1 + 0.5, 0.78, y2 - y1 - 1.0)
    box('m1', xp, RAIL_Y + 0.5, xp + 0.78, top_y - 0.3)
label('VSS', 'm1', X_PT - 6, RAIL_Y + 0.2, X_PT - 2, RAIL_Y + 0.8)
# =====================================================================
# Ports at the block's edges, where the level above wires them: INP and
# INN down to the bottom edge (Metal5, mirror images at -/+ X_DROP), NB
# and ENB out to the right edge (Metal4, Metal3), VDD (the Metal2 plate)
# to the right edge, OUT (Metal5) to the left edge; VSS is the rail along
# the bottom edge (Metal1)
# =====================================================================
X_E = X_PT + 0.78                         # the block's side edges
X_DROP = 33.9                             # INP, INN drops
for net, sx in (('INP', -1), ('INN', 1)):
    x, y = sx * X_DROP, y_line[net]
    assert X_DROP + 0.6 < X_IN
    via_fill('v4', x - 0.54, y + 0.06, x + 0.54, y + LINE_W - 0.06)
    box('m5', x - 0.6, RAIL_Y, x + 0.6, y + LINE_W)
    label(net, 'm5', x - 0.6, RAIL_Y, x + 0.6, RAIL_Y + 1.0)
nb_bar = (xm7c.gates[0][0], -0.46, xm7.gates[-1][1], -0.20)
x_nb = nb_bar[2] - 0.4
assert x_nb - 0.4 > xm7.xc + 15 + 0.5 + 0.3       # clear of the last VSS strap (Metal2)
bar_tap(x_nb, nb_bar, 'm4', w=0.8)
box('m4', x_nb - 0.4, -0.66, X_E, 0.0)
label('NB', 'm4', X_E - 1.0, -0.66, X_E, 0.0)
x_enb = spans[('up', 'ENB')][1] + 0.3
box('m3', x_enb, up['ENB'], X_E, up['ENB'] + SL_W)
label('ENB', 'm3', X_E - 1.0, up['ENB'], X_E, up['ENB'] + SL_W)
box('m2', X_M + 0.6, mh[0] - 0.06, X_E, ol[1] + 0.06)
label('VDD', 'm2', X_E - 1.0, mh[0] - 0.06, X_E, ol[1] + 0.06)
box('m5', -X_E, 10.0, X_OUT - 1.0, 12.0)
label('OUT', 'm5', -X_E, 10.0, -X_E + 1.0, 12.0)
write(sys.argv[1])
