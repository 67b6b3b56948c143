"""Does every LEF pin lie on its own net in the cell's layout?

    python3 tech/lef_check.py CELL.gds CELL.lef

For each PIN's rectangles, which must be on li1 / met1 (signal and power pins; Magic
writes the whole net): every rectangle is covered by the GDS's drawn
shapes of that layer, none sits on a shape labelled with another pin, every
one lies on the pin's own net (the shapes joined through mcon / via1 / via2 to the
shape that carries the pin's label), and at least one sits on the labelled
shape.  The macro's ORIGIN and SIZE are the cell's areaid.standardc box
(the frame the template draws over exactly the cell), so that a placer
abuts what was drawn.  Exit 0 when all hold, 1 with
one line per fault, 2 on bad input.  (KLayout's Python module; thin.)
"""
import re
import sys

import klayout.db as db

# drawing, label: the conductors a pin's net runs on (Magic writes the whole net)
LAYERS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)),
          "met2": ((69, 20), (69, 5)), "met3": ((70, 20), (70, 5))}
# the body pins: VPB on the drawn nwell (its label 64/5), VNB on the
# pwell, which the GDS does not draw: only its label (64/59) marks it
WELLS = {"nwell": ((64, 20), (64, 5)), "pwell": (None, (64, 59))}
# areaid.standardc: the frame over exactly the cell (tech/template.tcl)
STDCELL = (81, 4)
# the conductor stack a pin's net may run through: (layer, cut to the next)
STACK = [((67, 20), (67, 44)), ((68, 20), (68, 44)), ((69, 20), (69, 44)), ((70, 20), None)]


def net_of(ly, top, pin):
    """The pin's net per conductor layer: its labelled shapes grown through
    mcon, via1 and via2 (li1 up to met3) until nothing more joins."""
    def reg(ld):
        return db.Region(top.begin_shapes_rec(ly.layer(*ld))).merged()
    cond = [reg(c) for c, _ in STACK]
    cuts = [reg(v) for _, v in STACK if v]
    net = [db.Region() for _ in STACK]
    for i, (c, _) in enumerate(STACK):
        lab = {(67, 20): (67, 5), (68, 20): (68, 5), (69, 20): (69, 5), (70, 20): (70, 5)}[c]
        texts = db.Texts(top.begin_shapes_rec(ly.layer(*lab)))
        mine = db.Texts()
        for t in texts.each():
            if t.string == pin:
                mine.insert(t)
        net[i] = cond[i].interacting(mine)
    while True:
        size = sum(r.count() for r in net)
        for i, cut in enumerate(cuts):
            net[i + 1] += cond[i + 1].interacting(cut.interacting(net[i]))
            net[i] += cond[i].interacting(cut.interacting(net[i + 1]))
            net[i].merge(); net[i + 1].merge()
        if sum(r.count() for r in net) == size:
            return {"li1": net[0], "met1": net[1], "met2": net[2], "met3": net[3]}


def well_faults(ly, top, pin, layer, rect):
    """A body pin's rect: on its well (the nwell drawn; the pwell, which is
    not drawn, off the nwell), holding no other pin's label.  Returns the
    faults and whether it holds the pin's own label."""
    dbu = ly.dbu
    (dl, dd), (tl, td) = (WELLS[layer][0] or (None, None)), WELLS[layer][1]
    x0, y0, x1, y1 = rect
    box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    where = "%s rect %.3f %.3f %.3f %.3f" % (layer, x0, y0, x1, y1)
    nwell = db.Region(top.begin_shapes_rec(ly.layer(*WELLS["nwell"][0]))).merged()
    faults = []
    if layer == "nwell" and not (box - nwell).is_empty():
        faults.append("%s: %s is not on the cell's nwell" % (pin, where))
    if layer == "pwell" and not (box & nwell).is_empty():
        faults.append("%s: %s lies on the nwell" % (pin, where))
    texts = db.Texts(top.begin_shapes_rec(ly.layer(tl, td)))
    names = {t.string for t in texts.interacting(box).each()}
    if names - {pin}:
        faults.append("%s: %s holds the label of %s" % (pin, where, ", ".join(sorted(names - {pin}))))
    return faults, pin in names


