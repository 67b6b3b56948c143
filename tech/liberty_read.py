"""Print one NLDM table of a Liberty file as Tcl-readable lines (the thin
Python layer: liberty-parser reads, Tcl does the rest).

    python tech/liberty_read.py LIB CELL IN OUT WHEN TABLE[,TABLE...]
      -> TABLE index_1 ... / TABLE index_2 ... / TABLE values row ...
WHEN is the arc's condition as written in the Liberty ("" for none).
Exit 1 with a message when the cell, arc or table is not there.
"""
import sys

from liberty.parser import parse_liberty


def main():
    if len(sys.argv) != 7:
        sys.exit("usage: liberty_read.py LIB CELL IN OUT WHEN TABLE")
    lib, cell, pin_in, pin_out, when, table = sys.argv[1:]
    try:
        with open(lib) as fh:
            top = parse_liberty(fh.read())
    except Exception as e:  # a damaged file: say where, not a trace
        sys.exit("liberty_read: cannot parse %s: %s" % (lib, e))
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
            for name in table.split(","):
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


if __name__ == "__main__":
    main()
