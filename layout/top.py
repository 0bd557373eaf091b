"""habiq, the whole IP (IHP SG13G2): the three drawn blocks placed and wired.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/top.py OUT.gds [DIR]
after the blocks' GDS files are built into DIR (default build/gds) by
layout/core.py, layout/ea.py and layout/bias.py. Schematic: cells/habiq.sp.

Floorplan: habiq_core at the origin (its own coordinates); habiq_ea above it,
centred on the same axis, a channel between them for the matched pair PKM
and PKR; habiq_bias to the right turned by a quarter turn (its port edge
down, level with the core's bottom), a channel between it and the core for
the two supply trunks (TopMetal1) and the bias lines' verticals. Under the
bias block a stair takes each of its ports (Metal4 stubs, 1.1 um apart) to
its own step; under the core VT leaves to the left and up to the EA's OUT,
VC comes in on the bias block's top step. Every pin is on the bottom edge:
TP and TN (TopMetal2 pads, the coil's side, side by side), IOUT, VSS, VDD
(TopMetal1) and EN.
Every wire is computed from the blocks' port labels (pin shapes read from
their GDS): the blocks' ports sit on their edges, and the asserts below hold
what the wiring relies on. Lines: horizontal Metal4, vertical Metal3 (the
channel's two layers); PKM and PKR vertical on Metal5. Shields (VSS): PKM and
PKR a Metal5 line each side and a Metal4 strip under each; VB, VRP and VRN a
line each side (Metal4 along their steps and their lines into the core,
Metal3 along the verticals) and a Metal2 plane under their verticals.
"""
import os
import sys

import draw
from draw import block, box, label, new, place, stack, via_fill, wire, write

D = sys.argv[2] if len(sys.argv) > 2 else 'build/gds'
W = 0.6          # signal lines (Metal2..Metal4)
WP = 1.0         # PKM, PKR (Metal5)
G, S = 0.5, 0.6  # shield gap and width
SD = W / 2 + G + S / 2            # shield line's axis from the signal's
CH_T = 14.0      # channel between the core's top and the EA's bottom
PAD = 20.0       # TP / TN pads (TopMetal2), side
TW2 = 10.0       # TP / TN lines (TopMetal2)
TRUNK = 12.0     # VSS / VDD trunks (TopMetal1), width: 10 mA at well under 1 mA/um

new('habiq')
core, cb, cp = block(os.path.join(D, 'habiq_core.gds'))
ea, eb, ep = block(os.path.join(D, 'habiq_ea.gds'))
bias, bb, bp = block(os.path.join(D, 'habiq_bias.gds'))


def moved(ports, dx, dy):
    return {n: (m, b.moved(draw.db.DVector(dx, dy))) for n, (m, b) in ports.items()}


def at_edge(ports, bbox, net, side):
    """Assert a port's pin shape reaches the block's edge on that side."""
    m, b = ports[net]
    d = {'left': b.left - bbox.left, 'right': bbox.right - b.right,
         'bottom': b.bottom - bbox.bottom, 'top': bbox.top - b.top}[side]
    assert -1e-6 < d < 0.1, (net, side, b, bbox)
    return m, b


# ---- placement ----
place(core, 0, 0)
ea_dy = cb.top + CH_T - eb.bottom
place(ea, 0, ea_dy)
eb = eb.moved(draw.db.DVector(0, ea_dy))
ep = moved(ep, 0, ea_dy)
for n, side in (('VB', 'right'), ('VRP', 'right'), ('VRN', 'right'), ('PB', 'right'),
                ('PKM', 'top'), ('PKR', 'top'), ('IOUT', 'bottom'), ('VT', 'bottom'),
                ('VC', 'bottom'), ('VDD', 'right'), ('VSS', 'right')):
    at_edge(cp, cb, n, side)
for n, side in (('INP', 'bottom'), ('INN', 'bottom'), ('NB', 'right'), ('ENB', 'right'),
                ('VDD', 'right'), ('OUT', 'left')):
    at_edge(ep, eb, n, side)
