"""Check that every adx_ cell inside the merged block GDS is, layer by layer,
the cell built from source in build/cells (not a stale or foreign copy):
the XOR of every layer is empty and the labels are the same.

usage: python3 gds_same.py MERGED.gds CELLDIR CELL...   (needs klayout.db)
prints one line per cell and 'gds_same: N same, M differ'; exit 1 on any difference
"""
import os, sys
import klayout.db as db

def shapes(layout, cell):
    geo, texts = {}, set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            geo[key] = r
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                texts.add((key, t.string, t.x, t.y))
            it.next()
    return geo, texts

merged, celldir, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
big = db.Layout()
big.read(merged)
bad = 0
for c in cells:
    ref = db.Layout()
    ref.read(os.path.join(celldir, c + ".gds"))
    a, b = big.cell(c), ref.cell(c)
    if a is None or b is None:
        print(f"gds_same: {c}: {'missing in merged GDS' if a is None else 'missing in cell GDS'}")
        bad += 1
        continue
    ga, ta = shapes(big, a)
    gb, tb = shapes(ref, b)
    diffs = [f"{l}/{d}" for (l, d) in sorted(set(ga) | set(gb))
             if not (ga.get((l, d), db.Region()) ^ gb.get((l, d), db.Region())).is_empty()]
    if ta != tb:
        diffs.append("labels")
    print(f"gds_same: {c}: " + ("same" if not diffs else "DIFFERS on " + " ".join(diffs)))
    bad += 1 if diffs else 0
print(f"gds_same: {len(cells) - bad} same, {bad} differ")
sys.exit(1 if bad else 0)
