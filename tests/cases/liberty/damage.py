"""Deliberate test damage: broken copies of a Liberty file, for the tests that must catch them.

    python damage.py MODE IN.lib OUT.lib [ARG...]
MODE  drop-arc     the last timing group of the first cell's first output removed
      misspell     the first timing group's 'related_pin' written 'related_pn'
      double       every table, capacitance and leakage value x 2
      swap-edges   rise and fall exchanged: cell_rise / cell_fall,
                   rise_transition / fall_transition, rise_power / fall_power,
                   rise_capacitance / fall_capacitance
      swap-sense   every timing_sense the other way
      reverse-when every literal of every `when` (and sdf_cond) inverted
      min-for-max  written from the characterization's JSON (ARG) by the
                   writer with every max() a min() (pin capacitance over the
                   input's arcs, max_capacitance)
      scale        one table's 2 x 2 grid points around (I, I+1) x (J, J+1)
                   x FACTOR: ARG = PIN RELATED_PIN GROUP TABLE I J FACTOR
                   (GROUP timing or internal_power; the first such group)
      scale-attr   one pin attribute x FACTOR: ARG = PIN ATTRIBUTE FACTOR
      scale-leak   the N-th leakage_power value x FACTOR: ARG = N FACTOR
      drop-pin     the first cell's first output pin group removed (with its
                   timing and internal_power)
      drop-leakage the first cell's cell_leakage_power removed
      drop-table   the first cell's first timing group's cell_rise table
                   removed
      grid-point   the first cell's first timing group's fall_transition at
                   the grid's first point (0, 0) x 2.1, as a glitch read
                   for the edge once made it
    python damage.py batch LIST   one copy per line of LIST: MODE IN OUT [ARG...]
"""
import os
import sys

from liberty.parser import parse_liberty
from liberty.types import EscapedString

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def groups_of(cell, kind):
    for p in cell.get_groups("pin"):
        for g in p.get_groups(kind):
            yield p, g


def set_attr(group, name, value):
    for a in group.attributes:
        if a.name == name:
            a.value = value
            return
    sys.exit("damage.py: no attribute %s" % name)


def attr(group, name):
    for a in group.attributes:
        if a.name == name:
            return a.value
    return None


def invert_when(w):
    return "&".join(x[1:] if x.startswith("!") else "!" + x for x in str(w).strip('"').split("&"))


def min_for_max(src_json, dst):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "tech"))
    import builtins
    import json
    import liberty_write
    liberty_write.max = builtins.min
    with open(src_json) as fh:
        c = json.load(fh)
    text = str(liberty_write.library("adx_" + c["lib"], [c])) + "\n"
    with open(dst, "w") as fh:
        fh.write(text)


def main():
    if sys.argv[1] == "batch":
        # one copy per line of ARG: MODE IN OUT [ARG...]
        with open(sys.argv[2]) as fh:
            for line in fh:
                if line.strip():
                    damage(*line.split())
        return
    damage(*sys.argv[1:])


