#!/usr/bin/env python3
# tech/kit_xor.py : no cell of ours is a copy of a cell of sky130_fd_sc_hd.
#
#   python3 tech/kit_xor.py [-kit KITDIR] OURS.gds...
#   klayout -b -r tech/kit_xor.py -rd gds="OURS.gds ..." [-rd kit=KITDIR]
#
# Every top cell of every OURS.gds is compared with every kit cell
# (sky130_fd_sc_hd__*, and the sky130_ef_sc_hd__* fill/decap cells shipped
# beside them) of every *.gds of KITDIR (default
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds) on diff 65/20, poly 66/20
# and met1 68/20.  The kit cell is taken as drawn and mirrored in X, in Y
# and in both; each variant is moved so that the bounding box of its three
# layers starts where ours does (for an unmoved copy that is the origin
# itself).  A cell equals a kit cell when the XOR is empty on all three
# layers.  Every GDS read stays loaded to the end (a region taken from a
# layout that is freed can silently lose its shapes).  Only kit cells with the same per-layer bounding-box sizes and
# areas (invariant under the mirrors) are XORed.
#
# One line per cell:
#   XOR CELL: no kit cell equal (N compared, M same-size candidates XORed)
#   XOR CELL: EQUAL to sky130_fd_sc_hd__X [mirrored ...]
# Exit 0 if none is equal, 1 if any is, 2 on bad input.
import glob
import os
import sys

import klayout.db as db

LAYERS = (("diff", 65, 20), ("poly", 66, 20), ("met1", 68, 20))
PREFIX = ("sky130_fd_sc_hd__", "sky130_ef_sc_hd__")  # ef: the fill/decap cells shipped in the same GDS
# kit variants: name, transformation (before re-alignment)
VARIANTS = (("", db.Trans.R0), (" mirrored in X", db.Trans.M0),
            (" mirrored in Y", db.Trans.M90), (" mirrored in X and Y", db.Trans.R180))


def bad(msg):
    print("kit_xor: " + msg, file=sys.stderr)
    sys.exit(2)


_keep = []  # the layouts read: keep them alive while their regions are in use


def read(path):
    if not os.path.isfile(path):
        bad("no such file: %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError on any bad stream
        bad("cannot read GDS %s: %s" % (path, str(e).splitlines()[0] if str(e) else e))
    _keep.append(ly)
    return ly


def regions(ly, cell):
    """The cell's three layers, flattened and merged, in database units of 1 nm."""
    out = []
    for _, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if ly.dbu != 0.001:
            r.transform(db.ICplxTrans(ly.dbu / 0.001))
        r.merge()
        out.append(r)
    return out


def signature(regs):
    """Per layer: bbox width, height and area -- unchanged by the mirrors."""
    sig = []
    for r in regs:
        b = r.bbox()
        sig.append((b.width(), b.height(), r.area()) if not r.is_empty() else (0, 0, 0))
    return tuple(sig)


def bbox(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def main(gds_files, kitdir):
    if not gds_files:
        bad("usage: kit_xor.py [-kit KITDIR] OURS.gds...  (no GDS given)")
    if not os.path.isdir(kitdir):
        bad("kit GDS folder not found: %s" % kitdir)
    kitfiles = sorted(glob.glob(os.path.join(kitdir, "*.gds")))
    if not kitfiles:
        bad("no *.gds in kit folder %s" % kitdir)

    # kit cells, grouped by signature
    kit = {}
    nkit = 0
    for f in kitfiles:
        ly = read(f)
        for c in ly.each_cell():
            if not c.name.startswith(PREFIX):
                continue
            regs = regions(ly, c)
            nkit += 1
            kit.setdefault(signature(regs), []).append((c.name, regs))
    if nkit == 0:
        bad("no %s* cell in %s" % ("*/".join(PREFIX), kitdir))

    ours = []
    for f in gds_files:
        ly = read(f)
        tops = ly.top_cells()
        if not tops:
            bad("no cell in %s" % f)
        for c in tops:
            regs = regions(ly, c)
            if all(r.is_empty() for r in regs):
                bad("%s in %s has no shape on diff 65/20, poly 66/20 or met1 68/20" % (c.name, f))
            ours.append((c.name, regs))

    anyequal = False
    for name, regs in ours:
        cands = kit.get(signature(regs), [])
        ob = bbox(regs)
        equal = None
        for kname, kregs in cands:
            kb = bbox(kregs)
            for vname, t in VARIANTS:
                tb = kb.transformed(db.Trans(t))
                # move the mirrored kit layers so their box starts where ours does
                m = db.Trans(ob.left - tb.left, ob.bottom - tb.bottom) * db.Trans(t)
                if all((o ^ k.transformed(m)).is_empty() for o, k in zip(regs, kregs)):
                    equal = kname + vname
                    break
            if equal:
                break
        if equal:
            anyequal = True
            print("XOR %s: EQUAL to %s" % (name, equal))
        else:
            print("XOR %s: no kit cell equal (%d compared, %d same-size candidates XORed)"
                  % (name, nkit, len(cands)))
        sys.stdout.flush()
    return 1 if anyequal else 0


def default_kitdir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        bad("PDK_ROOT is not set and no kit folder given")
    return os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds")


if "gds" not in globals() and "kit" not in globals() and sys.argv[0].endswith(".py"):
    # python3 tech/kit_xor.py [-kit DIR] FILES...
    args = sys.argv[1:]
    kitdir = None
    files = []
    while args:
        a = args.pop(0)
        if a in ("-kit", "--kit"):
            if not args:
                bad("-kit needs a folder")
            kitdir = args.pop(0)
        elif a.startswith("-"):
            bad("unknown option %s; usage: kit_xor.py [-kit KITDIR] OURS.gds..." % a)
        else:
            files.append(a)
    sys.exit(main(files, kitdir or default_kitdir()))
else:
    # klayout -b -r tech/kit_xor.py -rd gds="A.gds B.gds" [-rd kit=DIR]
    g = globals()
    files = str(g.get("gds", "")).split()
    kitdir = str(g["kit"]) if g.get("kit") else default_kitdir()
    sys.exit(main(files, kitdir))
