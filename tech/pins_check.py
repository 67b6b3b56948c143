"""Can the router use every pin of a cell, and only the metal it can leave?

    python3 tech/pins_check.py CELL.gds CELL.lef X0 XPITCH Y0 YPITCH PINS

PINS: the cell's signal pins, comma-separated (its cell data): the LEF's
signal pins must be exactly these (a LEF without a pin, or lacking one,
is a fault, never a pass).

The grid is the platform's track grid (tech/template.tcl: pin_x0,
pin_xpitch, pin_y0, pin_ypitch).  For every signal pin of the LEF, with
its net taken from the GDS (tech/lef_check.py's net_of):
  - an access point: a grid point on the pin's li1 with room for an mcon,
    or on its met1, where the router's met1 pad and its via1's met2 pad
    both keep their spacing from other nets' metal: a way out;
  - every met1 piece of the pin on which a grid point lies has a way out
    (a strap walled in by the cell's own metal would catch the router,
    which prefers a pin's metal to its li1);
  - the pin's whole net on li1 and met1 is in the LEF, as the pin or, for
    metal declared internal (pin_internal), as an obstruction, and metal so
    declared really is walled in.
One line per fault; exit 0 when none, 1 with faults, 2 on bad input.
(KLayout's Python module; thin.)
"""
import re
import sys

import klayout.db as db

from lef_check import lef_shapes, net_of

# the platform's vias, as pads round a grid point (um): the met1 pad of
# L1M1_PR (0.29 x 0.23, either way round) and the met2 pad of M1M2_PR
# (0.23 square); m1.2 and m2.2 spacing 0.14 (sky130)
MCON_HALF = 0.085
M1_PAD = ((0.145, 0.115), (0.115, 0.145))
M2_PAD = 0.115
SPACE = {"met1": 0.14, "met2": 0.14}
LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}


def box(dbu, x, y, hx, hy):
    return db.Region(db.Box(round((x - hx) / dbu), round((y - hy) / dbu), round((x + hx) / dbu), round((y + hy) / dbu)))


def rects(dbu, shapes, layer):
    r = db.Region()
    for lay, (x0, y0, x1, y1) in shapes:
        if lay == layer:
            r.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    return r.merged()


def main():
    if len(sys.argv) != 8 or not sys.argv[7].strip(","):
        print("usage: pins_check.py CELL.gds CELL.lef X0 XPITCH Y0 YPITCH PIN,PIN,...", file=sys.stderr)
        sys.exit(2)
    gds, lef = sys.argv[1:3]
    x0, xp, y0, yp = (float(v) for v in sys.argv[3:7])
    want = set(p for p in sys.argv[7].split(",") if p)
    ly = db.Layout()
    try:
        ly.read(gds)
        pins, uses, obs = lef_shapes(lef)
    except Exception as e:
        print("pins_check: %s" % e, file=sys.stderr)
        sys.exit(2)
    top, dbu = ly.top_cell(), ly.dbu
    allr = {k: db.Region(top.begin_shapes_rec(ly.layer(*v))).merged() for k, v in LAYERS.items()}
    # the cell's size from its LEF (the frame check judges the GDS's marker)
    with open(lef) as fh:
        size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", fh.read())
    if not size:
        print("pins_check: no SIZE in %s" % lef, file=sys.stderr)
        sys.exit(2)
    W, H = float(size.group(1)), float(size.group(2))
    grid = [(x0 + i * xp, y0 + j * yp) for i in range(int(W / xp) + 1) for j in range(int(H / yp) + 1)
            if x0 + i * xp < W and y0 + j * yp < H]
    obs_r = {k: rects(dbu, obs, k) for k in ("li1", "met1")}
    faults = []
    have = set(p for p in pins if uses.get(p) == "SIGNAL")
    if not have:
        faults.append("the LEF has no signal pin (the cell's are %s)" % ", ".join(sorted(want)))
    for p in sorted(want - have):
        faults.append("%s: a pin of the cell, not a signal pin of the LEF" % p)
    for p in sorted(have - want):
        faults.append("%s: a signal pin of the LEF, not a pin of the cell" % p)

    def fmt(p):
        b = p.bbox()
        return "%.3f %.3f %.3f %.3f" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)

    for pin, shapes in sorted(pins.items()):
        if uses.get(pin) != "SIGNAL":
            continue
        net = net_of(ly, top, pin)
        other1 = allr["met1"] - net["met1"]
        other2 = allr["met2"] - net["met2"]

        def way_out(x, y):
            """Can the router's met1 pad and via1 sit at (x, y)?"""
            s1, s2 = SPACE["met1"], SPACE["met2"]
            m1 = any((box(dbu, x, y, hx + s1, hy + s1) & other1).is_empty() for hx, hy in M1_PAD)
            return m1 and (box(dbu, x, y, M2_PAD + s2, M2_PAD + s2) & other2).is_empty()

        pin_li, pin_m1 = rects(dbu, shapes, "li1"), rects(dbu, shapes, "met1")
        # the whole net is in the LEF: as the pin, or as declared obstruction
        for lay, pr in (("li1", pin_li), ("met1", pin_m1)):
            lost = net[lay] - pr - obs_r[lay]
            if not lost.is_empty():
                faults.append("%s: its %s at %s is in neither the pin nor the obstructions" % (pin, lay, fmt(next(lost.each()))))
        points = []
        for x, y in grid:
            on_li = (box(dbu, x, y, MCON_HALF, MCON_HALF) - pin_li).is_empty()
            on_m1 = (box(dbu, x, y, 0.001, 0.001) - pin_m1).is_empty()
            if (on_li or on_m1) and way_out(x, y):
                points.append((x, y))
        if not points:
            faults.append("%s: no access point: no track point on its li1 (with room for an mcon) or met1 lets the router's via pads keep clear of other nets" % pin)
        # every piece of the pin's met1 that a track point lands on can be left
        for piece in pin_m1.each():
            reg = db.Region(piece)
            on = [(x, y) for x, y in grid if (box(dbu, x, y, 0.001, 0.001) - reg).is_empty()]
            if on and not any(way_out(x, y) for x, y in on):
                faults.append("%s: its met1 at %s is walled in: the router can land on it and not get out (pin_internal declares such a strap)" % (pin, fmt(piece)))
        # metal of the net declared as obstruction must really be walled in
        for piece in (net["met1"] & obs_r["met1"]).each():
            reg = db.Region(piece)
            free = [(x, y) for x, y in grid if (box(dbu, x, y, 0.001, 0.001) - reg).is_empty() and way_out(x, y)]
            if free:
                faults.append("%s: its met1 at %s is declared internal but the router could use it at (%.3f, %.3f): leave it in the pin" % ((pin, fmt(piece)) + free[0]))
    for f in faults:
        print(f)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
