"""The IP's abstract: build/lef/habiq.lef from build/gds/habiq.gds (klayout.db).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/lef.py build/gds/habiq.gds build/lef/habiq.lef
A MACRO of CLASS BLOCK, its SIZE the cell's bounding box (ORIGIN puts that
box's lower left corner at 0 0); a PIN for each port label of the top cell
(its labelled pin shape, on the kit's LEF layer names of
sg13g2_stdcell/lef/sg13g2_tech.lef), and an OBS rectangle a metal over the
bounding box of all that metal.
"""
import os
import sys

from draw import db, pins, LAYERS, METALS

LEF = {'m1': 'Metal1', 'm2': 'Metal2', 'm3': 'Metal3', 'm4': 'Metal4', 'm5': 'Metal5',
       'tm1': 'TopMetal1', 'tm2': 'TopMetal2'}
USE = {'VDD': 'POWER', 'VSS': 'GROUND'}

src, out = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
c = ly.top_cell()
bb = c.dbbox()
ports = pins(ly, c)
assert sorted(ports) == sorted('VDD VSS EN TP TN IOUT'.split()), sorted(ports)


def rect(b):
    return f'RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;'


lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
         f'MACRO {c.name}', '  CLASS BLOCK ;', f'  FOREIGN {c.name} 0 0 ;',
         f'  ORIGIN {-bb.left:.3f} {-bb.bottom:.3f} ;',
         f'  SIZE {bb.width():.3f} BY {bb.height():.3f} ;']
for net, (m, b) in sorted(ports.items()):
    lines += [f'  PIN {net}', '    DIRECTION INOUT ;', f'    USE {USE.get(net, "SIGNAL")} ;',
              '    PORT', f'      LAYER {LEF[m]} ;', f'        {rect(b)}', '    END', f'  END {net}']
lines.append('  OBS')
for m in METALS:
    r = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS[m])))
    if not r.is_empty():
        lines += [f'    LAYER {LEF[m]} ;', f'      {rect(r.bbox().to_dtype(ly.dbu))}']
lines += ['  END', f'END {c.name}', '', 'END LIBRARY', '']
os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
open(out, 'w').write('\n'.join(lines))
print(f'wrote {out}: {c.name} {bb.width():.2f} x {bb.height():.2f} um, pins {" ".join(sorted(ports))}')