# the EA's VSS: its rail (Metal1) along the bottom edge, which the bus below overlaps
assert ep['VSS'][0] == 'm1' and ep['VSS'][1].bottom - eb.bottom < 0.5
XR = cb.right                                   # the core's right edge
X_VSS = (XR + 3.0, XR + 3.0 + TRUNK)            # VSS trunk
X_VDD = (X_VSS[1] + 3.0, X_VSS[1] + 3.0 + TRUNK)   # VDD trunk
XV = X_VDD[1] + 3.0                             # first vertical's axis
SHIELDED = ['VB', 'VRP', 'VRN']
PLAIN = ['PB', 'NB', 'ENB']
xv = {n: XV + k * 2 * SD for k, n in enumerate(SHIELDED)}
xv.update({n: xv[SHIELDED[-1]] + 2 * SD + 1.0 + k * 1.5 for k, n in enumerate(PLAIN)})
XB = max(xv.values()) + 3.0                     # the bias block's left edge
# the bias block turned by a quarter turn (R90): its port edge (the tracks'
# ends) faces down, its bottom level with the core's
R90 = draw.db.DTrans(1, False, draw.db.DVector(XB + bb.top, cb.bottom - bb.left))
place(bias, R90.disp.x, R90.disp.y, rot=1)
bb = R90 * bb
bp = {n: (m, R90 * b) for n, (m, b) in bp.items()}
for n in ('EN', 'ENB', 'NB', 'PB', 'VC', 'VB', 'VRP', 'VRN', 'VSS', 'VDD'):
    assert at_edge(bp, bb, n, 'bottom')[0] == 'm4'
Y_IP = cb.bottom - 8.0 - PAD - 4.0              # the IP's bottom edge


def yc(ports, n):
    return ports[n][1].center().y


def xc(ports, n):
    return ports[n][1].center().x


# ---- bias lines: a stair under the bias block, each port down its stub
# (Metal4) to its own step, the leftmost port on the highest; each step
# (Metal4) left to the net's vertical (Metal3) or its end ----
order = sorted((n for n in bp if n != 'EN'), key=lambda n: xc(bp, n))
assert order[0] == 'VC'
P_ST = 2 * SD                                   # step pitch (shield lines shared)
step = {n: bb.bottom - 1.5 - k * P_ST for k, n in enumerate(order)}
assert min(step.values()) - P_ST > cb.bottom - 8.0 - PAD + 1.0   # clear of the pads


def stair(n, x_end):
    pts = [(xc(bp, n), bb.bottom + 0.1 - W / 2), (xc(bp, n), step[n]), (x_end, step[n])]
    wire(pts, ['m4', 'm4'], W)


def bias_line(n, x_end, y_end, end_metal):
    stair(n, xv[n])
    wire([(xv[n], step[n]), (xv[n], y_end), (x_end, y_end)], ['m3', 'm4'], W)
    stack(xv[n] - W / 2, step[n] - W / 2, xv[n] + W / 2, step[n] + W / 2, 'm3', 'm4')
    if end_metal == 'm3':                         # a Via3 just outside the block's edge
        stack(x_end - W / 2, y_end - W / 2, x_end + W / 2, y_end + W / 2, 'm3', 'm4')


for n in SHIELDED + ['PB']:
    assert cp[n][0] == 'm4'
    bias_line(n, XR - 0.1 + W / 2, yc(cp, n), 'm4')
assert ep['NB'][0] == 'm4' and ep['ENB'][0] == 'm3'
bias_line('NB', eb.right - 0.1 + W / 2, yc(ep, 'NB'), 'm4')
x_enb = eb.right + W / 2 + 0.3
box('m3', eb.right - 0.1, ep['ENB'][1].bottom, x_enb + W / 2, ep['ENB'][1].top)
bias_line('ENB', x_enb, yc(ep, 'ENB'), 'm3')
# the lines in y must keep clear of each other (shields included)
ys = sorted([yc(cp, n) for n in SHIELDED + ['PB']] + [yc(ep, 'NB')])
assert all(b - a > 2 * SD + S + 0.3 for a, b in zip(ys, ys[1:])), ys

