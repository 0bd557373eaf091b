"""habiq_bias layout (IHP SG13G2), drawn with klayout.db.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/bias.py OUT.gds
Every device is one of the kit's PCells (library SG13_dev), placed one at a
time; the wiring is explicit rectangles on Metal1..Metal5 and TopMetal1 with
the vias drawn here. Schematic: cells/habiq_bias.sp.

Floorplan, bottom to top:
  VSS rail (ptap) | NMOS row: small devices (EN inverter, start-up),
  the beta multiplier's pair D MN2 MN1 MN2 D (MN1's 2 fingers at the centre
  of MN2's 16), the cascodes MC1 MC2, the NB and PB units and the VC
  replica; to its right the HBT QA (ptap ring) and the rppd string RP RA D
  R1P R1N R1N R1P D R0 RX (2u wide, heads up, bodies hanging below the rail)
  | channel: one Metal4 track a net; every terminal rises (Metal3) to its
  net's track, the MIM plates come down to theirs on Metal5
  | PMOS row in one n-well (VDD): small devices (inverter, pull-up, the PG
  clamp), the PG mirror array D MP1 MP2 MSP MPF MNP D (4u/2u fingers; MP1 8u/4u), MPB,
  MVP; n-well tap strip (VDD) on top | MIMs XCVB, XCVP, XCVN (top plates on
  VSS, bottom plates on the node).
Ports on the block's left edge (for layout/top.py): the Metal4 tracks of
EN, ENB, NB, PB, VC, VB, VRP, VRN, VSS and VDD run on to x = X_LE.
NMOS gates face up (bar on top), PMOS gates face down; sources on the rail
run along the finger strips to the rail, other sources to a Metal1 bar
under the device; drains on a Metal2 band over the fingers. Computed from
the size table below: the slots, rows, channel and outline. Fixed: the gaps
and widths named below (um).
"""
import math
import sys

from draw import (Mos, bar_tap, box, label, mim, new, pcell, place, ptap, ntap,
                  shapes_of, stack, um, via_fill, width, write)
import draw

# ---- devices, sizes equal to cells/habiq_bias.sp (um): name, w, l, ng, drain, gate, source ----
# NMOS row, left to right ('D*': dummies, every terminal on VSS)
NROW = [('XINN', 1, 0.13, 1, 'ENB', 'EN', 'VSS'),
        ('XMSUE', 0.5, 0.13, 1, 'SU', 'ENB', 'VSS'),
        ('XMSUS', 5, 2, 1, 'SU', 'NB', 'VSS'),
        ('XMSI', 2, 0.5, 1, 'PG', 'SU', 'NG'),
        ('D1', 20, 2, 2, 'VSS', 'VSS', 'VSS'),
        ('XMN2', 160, 2, 16, 'D2', 'NG', 'RS'),    # first half of XMN2 (32 fingers)
        ('XMN1', 40, 2, 4, 'NG', 'NG', 'VSS'),
        ('XMN2', 160, 2, 16, 'D2', 'NG', 'RS'),    # second half
        ('D2', 20, 2, 2, 'VSS', 'VSS', 'VSS'),
        ('XMC1', 10, 2, 2, 'NC', 'NC', 'NG'),
        ('XMC2', 10, 2, 2, 'PG', 'NC', 'D2'),
        ('XMNB', 5, 2, 1, 'NB', 'NB', 'VSS'),
        ('XMPBN', 5, 2, 1, 'PB', 'NB', 'VSS'),
        ('XMCR', 3, 0.13, 2, 'VC', 'VC', 'X')]
# PMOS row, left to right, sources all on VDD
PROW = [('XINP', 2, 0.13, 1, 'ENB', 'EN'),
        ('XMSUP', 0.15, 8, 1, 'SU', 'ENB'),
        ('XCLPG', 0.5, 0.13, 1, 'PG', 'EN'),
        ('D3', 8, 2, 2, 'VDD', 'VDD'),             # PG mirror array: 4u/2u fingers
        ('XMP1', 32, 4, 4, 'NC', 'PG'),
        ('XMP2', 16, 2, 4, 'PG', 'PG'),
        ('XMSP', 16, 2, 4, 'VRP', 'PG'),
        ('XMPF', 32, 2, 8, 'T', 'PG'),
        ('XMNP', 8, 2, 2, 'NB', 'PG'),
        ('D4', 8, 2, 2, 'VDD', 'VDD'),
        ('XMPB', 5, 2, 1, 'PB', 'PB'),
        ('XMVP', 20, 2, 4, 'VC', 'PB')]
