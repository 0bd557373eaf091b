"""Drawing helpers that Habiq's layout scripts share (IHP SG13G2, klayout.db).

layout/core.py, layout/ea.py, layout/bias.py and layout/top.py each start
one layout with `new(cell)`, then place the kit's PCells (library SG13_dev)
one at a time and draw explicit rectangles with the helpers below, which
act on that layout's top cell. Units are um; every coordinate is snapped to
the 5 nm grid. No routing: every shape is placed by the calling script.
"""
import os
import sys

KL = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path += [os.path.join(KL, 'python'),
             os.path.join(KL, 'python', 'pycell4klayout-api', 'source', 'python')]
import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's PCell code imports pya)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'v1': (19, 0),
          'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0), 'm4': (50, 0),
          'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0),
          'tv2': (133, 0), 'tm2': (134, 0), 'nwell': (31, 0), 'mim': (36, 0)}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1', 'tm2']
VIAS = ['v1', 'v2', 'v3', 'v4', 'tv1', 'tv2']
# via side and space (um); TopVia2 0.9 square at 1.06 space
VIA = {'cont': (0.16, 0.20), 'v1': (0.19, 0.29), 'v2': (0.19, 0.29), 'v3': (0.19, 0.29),
       'v4': (0.19, 0.29), 'tv1': (0.42, 0.42), 'tv2': (0.9, 1.06)}
# enclosure the stack leaves around each via field
INSET = {'v1': 0.06, 'v2': 0.06, 'v3': 0.06, 'v4': 0.06, 'tv1': 0.42, 'tv2': 0.5}

ly = None   # the layout being drawn (set by new)
top = None  # its top cell
L = {}      # layer name -> layer index in ly


def new(cell):
    """Start a layout of the kit's technology with one top cell `cell`."""
    global ly, top, L
    ly = db.Layout()
    ly.dbu = 0.001
    tech = db.Technology()
    tech.load(os.path.join(KL, 'tech', 'sg13g2.lyt'))
    db.Technology.register_technology(tech)
    ly.technology_name = 'sg13g2'
    top = ly.create_cell(cell)
    L = {k: ly.layer(*v) for k, v in LAYERS.items()}
    return ly, top


def snap(v):
    return round(v / 0.005) * 0.005


