"""Does a cell's GDS carry the frame the template states?

    python3 tech/frame_check.py CELL.gds EXPECT

EXPECT (tech/frame.tcl writes it) holds lines "NAME L/D | WINDOWS | RECTS"
in um: within the windows, layer L/D must be exactly the rectangles.  One
line per difference: what was expected and what was found, each as the
rectangles it is made of, then what is missing and what is extra; exit 0
when none, 1 with differences, 2 on bad input.  (KLayout's Python
module; thin.)
"""
import sys

import klayout.db as db


def rects(nums, dbu):
    v = [float(x) for x in nums.split()]
    if len(v) % 4:
        raise ValueError("%d numbers, not boxes of 4" % len(v))
    r = db.Region()
    for i in range(0, len(v), 4):
        r.insert(db.Box(*(round(x / dbu) for x in v[i:i + 4])))
    return r.merged()


def pieces(region):
    """REGION cut into horizontal strips (on Manhattan shapes, boxes),
    bottom to top, left to right."""
    return sorted(region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each(),
                  key=lambda p: (p.bbox().bottom, p.bbox().left))


def um(p, dbu):
    """A box as 'x0 y0 x1 y1', any other piece as its corners (um)."""
    if p.is_box():
        b = p.bbox()
        return "%.3f %.3f %.3f %.3f" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
    return "polygon " + " ".join("(%.3f %.3f)" % (q.x * dbu, q.y * dbu) for q in p.each_point_hull())


def show(region, dbu, most=4):
    """REGION's own pieces in um, not its polygons' bounding boxes (a box
    with a step cut out of one edge would print as the box)."""
    ps = pieces(region)
    s = ", ".join(um(p, dbu) for p in ps[:most])
    return (s + (" and %d more" % (len(ps) - most) if len(ps) > most else "")) or "nothing"


def difference(name, ld, exp, got, dbu):
    """One line: what was expected, what was found, and where they differ
    (expected and not found; found and not expected)."""
    line = "frame: %s (%s): expected %s, found %s" % (name, ld, show(exp, dbu), show(got, dbu))
    for what, part in (("missing", exp - got), ("extra", got - exp)):
        if not part.is_empty():
            line += "; %s %s" % (what, show(part, dbu))
    return line


def main():
    if len(sys.argv) != 3:
        print("usage: frame_check.py CELL.gds EXPECT", file=sys.stderr)
        sys.exit(2)
    ly = db.Layout()
    try:
        ly.read(sys.argv[1])
        with open(sys.argv[2]) as fh:
            lines = [l.rstrip("\n") for l in fh if l.strip()]
    except Exception as e:
        print("frame_check: %s" % e, file=sys.stderr)
        sys.exit(2)
    top, dbu = ly.top_cell(), ly.dbu
    if top is None or not lines:
        print("frame_check: %s" % ("no top cell in " + sys.argv[1] if top is None else sys.argv[2] + " states no shape"), file=sys.stderr)
        sys.exit(2)
    faults = []
    for line in lines:
        try:
            head, wins, want = line.split(" | ")
            name, ld = head.rsplit(" ", 1)
            l, d = (int(x) for x in ld.split("/"))
            win, exp = rects(wins, dbu), rects(want, dbu)
        except ValueError:
            print("frame_check: a line that does not parse: %s" % line, file=sys.stderr)
            sys.exit(2)
        got = db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged() & win
        exp &= win
        if not (got ^ exp).is_empty():
            faults.append(difference(name, ld, exp, got, dbu))
    for f in faults:
        print(f)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