# rppd string (w 2u), left to right: name, l of a leg, bends b, the two nets
# (bent resistors: the schematic carries the PCell's l and b, same leff)
RW = 2.0
RES = [('XRP', 26.4, 1, 'RS', 'VSS'),
       ('XRA', 31.5, 5, 'T', 'VRP'),
       ('DR', 29.1, 0, 'VSS', 'VSS'),
       ('XR1P1', 29.1, 0, 'VRP', 'R1PM'),        # R1 halves, two equal pieces each, ABBA
       ('XR1N1', 29.1, 0, 'VB', 'R1NM'),
       ('XR1N2', 29.1, 0, 'VRN', 'R1NM'),
       ('XR1P2', 29.1, 0, 'VB', 'R1PM'),
       ('DR', 29.1, 0, 'VSS', 'VSS'),
       ('XR0', 28.5, 5, 'VRN', 'VSS'),
       ('XRX', 28.05, 3, 'X', 'VSS')]
QA_NX = 8                                          # XQA emitters
MIMS = [('XCVB', 13, 'VB'), ('XCVP', 13, 'VRP'), ('XCVN', 13, 'VRN')]

# ---- fixed gaps and widths (um) ----
GAP = 1.0       # between device slots
TAP = 0.9       # pitch of the risers inside a slot
RIS = 0.6       # riser width (Metal3)
TW = 0.6        # track width (Metal4)
TP = 1.1        # track pitch
RGAP = 1.4      # between resistors
CGAP = 3.0      # between MIMs

new('habiq_bias')
taps = []       # (net, x, y): a Metal3 riser from y to the net's track
m5taps = []     # (net, x, y): a Metal5 riser from y down to the net's track


def tap(net, x, y):
    taps.append((net, x, y))


def gate_head(m, side):
    """Poly bar over the whole Activ width at the finger ends, contacts, Metal1 bar."""
    s = 1 if side == 'top' else -1
    yb = m.y1 if side == 'top' else m.y0
    box('poly', m.x0, yb + s * 0.10, m.x1, yb + s * 0.48)
    via_fill('cont', m.x0 + 0.07, min(yb + s * 0.25, yb + s * 0.41), m.x1 - 0.07,
             max(yb + s * 0.25, yb + s * 0.41))


def band(m, w):
    """Via1 rows on the drain strips: (ya, yb) of the via field."""
    if w >= 1.0:
        return m.y0 + 0.3, m.y1 - 0.3
    ya = (m.y0 + m.y1 - 0.19) / 2
    return ya, ya + 0.19


def cols(x0, x1, nt, parity):
    """nt riser columns on the TAP grid, even columns for the NMOS row (parity 0)
    and odd ones for the PMOS row (1), so that the rows' risers never meet:
    packed from x0 on (x1 None) or spread over x0..x1."""
    k0 = math.ceil((x0 + 0.45) / TAP - 1e-6)
    k0 += (k0 - parity) % 2
    if x1 is None or nt == 1:
        return [(k0 + 2 * k) * TAP for k in range(nt)]
    k1 = math.floor((x1 - 0.45) / TAP + 1e-6)
    k1 -= (k1 - parity) % 2
    return [(k0 + 2 * round((k1 - k0) / 2 * k / (nt - 1))) * TAP for k in range(nt)]


def slot(kind, w, l, ng, nt, x, parity):
    """Riser columns and the slot's right end for a device with Activ from x."""
    aw = width(kind, w, l, ng)
    if nt == 0:
        return [], x + aw
    if aw > nt * 2 * TAP + 1.0:
        return cols(x, x + aw, nt, parity), x + aw
    xs = cols(x, None, nt, parity)
    return xs, max(x + aw, xs[-1] + 0.45)


# =====================================================================
# NMOS row (Activ bottoms at y = 0), VSS rail below
# =====================================================================
RAIL = (-2.4, -1.6)          # ptap
SBAR = (-1.0, -0.7)          # Metal1 bar of the sources not on VSS
x = 0.0
nmos = []
for name, w, l, ng, d, g, s in NROW:
    dummy = name.startswith('D')
    nt = 0 if dummy else (2 if s == 'VSS' else 3)
    xs, xe = slot('nmos', w, l, ng, nt, x, 0)
    sw = xe - x
    m = Mos('nmos', w, l, ng, x, 0)
    nmos.append((name, m, x, x + sw))
    gate_head(m, 'top')
    gb = box('m1', x, m.y1 + 0.20, x + sw, m.y1 + 0.46)
    if dummy:
        m.extend(None, RAIL[1] - 0.2, m.y0)
        box('m1', m.x0, m.y1 - 0.25, m.x1, m.y1 + 0.46)
    else:
        ya, yb = band(m, w)
        m.sd_vias(1, ya, yb)
        box('m2', x, ya - 0.06, x + sw, yb + 0.06)
        bar_tap(xs[0], gb, 'm3', w=RIS)
        tap(g, xs[0], gb[1])
        via_fill('v2', xs[1] - 0.24, ya, xs[1] + 0.24, yb)
        tap(d, xs[1], ya - 0.06)
        if s == 'VSS':
            m.extend(0, RAIL[1] - 0.2, m.y0)
        else:
            m.extend(0, SBAR[1], m.y0)
            box('m1', x, SBAR[0], x + sw, SBAR[1])
            stack(xs[2] - RIS / 2, SBAR[0], xs[2] + RIS / 2, SBAR[1], 'm1', 'm3', iy=0.03)
            tap(s, xs[2], SBAR[0])
    x += sw + GAP
