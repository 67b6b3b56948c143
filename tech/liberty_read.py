"""Read a Liberty file for Tcl (the thin Python layer: liberty-parser
reads, Tcl does the rest).

    python tech/liberty_read.py LIB CELL IN OUT WHEN TABLE[,TABLE...]
      -> TABLE index_1 ... / TABLE index_2 ... / TABLE values row ...
    python tech/liberty_read.py -dump LIB
      -> the whole library as one Tcl dict (below)
    python tech/liberty_read.py -dumps LIB...
      -> {LIB {dump} ...}, several files in one run

WHEN is the arc's condition as written in the Liberty ("" for none).
Exit 1 with a message when the cell, arc or table is not there.

The dump: {library {ATTR VALUE ...} cells {CELL {ATTR VALUE ... leakage
{{when W value V} ...} pins {PIN {ATTR VALUE ... timing {{ATTR VALUE ...
tables {NAME {index_1 {..} index_2 {..} values {{row} ..}}}} ..}
internal_power {{ATTR VALUE ... tables {..}} ..}}}}}}: every simple
attribute as written (quotes removed), every table as numbers.
"""
import sys

from liberty.parser import parse_liberty
from liberty.types import Group


def parse(lib):
    try:
        with open(lib) as fh:
            return parse_liberty(fh.read())
    except Exception as e:  # a damaged file: say where, not a trace
        sys.exit("liberty_read: cannot parse %s: %s" % (lib, e))


def tcl(x):
    """A Tcl word: braced, so that '!', '&', '[' and spaces stay as written."""
    s = str(x)
    if "{" in s or "}" in s or "\\" in s:
        sys.exit("liberty_read: a value holds a brace or backslash: %r" % s)
    return "{%s}" % s


def value(v):
    if isinstance(v, list):
        return " ".join(value(x) for x in v)
    return str(v).strip('"')


def attrs(g):
    out = []
    for a in g.attributes:
        out += [tcl(a.name), tcl(value(a.value))]
    return out


def index(g, name):
    """A table's axis; {} where the table has none (a one-axis table)."""
    if g.get(name) is None:
        return ""
    return " ".join("%g" % x for x in g.get_array(name).flatten())


def table(g):
    rows = g.get_array("values")
    return "index_1 {%s} index_2 {%s} values {%s}" % (
        index(g, "index_1"), index(g, "index_2"),
        " ".join("{%s}" % " ".join("%g" % x for x in row) for row in rows))


def arc(g):
    tabs = [sub for sub in g.groups if isinstance(sub, Group) and sub.get("values") is not None]
    return "{%s tables {%s}}" % (" ".join(attrs(g)), " ".join("%s {%s}" % (t.group_name, table(t)) for t in tabs))


def dump(lib):
    print(dump_text(lib))


def dump_text(lib):
    top = parse(lib)
    cells = []
    for c in top.get_groups("cell"):
        leak = ["{when %s value %s}" % (tcl(value(lp.get("when", ""))), value(lp.get("value")))
                for lp in c.get_groups("leakage_power")]
        pins = []
        for p in c.get_groups("pin"):
            timing = [arc(t) for t in p.get_groups("timing")]
            power = [arc(t) for t in p.get_groups("internal_power")]
            pins.append("%s {%s timing {%s} internal_power {%s}}" % (
                tcl(value(p.args[0])), " ".join(attrs(p)), " ".join(timing), " ".join(power)))
        cells.append("%s {%s leakage {%s} pins {%s}}" % (
            tcl(value(c.args[0])), " ".join(attrs(c)), " ".join(leak), " ".join(pins)))
    oc = top.get_groups("operating_conditions")
    return "library {%s operating_conditions %s} cells {%s}" % (
        " ".join(attrs(top)), tcl(value(oc[0].args[0]) if oc else ""), "\n".join(cells))


def one_table(lib, cell, pin_in, pin_out, when, table_names):
    top = parse(lib)
    cells = top.get_groups("cell", cell)
    if len(cells) != 1:
        sys.exit("liberty_read: %s has no cell %s" % (lib, cell))
    pins = cells[0].get_groups("pin", pin_out)
    if len(pins) != 1:
        sys.exit("liberty_read: %s has no pin %s" % (cell, pin_out))
    for t in pins[0].get_groups("timing"):
        rp = str(t.get("related_pin", "")).strip('"')
        w = str(t.get("when", "")).strip('"')
        if rp == pin_in and w == when:
            for name in table_names.split(","):
                tabs = t.get_groups(name)
                if len(tabs) != 1:
                    sys.exit("liberty_read: %s %s->%s has no %s" % (cell, pin_in, pin_out, name))
                g = tabs[0]
                print(name, "index_1", " ".join("%g" % x for x in g.get_array("index_1").flatten()))
                print(name, "index_2", " ".join("%g" % x for x in g.get_array("index_2").flatten()))
                for row in g.get_array("values"):
                    print(name, "values", " ".join("%g" % x for x in row))
            return
    sys.exit("liberty_read: %s has no arc %s->%s when '%s'" % (cell, pin_in, pin_out, when))


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "-dump":
        dump(sys.argv[2])
    elif len(sys.argv) > 2 and sys.argv[1] == "-dumps":
        # several files in one run: {FILE {dump} ...}
        print(" ".join("%s {%s}" % (tcl(f), dump_text(f)) for f in sys.argv[2:]))
    elif len(sys.argv) == 7:
        one_table(*sys.argv[1:])
    else:
        sys.exit("usage: liberty_read.py LIB CELL IN OUT WHEN TABLE | liberty_read.py -dump LIB | liberty_read.py -dumps LIB...")


if __name__ == "__main__":
    main()