# shields: Metal3 lines beside each vertical (from the VSS step up), Metal4
# lines beside each step and each line into the core, Via3 where they meet,
# a Metal2 plane (Via2) under the verticals; the VSS step ties them (Via3)
y_vss_b = step['VSS']
assert all(y_vss_b < step[n] for n in SHIELDED)
for n in SHIELDED:
    y2, y1, xs_ = yc(cp, n), step[n], xc(bp, n)
    for s in (-1, 1):
        x = xv[n] + s * SD
        box('m3', x - S / 2, y_vss_b - W / 2, x + S / 2, y2 + SD + S / 2)
        via_fill('v3', x - S / 2, y_vss_b - W / 2, x + S / 2, y_vss_b + W / 2)
        box('m4', XR + 0.5, y2 + s * SD - S / 2, xv[n] + SD + S / 2, y2 + s * SD + S / 2)
        # along the step: the upper line stops short of the port's stub, the
        # lower one under its end
        box('m4', xv[n] - SD - S / 2, y1 + s * SD - S / 2, xs_ + (-0.6 if s > 0 else 0.3),
            y1 + s * SD + S / 2)
        for xs in (xv[n] - SD, xv[n] + SD):
            for yy in (y1 + s * SD, y2 + s * SD):
                via_fill('v3', xs - S / 2, yy - S / 2, xs + S / 2, yy + S / 2)
        for yv in (y_vss_b + 2.0, (y_vss_b + y2) / 2, y2 - 2.0):
            via_fill('v2', x - S / 2, yv - 0.3, x + S / 2, yv + 0.3)
box('m2', xv[SHIELDED[0]] - SD - S, y_vss_b + 1.0, xv[SHIELDED[-1]] + SD + S,
    max(yc(cp, n) for n in SHIELDED) - 1.0)

# ---- supplies: VSS and VDD trunks (TopMetal1) from the bottom edge up;
# the core's Metal5 bars, the EA's VDD plate and VSS rail, the bias block's
# supply tracks joined to them ----
y_top_vss = eb.bottom + 1.0
y_top_vdd = ep['VDD'][1].top
box('tm1', X_VSS[0], Y_IP, X_VSS[1], y_top_vss)
box('tm1', X_VDD[0], Y_IP, X_VDD[1], y_top_vdd)
for n, tr in (('VSS', X_VSS), ('VDD', X_VDD)):
    m, b = cp[n]
    assert m == 'm5'
    box('m5', XR - 0.5, b.bottom, tr[1], b.top)
    via_fill('tv1', tr[0] + 0.42, b.bottom + 0.42, tr[1] - 0.42, b.top - 0.42)
    stair(n, (tr[0] + tr[1]) / 2)                 # the bias block's supply track
    stack(tr[0], step[n] - 0.65, tr[1], step[n] + 0.65, 'm4', 'tm1')
m, b = ep['VDD']                                  # the EA's VDD plate (Metal2)
box('m2', eb.right - 0.5, b.bottom, X_VDD[1], b.top)
stack(X_VDD[0], b.bottom, X_VDD[1], b.top, 'm2', 'tm1')
# VSS bus under the EA's bottom edge (its rail, Metal1) to the VSS trunk:
# Metal1 and Metal2 over the whole run, Metal3 and Metal4 over the EA's width
yb0, yb1 = eb.bottom - 2.4, eb.bottom + 0.3
box('m1', eb.left, yb0, X_VSS[1], yb1)
box('m2', eb.left, yb0, X_VSS[1], yb0 + 2.0)
via_fill('v1', eb.left + 0.5, yb0 + 0.3, X_VSS[1] - 0.5, yb0 + 1.7)
stack(X_VSS[0], yb0, X_VSS[1], yb0 + 2.0, 'm2', 'tm1')
XP = max(abs(xc(cp, 'PKM')), abs(xc(ep, 'INP')))
box('m3', -XP - 5.0, yb0, XP + 5.0, yb0 + 2.0)
box('m4', -XP - 5.0, yb0, XP + 5.0, yb0 + 2.0)
via_fill('v2', -XP - 4.8, yb0 + 0.2, XP + 4.8, yb0 + 1.8)
via_fill('v3', -XP - 4.8, yb0 + 0.2, XP + 4.8, yb0 + 1.8)
label('VSS', 'tm1', X_VSS[0], Y_IP, X_VSS[1], Y_IP + 3.0)
label('VDD', 'tm1', X_VDD[0], Y_IP, X_VDD[1], Y_IP + 3.0)