X_N = x - GAP                 # right end of the NMOS row
Y_NTOP = max(m.y1 for _, m, _, _ in nmos) + 0.48

# =====================================================================
# PMOS row (Activ bottoms at y = YP), n-well tap strip on top
# =====================================================================
NETS = ['EN', 'ENB', 'SU', 'NG', 'D2', 'RS', 'X', 'VSS', 'VDD',
        'T', 'VRP', 'VB', 'VRN', 'NC', 'NB', 'PB', 'VC', 'PG']
Y_CH = Y_NTOP + 1.5                                # bottom of the first track
track = {n: Y_CH + k * TP for k, n in enumerate(NETS)}
YP = Y_CH + len(NETS) * TP + 1.5 + 0.48            # PMOS Activ bottoms
x = 0.0
pmos = []
for name, w, l, ng, d, g in PROW:
    dummy = name.startswith('D')
    nt = 0 if dummy else 2
    xs, xe = slot('pmos', w, l, ng, nt, x, 1)
    sw = xe - x
    m = Mos('pmos', w, l, ng, x, YP)
    pmos.append((name, w, d, g, m, x, x + sw, xs))
    gate_head(m, 'bot')
    box('m1', x, m.y0 - 0.46, x + sw, m.y0 - 0.20)
    x += sw + GAP
X_P = x - GAP
Y_PTOP = max(p[4].y1 for p in pmos)
Y_NT = Y_PTOP + 0.9                                 # n-well tap strip
for name, w, d, g, m, xa, xb, xs in pmos:        # sources up to the tap strip, drains, gates
    gb = (xa, m.y0 - 0.46, xb, m.y0 - 0.20)
    if name.startswith('D'):
        m.extend(None, m.y1 - 0.1, Y_NT + 0.3)
        box('m1', m.x0, m.y0 - 0.46, m.x1, m.y0 + 0.25)
        continue
    m.extend(0, m.y1 - 0.1, Y_NT + 0.3)
    ya, yb = band(m, w)
    m.sd_vias(1, ya, yb)
    box('m2', xa, ya - (0.04 if w < 0.3 else 0.06), xb, yb + 0.06)   # clear of the gate tap
    if w < 0.3:                                    # Metal1 area (M1.d) of the narrow drain
        box('m1', m.strips[1] - 0.105, m.y0 + 0.005, m.strips[1] + 0.35, m.y1 - 0.005)
    bar_tap(xs[0], gb, 'm3', w=RIS)
    tap(g, xs[0], gb[3])
    via_fill('v2', xs[1] - 0.24, ya, xs[1] + 0.24, yb)
    tap(d, xs[1], yb + 0.06)
ntap(-1.6, Y_NT, X_P + 2.6, 1.0)
via_fill('v1', -1.2, Y_NT + 0.15, X_P + 0.6, Y_NT + 0.85)
box('m2', -1.6, Y_NT + 0.09, X_P + 1.0, Y_NT + 0.91)
box('nwell', -2.2, YP - 1.1, X_P + 1.6, Y_NT + 1.6)
stack(-0.9 - RIS / 2, Y_NT + 0.09, -0.9 + RIS / 2, Y_NT + 0.91, 'm2', 'm3', iy=0.1)   # VDD riser (odd column)
tap('VDD', -0.9, Y_NT + 0.9)

