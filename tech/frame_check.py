"""Does a cell's GDS carry the frame the template states?

    python3 tech/frame_check.py CELL.gds EXPECT

EXPECT (tech/frame.tcl writes it) holds lines "NAME L/D | WINDOWS | RECTS"
in um: within the windows, layer L/D must be exactly the rectangles.  One
line per difference, with what was expected and what was found; exit 0
when none, 1 with differences, 2 on bad input.  (KLayout's Python
module; thin.)
"""
import sys

import klayout.db as db


def rects(nums, dbu):
    v = [float(x) for x in nums.split()]
    r = db.Region()
    for i in range(0, len(v), 4):
        r.insert(db.Box(*(round(x / dbu) for x in v[i:i + 4])))
    return r.merged()


def show(region, dbu):
    boxes = [b for b in region.each()]
    s = ", ".join("%.3f %.3f %.3f %.3f" % (p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu, p.bbox().top * dbu)
                  for p in boxes[:3])
    return (s + (" and %d more" % (len(boxes) - 3) if len(boxes) > 3 else "")) or "nothing"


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
    faults = []
    for line in lines:
        head, wins, want = line.split(" | ")
        name, ld = head.rsplit(" ", 1)
        l, d = (int(x) for x in ld.split("/"))
        win = rects(wins, dbu)
        got = db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged() & win
        exp = rects(want, dbu) & win
        if not (got ^ exp).is_empty():
            faults.append("frame: %s (%s): expected %s, found %s" % (name, ld, show(exp, dbu), show(got, dbu)))
    for f in faults:
        print(f)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