# ---- PKM -> INP, PKR -> INN: a matched pair, mirror images about x = 0
# (Metal5), a VSS line each side (Metal5, Via4 down to the bus) and a Metal4
# strip under each, from above the core's port stack up to the bus ----
for a, b in (('PKM', 'INP'), ('PKR', 'INN')):
    assert cp[a][0] == 'm3' and ep[b][0] == 'm5'
    x = xc(cp, a)
    assert abs(xc(ep, b) - x) < 1e-6, 'the pair runs straight: PKM/PKR under INP/INN'
    y0, y1 = cb.top, eb.bottom
    stack(x - WP / 2, y0 - 0.1, x + WP / 2, y0 + WP, 'm3', 'm5')
    box('m5', x - WP / 2, y0 - 0.1, x + WP / 2, y1 + WP - 0.1)
    d = WP / 2 + G + S / 2
    for s in (-1, 1):
        box('m5', x + s * d - S / 2, y0 + 0.5, x + s * d + S / 2, yb1)
        via_fill('v4', x + s * d - S / 2, yb0 + 0.2, x + s * d + S / 2, yb0 + 1.8)
    box('m4', x - d - S / 2, y0 + WP + 0.5, x + d + S / 2, yb0 + 0.1)
assert abs(xc(cp, 'PKM') + xc(cp, 'PKR')) < 1e-6 and abs(xc(ep, 'INP') + xc(ep, 'INN')) < 1e-6

# ---- under the core: VT to the EA's OUT (Metal2 under the core, up its
# left side), VC from the bias block's top step, IOUT to its pin ----
x_l = cb.left - 4.0
y_vt = cb.bottom - 3.0
assert cp['VT'][0] == 'm2' and cp['VC'][0] == 'm3' and cp['IOUT'][0] == 'm4'
assert ep['OUT'][0] == 'm5'
wire([(xc(cp, 'VT'), cb.bottom + 0.1 - W / 2), (xc(cp, 'VT'), y_vt), (x_l, y_vt),
      (x_l, yc(ep, 'OUT')), (eb.left + 0.1 - W / 2, yc(ep, 'OUT'))], ['m2', 'm2', 'm3', 'm5'], W)
stair('VC', xc(cp, 'VC'))                         # VC: the top step, left to under the core's port
wire([(xc(cp, 'VC'), step['VC']), (xc(cp, 'VC'), cb.bottom + 0.1 - W / 2)], ['m3'], W)
stack(xc(cp, 'VC') - W / 2, step['VC'] - W / 2, xc(cp, 'VC') + W / 2, step['VC'] + W / 2, 'm3', 'm4')
b = cp['IOUT'][1]
box('m4', b.left, Y_IP, b.right, cb.bottom + 0.1)
label('IOUT', 'm4', b.left, Y_IP, b.right, Y_IP + 2.0)
assert xc(bp, 'EN') > max(xc(bp, n) for n in order)   # EN: the rightmost port, straight down
b = bp['EN'][1]
box('m4', b.left, Y_IP, b.right, bb.bottom + 0.1)
label('EN', 'm4', b.left, Y_IP, b.right, Y_IP + 2.0)

# ---- TP, TN: TopMetal2 lines from the core's pads down to the coil's pads on
# the bottom edge, side by side ----
for n in ('TP', 'TN'):
    m, b = cp[n]
    assert m == 'tm2'
    x = b.center().x
    box('tm2', x - TW2 / 2, Y_IP + PAD - 0.5, x + TW2 / 2, b.top)
    label(n, 'tm2', x - PAD / 2, Y_IP, x + PAD / 2, Y_IP + PAD)
assert cp['TN'][1].center().x - cp['TP'][1].center().x > PAD + 5.0
write(sys.argv[1])