# =====================================================================
# HBT QA (collector and base on T, emitter on VSS), ptap ring around it
# =====================================================================
q = pcell('npn13G2', Nx=QA_NX)
qb = q.dbbox()
x_q = max(X_N, X_P) + 3.0 - qb.left
y_q = 1.0 - qb.bottom
place(q, x_q, y_q)
qm1 = sorted((b.moved(draw.db.DVector(x_q, y_q)) for b in shapes_of(q, 'm1')), key=lambda b: b.bottom)
qm2 = [b.moved(draw.db.DVector(x_q, y_q)) for b in shapes_of(q, 'm2')][0]
for k, bb in enumerate((qm1[0], qm1[-1])):        # base (lowest Metal1), collector (top) to T
    xt = bb.left + 0.6 + k * 1.2
    stack(xt - RIS / 2, bb.top - 0.44, xt + RIS / 2, bb.top, 'm1', 'm3', iy=0.06)
    tap('T', xt, bb.top - 0.44)
xe = qm2.right - 0.6
box('m3', xe - RIS / 2, qm2.bottom, xe + RIS / 2, qm2.top)
via_fill('v2', xe - 0.24, qm2.bottom + 0.1, xe + 0.24, qm2.top - 0.1)
tap('VSS', xe, qm2.bottom)
QX0, QX1 = x_q + qb.left, x_q + qb.right
QY1 = y_q + qb.top
# ptap ring: the rail below, a strip above, the two sides
ptap(QX0 - 1.4, QY1 + 0.4, QX1 - QX0 + 2.8, 0.8)
for xp in (QX0 - 1.4, QX1 + 0.6):                 # 0.6 clear of the HBT's pSD
    ptap(xp, RAIL[1] + 0.5, 0.8, QY1 + 0.4 - RAIL[1] - 1.0)
    box('m1', xp + 0.1, RAIL[0] + 0.1, xp + 0.7, QY1 + 1.1)
box('m1', QX0 - 1.3, QY1 + 0.5, QX1 + 1.3, QY1 + 1.1)
X_Q = QX1 + 1.4

# =====================================================================
# rppd string: heads up at y = Y_RH, bodies hanging down
# =====================================================================
Y_RH = Y_NTOP - 0.4           # top of the heads' Metal1
x = X_Q + 2.0
res_heads = []
prev_b0 = False
for name, l, b, n1, n2 in RES:
    c = pcell('rppd', w=um(RW), l=um(l), b=str(b))
    heads = sorted(shapes_of(c, 'm1'), key=lambda h: (h.bottom, h.left))
    bb = c.dbbox()
    # placed turned by a half turn, (u, v) -> (dx - u, dy - v): the PCell's
    # lower head (both heads for an odd b) comes on top, its Metal1 top at Y_RH
    gap = 0.5 if (b == 0 and prev_b0) else RGAP   # R1 pieces: 0.5 between PCells (pSD.b, Sal.b)
    dx = x + (gap if res_heads else 0) + bb.right
    dy = Y_RH + heads[0].bottom
    place(c, dx, dy, rot=2)
    hs = [draw.db.DBox(dx - h.right, dy - h.top, dx - h.left, dy - h.bottom) for h in heads]
    hs.sort(key=lambda h: -h.top)
    res_heads.append((name, n1, n2, b, hs))
    x = dx - bb.left
    prev_b0 = b == 0
# heads: odd b: both heads on top (left = terminal 1 side); b = 0: top and bottom
r1_bottom = {}
for name, n1, n2, b, hs in res_heads:
    if b % 2 == 1:
        top2 = sorted(hs[:2], key=lambda h: h.left)
        for h, net in zip(top2, (n1, n2)):
            xc = h.center().x
            stack(xc - 0.45, h.bottom, xc + 0.45, h.top, 'm1', 'm3', iy=0.03)
            tap(net, xc, h.bottom)
    else:
        ht, hb = hs[0], hs[-1]
        xc = ht.center().x
        if name == 'DR':
            box('m1', ht.left, ht.bottom, ht.right, ht.top)
            stack(xc - 0.45, ht.bottom, xc + 0.45, ht.top, 'm1', 'm3', iy=0.03)
            tap('VSS', xc, ht.bottom)
            r1_bottom.setdefault('VSS', []).append(hb)
        else:
            stack(xc - 0.45, ht.bottom, xc + 0.45, ht.top, 'm1', 'm3', iy=0.03)
            tap(n1, xc, ht.bottom)
            r1_bottom.setdefault(n2, []).append(hb)
# lower heads: R1NM (adjacent pieces) on Metal1, R1PM (the outer pieces) on
# Metal2 under it; the dummies' lower heads to their upper ones on Metal2
hn = sorted(r1_bottom['R1NM'], key=lambda h: h.left)
box('m1', hn[0].left, hn[0].bottom, hn[1].right, hn[0].top)
hp = sorted(r1_bottom['R1PM'], key=lambda h: h.left)
for h in hp:
    xc = h.center().x
    box('m1', h.left, h.bottom, h.right, h.top)
    via_fill('v1', xc - 0.3, h.bottom + 0.055, xc + 0.3, h.top - 0.055)
    box('m2', xc - 0.4, h.bottom - 1.2, xc + 0.4, h.top)
