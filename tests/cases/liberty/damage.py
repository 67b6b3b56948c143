"""Damaged copies of a Liberty file, for the tests that must catch them.

    python damage.py MODE IN.lib OUT.lib
MODE  halve     every cell's first timing group: cell_rise and cell_fall x 0.5
      drop-arc  the last timing group of the first cell's first output removed
      misspell  the first timing group's 'related_pin' written 'related_pn'
"""
import sys

from liberty.parser import parse_liberty


def main():
    mode, src, dst = sys.argv[1:4]
    with open(src) as fh:
        text = fh.read()
    if mode == "misspell":
        at = text.index("related_pin", text.index("timing ()"))
        text = text[:at] + "related_pn" + text[at + len("related_pin"):]
    else:
        lib = parse_liberty(text)
        cells = lib.get_groups("cell")
        if mode == "halve":
            for c in cells:
                for p in c.get_groups("pin"):
                    ts = p.get_groups("timing")
                    if ts:
                        for k in ("cell_rise", "cell_fall"):
                            g = ts[0].get_group(k)
                            g.set_array("values", g.get_array("values") * 0.5)
                        break
        elif mode == "drop-arc":
            for p in cells[0].get_groups("pin"):
                ts = p.get_groups("timing")
                if ts:
                    p.groups.remove(ts[-1])
                    break
        else:
            sys.exit("damage.py: unknown mode " + mode)
        text = str(lib) + "\n"
    with open(dst, "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
