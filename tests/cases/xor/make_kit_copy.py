#!/usr/bin/env python3
# Deliberate test bug: a kit cell copied and renamed as if it were ours,
# which the kit-XOR check (tech/kit_xor.py) must find equal to the kit's.
# tests/cases/xor/make_kit_copy.py OUTDIR [-cell inv_1] [-name adx_copy_1]
#                                  [-mirror none|x|y|xy] [-nudge] [-kit KITDIR]
#
# Writes OUTDIR/NAME.gds: the kit cell sky130_fd_sc_hd__CELL (every layer,
# flattened) renamed NAME, optionally mirrored in place (about its box
# centre) in X, Y or both.  -nudge shifts its diff 65/20 by 5 nm, a
# near-copy of the same sizes that tech/kit_xor.py must XOR and find unequal.
# Test-time only: OUTDIR is under build/, the output is never committed.
import os
import sys

import klayout.db as db

args = sys.argv[1:]
opts = {"cell": "inv_1", "name": "adx_copy_1", "mirror": "none", "nudge": False,
        "kit": os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref",
                            "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")}
out = None
while args:
    a = args.pop(0)
    if a == "-nudge":
        opts["nudge"] = True
    elif a.startswith("-") and a[1:] in opts and args:
        opts[a[1:]] = args.pop(0)
    elif out is None and not a.startswith("-"):
        out = a
    else:
        sys.exit("usage: make_kit_copy.py OUTDIR [-cell C] [-name N] [-mirror none|x|y|xy] [-nudge] [-kit GDS]")
if out is None or opts["mirror"] not in ("none", "x", "y", "xy"):
    sys.exit("usage: make_kit_copy.py OUTDIR [-cell C] [-name N] [-mirror none|x|y|xy] [-nudge] [-kit GDS]")
kitgds = opts["kit"]
if os.path.isdir(kitgds):
    kitgds = os.path.join(kitgds, "sky130_fd_sc_hd.gds")

kit = db.Layout()
kit.read(kitgds)
src = kit.cell("sky130_fd_sc_hd__" + opts["cell"])
if src is None:
    sys.exit("no cell sky130_fd_sc_hd__%s in %s" % (opts["cell"], kitgds))
box = src.bbox()
cx, cy = box.center().x, box.center().y
# mirror about the box centre: x -> 2cx - x and/or y -> 2cy - y
t = {"none": db.Trans(), "x": db.Trans(0, True, 0, 2 * cy),
     "y": db.Trans(2, True, 2 * cx, 0), "xy": db.Trans(2, False, 2 * cx, 2 * cy)}[opts["mirror"]]

ly = db.Layout()
ly.dbu = kit.dbu
dst = ly.create_cell(opts["name"])
for li in kit.layer_indexes():
    info = kit.get_info(li)
    r = db.Region(src.begin_shapes_rec(li)).transformed(t)
    if opts["nudge"] and (info.layer, info.datatype) == (65, 20):
        r.move(5, 0)
    dst.shapes(ly.layer(info)).insert(r)
os.makedirs(out, exist_ok=True)
path = os.path.join(out, opts["name"] + ".gds")
ly.write(path)
print(path)