def damage(mode, src, dst, *args):
    if mode == "min-for-max":
        min_for_max(args[0], dst)
        return
    with open(src) as fh:
        text = fh.read()
    if mode == "misspell":
        at = text.index("related_pin", text.index("timing ()"))
        text = text[:at] + "related_pn" + text[at + len("related_pin"):]
    else:
        lib = parse_liberty(text)
        cells = lib.get_groups("cell")
        if mode == "drop-arc":
            for p in cells[0].get_groups("pin"):
                ts = p.get_groups("timing")
                if ts:
                    p.groups.remove(ts[-1])
                    break
        elif mode == "double":
            for c in cells:
                for kind in ("timing", "internal_power"):
                    for _, g in groups_of(c, kind):
                        for t in TABLES:
                            for tab in g.get_groups(t):
                                tab.set_array("values", tab.get_array("values") * 2)
                for p in c.get_groups("pin"):
                    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                        if attr(p, a) is not None:
                            set_attr(p, a, float(attr(p, a)) * 2)
                for lp in c.get_groups("leakage_power"):
                    set_attr(lp, "value", float(attr(lp, "value")) * 2)
                set_attr(c, "cell_leakage_power", float(attr(c, "cell_leakage_power")) * 2)
        elif mode == "swap-edges":
            for c in cells:
                for kind in ("timing", "internal_power"):
                    for _, g in groups_of(c, kind):
                        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
                            ga, gb = g.get_groups(a), g.get_groups(b)
                            if ga and gb:
                                va, vb = ga[0].get_array("values"), gb[0].get_array("values")
                                ga[0].set_array("values", vb)
                                gb[0].set_array("values", va)
                for p in c.get_groups("pin"):
                    r, f = attr(p, "rise_capacitance"), attr(p, "fall_capacitance")
                    if r is not None:
                        set_attr(p, "rise_capacitance", f)
                        set_attr(p, "fall_capacitance", r)
        elif mode == "swap-sense":
            other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
            for c in cells:
                for _, g in groups_of(c, "timing"):
                    s = str(attr(g, "timing_sense")).strip('"')
                    set_attr(g, "timing_sense", EscapedString(other[s]))
        elif mode == "reverse-when":
            for c in cells:
                for kind in ("timing", "internal_power"):
                    for _, g in groups_of(c, kind):
                        for a in ("when", "sdf_cond"):
                            if attr(g, a) is not None:
                                set_attr(g, a, EscapedString(invert_when(attr(g, a))))
        elif mode == "scale":
            pin, rel, kind, table, i, j, f = args[0], args[1], args[2], args[3], int(args[4]), int(args[5]), float(args[6])
            for c in cells:
                for p, g in groups_of(c, kind):
                    if str(p.args[0]).strip('"') == pin and str(attr(g, "related_pin")).strip('"') == rel:
                        tab = g.get_groups(table)[0]
                        v = tab.get_array("values")
                        v[i:i + 2, j:j + 2] *= f
                        tab.set_array("values", v)
                        break
                else:
                    sys.exit("damage.py: no %s group %s->%s" % (kind, rel, pin))
        elif mode == "scale-attr":
            pin, name, f = args[0], args[1], float(args[2])
            for c in cells:
                for p in c.get_groups("pin"):
                    if str(p.args[0]).strip('"') == pin:
                        set_attr(p, name, float(attr(p, name)) * f)
        elif mode == "drop-pin":
            c = cells[0]
            outs = [p for p in c.get_groups("pin") if str(attr(p, "direction")).strip('"') == "output"]
            if not outs:
                sys.exit("damage.py: no output pin")
            c.groups.remove(outs[0])
        elif mode == "drop-leakage":
            c = cells[0]
            n = len(c.attributes)
            c.attributes = [a for a in c.attributes if a.name != "cell_leakage_power"]
            if len(c.attributes) == n:
                sys.exit("damage.py: no cell_leakage_power")
        elif mode == "drop-table":
            ts = [g for _, g in groups_of(cells[0], "timing")]
            tabs = ts[0].get_groups("cell_rise") if ts else []
            if not tabs:
                sys.exit("damage.py: no timing group with a cell_rise table")
            ts[0].groups.remove(tabs[0])
        elif mode == "grid-point":
            ts = [g for _, g in groups_of(cells[0], "timing")]
            tabs = ts[0].get_groups("fall_transition") if ts else []
            if not tabs:
                sys.exit("damage.py: no timing group with a fall_transition table")
            v = tabs[0].get_array("values")
            v[0, 0] *= 2.1
            tabs[0].set_array("values", v)
        elif mode == "scale-leak":
            n, f = int(args[0]), float(args[1])
            for c in cells:
                lp = c.get_groups("leakage_power")[n]
                set_attr(lp, "value", float(attr(lp, "value")) * f)
        else:
            sys.exit("damage.py: unknown mode " + mode)
        text = str(lib) + "\n"
    with open(dst, "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