box('m2', hp[0].center().x - 0.4, hp[0].bottom - 1.2, hp[1].center().x + 0.4, hp[0].bottom - 0.6)
for h in r1_bottom['VSS']:                        # dummies: the lower head up to the upper (Metal2)
    xc = h.center().x
    via_fill('v1', xc - 0.3, h.bottom + 0.055, xc + 0.3, h.top - 0.055)
for name, n1, n2, b, hs in res_heads:
    if name == 'DR':
        ht, hb = hs[0], hs[-1]
        xc = ht.center().x
        box('m2', xc - 0.4, hb.bottom, xc + 0.4, ht.top)

# the VSS rail (ptap) under the NMOS row and the HBT, joined to the VSS track
ptap(-2.4, RAIL[0], X_Q + 2.4, RAIL[1] - RAIL[0])
box('m1', -2.4, RAIL[0] + 0.1, X_Q, RAIL[1] - 0.1)
for xv in (-1.8, X_N + 1.8):                     # even columns
    stack(xv - RIS / 2, RAIL[0] + 0.1, xv + RIS / 2, RAIL[1] - 0.1, 'm1', 'm3', iy=0.1)
    tap('VSS', xv, RAIL[0] + 0.1)

# =====================================================================
# MIMs above the n-well: top plates (TopMetal1) on VSS, bottom plates
# (Metal5) down to their tracks
# =====================================================================
Y_M = Y_NT + 1.6 + 3.0
x = 0.0
tops = []
for name, side, net in MIMS:
    mb, tb = mim(side, x, Y_M)
    tops.append(tb)
    m5taps.append((net, x + 1.5, Y_M - 0.6))
    x += side + CGAP
y_ts = Y_M + max(s for _, s, _ in MIMS) + 2.0      # TopMetal1 strap above the MIMs
for tb in tops:
    box('tm1', tb[0] + 1.0, tb[3] - 1.0, tb[0] + 4.0, y_ts + 2.0)
box('tm1', -3.6, y_ts, tops[-1][0] + 4.0, y_ts + 2.0)
box('tm1', -3.6, Y_M - 0.6, -1.5, y_ts + 2.0)     # down to a Metal5 pad left of the MIMs
box('m5', -3.6, Y_M - 0.6, -1.5, Y_M + 1.5)
via_fill('tv1', -3.2, Y_M - 0.2, -1.9, Y_M + 1.1)
m5taps.append(('VSS', -2.55, Y_M - 0.6))

# =====================================================================
# risers and tracks
# =====================================================================
# no two risers of different nets closer than the Metal3 space
ris = [(net, xr, min(y, track[net]), max(y, track[net] + TW)) for net, xr, y in taps]
bad = [(a, b) for i, a in enumerate(ris) for b in ris[i + 1:]
       if a[0] != b[0] and abs(a[1] - b[1]) < RIS + 0.21 and a[2] < b[3] + 0.21 and b[2] < a[3] + 0.21]
for a, b in bad:
    print('riser clash', a, b)
assert not bad
xs_net = {}
for net, xr, y in taps:
    yt = track[net]
    box('m3', xr - RIS / 2, min(y, yt), xr + RIS / 2, max(y, yt + TW))
    via_fill('v3', xr - 0.24, yt + 0.06, xr + 0.24, yt + TW - 0.06)
    xs_net.setdefault(net, []).append(xr)
for net, xr, y in m5taps:
    yt = track[net]
    box('m5', xr - 0.5, yt, xr + 0.5, y + 0.6)
    via_fill('v4', xr - 0.44, yt + 0.06, xr + 0.44, yt + TW - 0.06)
    xs_net.setdefault(net, []).append(xr)
for net in NETS:
    xa, xb = min(xs_net[net]) - 0.5, max(xs_net[net]) + 0.5
    box('m4', xa, track[net], xb, track[net] + TW)
# ports: the tracks of the port nets run on to the block's left edge
# (x = X_LE, the TopMetal1 strap's), where the level above wires them
X_LE = -3.6
for net in ('EN', 'ENB', 'NB', 'PB', 'VC', 'VB', 'VRP', 'VRN', 'VSS', 'VDD'):
    box('m4', X_LE, track[net], min(xs_net[net]) - 0.5, track[net] + TW)
    label(net, 'm4', X_LE, track[net], X_LE + 0.4, track[net] + TW)
write(sys.argv[1])
