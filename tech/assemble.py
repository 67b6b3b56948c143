"""Assemble a test GDS from separate cell GDS files, as OpenROAD merges them.

usage: python3 assemble.py SPEC OUT.gds CELLDIR KITGDS

SPEC lines (written by tech/arrays.tcl, the one place arrangements are made):
    top NAME                      a top cell to create
    inst TOP CELL X Y ORIENT W H  place CELL's abutment box (W x H um) with
                                  its lower-left corner at (X, Y), ORIENT in
                                  R0 MX MY R180 (LEF orientations N FS FN S)
Our cells come from CELLDIR/CELL.gds, kit cells from KITGDS.  Only cells are
copied; no geometry is made here.
"""
import os
import sys

import klayout.db as db

ORIENT = {  # (mirror about x first, rotation in degrees)
    "R0": (False, 0), "MX": (True, 0), "MY": (True, 180), "R180": (False, 180),
}


def main():
    spec, out, celldir, kitgds = sys.argv[1:5]
    lay = db.Layout()
    lay.dbu = 0.001
    kit = db.Layout()
    kit.read(kitgds)
    libs = {}
    tops = {}
    for raw in open(spec):
        f = raw.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "top":
            tops[f[1]] = lay.create_cell(f[1])
            continue
        top, cell, x, y, orient, w, h = f[1], f[2], *map(float, f[3:5]), f[5], *map(float, f[6:8])
        if cell not in libs:
            if kit.has_cell(cell):
                src = kit.cell(cell)
            else:
                path = os.path.join(celldir, cell + ".gds")
                if not os.path.exists(path):
                    sys.exit(f"assemble: no GDS for cell {cell} ({path})")
                one = db.Layout()
                one.read(path)
                if not one.has_cell(cell):
                    sys.exit(f"assemble: {path} holds no cell named {cell}")
                src = one.cell(cell)
            dst = lay.create_cell(cell)
            dst.copy_tree(src)
            libs[cell] = dst
        mirror, rot = ORIENT[orient]
        # place the abutment box's lower-left corner at (x, y)
        dx = x + (w if orient in ("MY", "R180") else 0.0)
        dy = y + (h if orient in ("MX", "R180") else 0.0)
        t = db.DCplxTrans(1.0, rot, mirror, dx, dy)
        tops[top].insert(db.DCellInstArray(libs[cell].cell_index(), t))
    if len(tops) != 1:
        # several tops: put them under one, so one DRC run sees them all
        allc = lay.create_cell("ALL")
        for c in tops.values():
            allc.insert(db.DCellInstArray(c.cell_index(), db.DTrans()))
    lay.write(out)


if __name__ == "__main__":
    main()
