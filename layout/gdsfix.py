"""Two layers that Magic's GDS of the core lacks or leaves in pieces.

Usage: python3 layout/gdsfix.py build/layout/core.gds

- EXTBlock (111/0): Magic writes rppd without it. In every cell with an rppd body (PolyRes
  128/0), one rectangle covers the row of units and their poly heads, 0.18 um beyond them
  (Rppd.d), so the units of a row share one block (EXTB.b).
- ThickGateOx (44/0): every MOS of the core is a 3.3 V device; each generator cell brings its
  own ThickGateOx, and between devices side by side they leave slivers and notches (TGO.f).
  The top cell gets the union of them with gaps of up to 4 um closed.
"""
import sys
import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
um = lambda v: int(round(v / layout.dbu))
poly, polyres, ext, tgo = (layout.layer(n, 0) for n in (5, 128, 111, 44))
blocks = 0
for cell in layout.each_cell():
    res = db.Region(cell.shapes(polyres))
    if res.is_empty():
        continue
    body = db.Region(cell.shapes(poly)).merged().interacting(res) + res
    cell.shapes(ext).insert(body.bbox().enlarged(um(0.18), um(0.18)))
    blocks += 1
top = layout.top_cell()
oxide = db.Region(top.begin_shapes_rec(tgo)).merged()
top.shapes(tgo).insert(oxide.sized(um(2.0)).sized(-um(2.0)))
layout.write(gds)
print(f"gdsfix: EXTBlock in {blocks} rppd cells, ThickGateOx joined into {oxide.sized(um(2.0)).sized(-um(2.0)).count()} regions in {gds}")