def lef_shapes(path):
    """The LEF's pins (name -> [(layer, rect)]), their uses (name -> USE)
    and its obstructions ([(layer, rect)])."""
    pins, uses, obs, pin, inobs, layer = {}, {}, [], None, False, None
    with open(path) as fh:
        for line in fh:
            t = line.strip()
            m = re.match(r"PIN (\S+)", t)
            if m:
                pin = m.group(1)
                pins.setdefault(pin, [])
                continue
            if pin and re.match(r"END %s\b" % re.escape(pin), t):
                pin = None
                continue
            if t == "OBS":
                inobs = True
                continue
            m = re.match(r"USE (\S+)", t)
            if m and pin:
                uses[pin] = m.group(1).rstrip(" ;")
            m = re.match(r"LAYER (\S+)", t)
            if m:
                layer = m.group(1)
                continue
            m = re.match(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", t)
            if m and pin:
                pins[pin].append((layer, [float(x) for x in m.groups()]))
            elif m and inobs:
                obs.append((layer, [float(x) for x in m.groups()]))
            if inobs and t.startswith("END"):
                inobs = False
    return pins, uses, obs


def lef_pins(path):
    return lef_shapes(path)[0]


def lef_box(path):
    """The macro's ORIGIN and SIZE as the box it places: x0 y0 x1 y1 (um)."""
    with open(path) as fh:
        t = fh.read()
    o = re.search(r"^\s*ORIGIN ([-0-9.]+) ([-0-9.]+) ;", t, re.M)
    s = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", t, re.M)
    if not (o and s):
        raise ValueError("%s has no ORIGIN or SIZE" % path)
    ox, oy, w, h = (float(x) for x in o.groups() + s.groups())
    return 0.0 - ox, 0.0 - oy, w - ox, h - oy


def size_faults(ly, top, lef):
    """The LEF's box against the GDS's areaid.standardc."""
    frame = db.Region(top.begin_shapes_rec(ly.layer(*STDCELL))).merged()
    if frame.is_empty():
        return ["the GDS has no areaid.standardc (%d/%d): the LEF's SIZE has nothing to agree with" % STDCELL]
    b = frame.bbox()
    dbu = ly.dbu
    drawn = (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
    box = lef_box(lef)
    if any(abs(a - d) > dbu / 2 for a, d in zip(box, drawn)):
        return ["SIZE: the LEF places %.3f %.3f %.3f %.3f (%.3f BY %.3f), the cell's areaid.standardc is %.3f %.3f %.3f %.3f (%.3f BY %.3f)"
                % (box + (box[2] - box[0], box[3] - box[1]) + drawn + (drawn[2] - drawn[0], drawn[3] - drawn[1]))]
    return []


def main():
    if len(sys.argv) != 3:
        print("usage: lef_check.py CELL.gds CELL.lef", file=sys.stderr)
        sys.exit(2)
    gds, lef = sys.argv[1:]
    ly = db.Layout()
    try:
        ly.read(gds)
        pins = lef_pins(lef)
    except Exception as e:
        print("lef_check: %s" % e, file=sys.stderr)
        sys.exit(2)
    top = ly.top_cell()
    dbu = ly.dbu
    try:
        faults = size_faults(ly, top, lef)
    except ValueError as e:
        print("lef_check: %s" % e, file=sys.stderr)
        sys.exit(2)
    if not pins:
        faults.append("no PIN in %s" % lef)
    for pin, rects in pins.items():
        own = False
        mynet = net_of(ly, top, pin)
        if not rects:
            faults.append("%s: no rect" % pin)
        for layer, (x0, y0, x1, y1) in rects:
            if layer in WELLS:
                f, mine = well_faults(ly, top, pin, layer, (x0, y0, x1, y1))
                faults.extend(f)
                own = own or mine
                continue
            if layer not in LAYERS:
                # a shape this check cannot follow is a fault, never skipped
                faults.append("%s: a rect on %s, which is neither a conductor (%s) nor a well" % (pin, layer, ", ".join(LAYERS)))
                continue
            (dl, dd), (tl, td) = LAYERS[layer]
            drawn = db.Region(top.begin_shapes_rec(ly.layer(dl, dd))).merged()
            box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            where = "%s rect %.3f %.3f %.3f %.3f" % (layer, x0, y0, x1, y1)
            if not (box - drawn).is_empty():
                faults.append("%s: %s is not on the cell's %s" % (pin, where, layer))
                continue
            if not (box - mynet[layer]).is_empty():
                faults.append("%s: %s is not on %s's own net" % (pin, where, pin))
            texts = db.Texts(top.begin_shapes_rec(ly.layer(tl, td)))
            names = {t.string for t in texts.interacting(drawn.interacting(box)).each()}
            others = names - {pin}
            if others:
                faults.append("%s: %s sits on the shape of %s" % (pin, where, ", ".join(sorted(others))))
            own = own or pin in names
        if not own and rects:
            faults.append("%s: none of its rects sits on the shape labelled %s" % (pin, pin))
    for f in faults:
        print(f)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