def box(lay, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(L[lay]).insert(db.DBox(x1, y1, x2, y2))
    return x1, y1, x2, y2


def via_fill(v, x1, y1, x2, y2):
    """As many vias (or contacts) as fit in the rectangle, centred."""
    s, sp = VIA[v]
    nx = int((x2 - x1 + sp) / (s + sp) + 1e-6)
    ny = int((y2 - y1 + sp) / (s + sp) + 1e-6)
    assert nx > 0 and ny > 0, (v, x1, y1, x2, y2)
    x0 = snap((x1 + x2 - nx * s - (nx - 1) * sp) / 2)
    y0 = snap((y1 + y2 - ny * s - (ny - 1) * sp) / 2)
    for i in range(nx):
        for j in range(ny):
            box(v, x0 + i * (s + sp), y0 + j * (s + sp), x0 + i * (s + sp) + s, y0 + j * (s + sp) + s)


def stack(x1, y1, x2, y2, lo, hi, iy=None):
    """Metal lo..hi (names) over one rectangle, with the vias between them."""
    a, b = METALS.index(lo), METALS.index(hi)
    for m in METALS[a:b + 1]:
        box(m, x1, y1, x2, y2)
    for v in VIAS[a:b]:
        i = INSET[v]
        via_fill(v, x1 + i, y1 + (i if iy is None else iy), x2 - i, y2 - (i if iy is None else iy))


def label(net, metal, x1, y1, x2, y2):
    """Port: a drawn shape, its pin shape and the text, all in the top cell."""
    n = LAYERS[metal][0]
    box(metal, x1, y1, x2, y2)
    top.shapes(ly.layer(n, 2)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    t = db.DText(net, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
    top.shapes(ly.layer(n, 25)).insert(t)
    top.shapes(ly.layer(n, 2)).insert(t)


def um(v):
    return f'{v:.4g}u'


def pcell(name, **p):
    c = ly.create_cell(name, 'SG13_dev', p)
    assert c is not None, name
    return c


def place(c, x, y, rot=0):
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(rot, False, db.DVector(snap(x), snap(y)))))


def shapes_of(c, lay):
    r = db.Region(c.begin_shapes_rec(L[lay]))
    return sorted((p.bbox().to_dtype(ly.dbu) for p in r.each_merged()), key=lambda b: b.left)


class Mos:
    """One MOS PCell with its Activ's lower left corner at (x, y)."""

    def __init__(self, kind, w, l, ng, x, y):
        c = pcell(kind, w=um(w), l=um(l), ng=str(ng))
        a = shapes_of(c, 'activ')[0]
        dx, dy = snap(x - a.left), snap(y - a.bottom)
        place(c, dx, dy)
        self.x0, self.y0 = a.left + dx, a.bottom + dy
        self.x1, self.y1 = a.right + dx, a.top + dy
        self.xc = (self.x0 + self.x1) / 2
        self.strips = [b.center().x + dx for b in shapes_of(c, 'm1')]
        self.gates = [(b.left + dx, b.right + dx) for b in shapes_of(c, 'poly')]
        assert len(self.strips) == ng + 1 and len(self.gates) == ng

    def gate_bar(self, side):
        """Poly bar over the finger ends, contacts, Metal1 bar; returns the Metal1 bar."""
        gx1, gx2 = self.gates[0][0], self.gates[-1][1]
        s = 1 if side == 'top' else -1
        yb = self.y1 if side == 'top' else self.y0
        box('poly', gx1, yb + s * 0.10, gx2, yb + s * 0.48)
        via_fill('cont', gx1 + 0.07, min(yb + s * 0.25, yb + s * 0.41), gx2 - 0.07,
                 max(yb + s * 0.25, yb + s * 0.41))
        return box('m1', gx1, yb + s * 0.20, gx2, yb + s * 0.46)

    def sd_vias(self, parity, ya, yb):
        """Via1 columns on the strips of one parity (None: all) between ya and yb."""
        for i, cx in enumerate(self.strips):
            if parity is None or i % 2 == parity:
                box('m1', cx - 0.105, ya - 0.05, cx + 0.105, yb + 0.05)
                via_fill('v1', cx - 0.095, ya, cx + 0.095, yb)

    def extend(self, parity, ya, yb):
        """Metal1 extension of the strips of one parity (None: all) from ya to yb."""
        for i, cx in enumerate(self.strips):
            if parity is None or i % 2 == parity:
                box('m1', cx - 0.08, ya, cx + 0.08, yb)


def bar_tap(x, bar, hi, w=0.8):
    """Via stack from a Metal1 gate bar up to metal hi, centred at x."""
    stack(x - w / 2, bar[1], x + w / 2, bar[3], 'm1', hi, iy=0.03)


def width(kind, w, l, ng):
    """Activ width of a MOS PCell of these sizes (um)."""
    return shapes_of(pcell(kind, w=um(w), l=um(l), ng=str(ng)), 'activ')[0].width()


def ptap(x, y, w, h):
    place(pcell('ptap1', w=um(w), l=um(h)), x, y)


def ntap(x, y, w, h):
    place(pcell('ntap1', w=um(w), l=um(h)), x, y)


def mim(side, x, y):
    """cap_cmim with its MIM's lower left corner at (x, y); returns the MIM box
    and its top plate's TopMetal1 box (the PCell's inset depends on the size)."""
    c = pcell('cmim', w=um(side), l=um(side))
    m, t = shapes_of(c, 'mim')[0], shapes_of(c, 'tm1')[0]
    place(c, x - m.left, y - m.bottom)
    return ((x, y, x + side, y + side),
            (x + t.left - m.left, y + t.bottom - m.bottom, x + t.right - m.left, y + t.top - m.bottom))


def write(path):
    ly.write(path)


# ---- helpers of the IP's top level (layout/top.py) and its LEF (layout/lef.py) ----

def pins(layout, cell):
    """Ports of a cell: {net: (metal, DBox)} from the texts on the pin layers
    (n/2) of its top cell and the pin shape under each text."""
    out = {}
    for m in METALS:
        li = layout.find_layer(LAYERS[m][0], 2)
        if li is None:
            continue
        shapes = list(cell.shapes(li).each())
        boxes = [s.dbbox() for s in shapes if not s.is_text()]
        for s in shapes:
            if s.is_text():
                p = db.DPoint(s.dtext.x, s.dtext.y)
                hit = [b for b in boxes if b.contains(p)]
                assert hit and s.text_string not in out, (s.text_string, m)
                out[s.text_string] = (m, hit[0])
    return out


def block(path):
    """A block's GDS copied into the layout as a cell of its own (with its
    hierarchy); returns the cell, its bounding box and its ports (pins)."""
    src = db.Layout()
    src.read(path)
    sc = src.top_cell()
    c = ly.create_cell(sc.name)
    c.copy_tree(sc)
    return c, sc.dbbox(), pins(src, sc)


def wire(pts, layers, w):
    """A Manhattan wire of width w through the points, segment k on
    layers[k]; a via stack (w x w) joins two segments of different metals."""
    for k, (a, b) in enumerate(zip(pts, pts[1:])):
        assert a[0] == b[0] or a[1] == b[1], (a, b)
        box(layers[k], min(a[0], b[0]) - w / 2, min(a[1], b[1]) - w / 2,
            max(a[0], b[0]) + w / 2, max(a[1], b[1]) + w / 2)
        if k and layers[k] != layers[k - 1]:
            lo, hi = sorted((layers[k - 1], layers[k]), key=METALS.index)
            stack(a[0] - w / 2, a[1] - w / 2, a[0] + w / 2, a[1] + w / 2, lo, hi)
