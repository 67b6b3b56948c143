"""Write a Liberty library from characterization results (the thin Python
layer: tech/char.tcl measures, this only writes, then reads back).

    python tech/liberty_write.py -o OUT.lib [-name LIB] CELL.LIB.json...

Every JSON is one cell at one corner (bin/char); all must be of the same
corner.  Units, thresholds and table templates follow the kit's
sky130_fd_sc_hd Liberty: ns, pF, V, mA, nW, kohm; delays 50 %-50 %,
transitions 20-80 %.  After writing, the file is parsed again with
liberty-parser and every cell's timing groups are counted against the
JSON: a writer that loses an arc fails here, not in a user's STA run.
"""
import argparse
import json
import re
import sys

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group


def num(x):
    return float("%.6g" % x)


def s(x):
    return EscapedString(x)


def table(name, template, slews, loads, values):
    g = Group(name, [template])
    g.attributes.append(Attribute("index_1", [s(", ".join("%.6g" % v for v in slews))]))
    g.attributes.append(Attribute("index_2", [s(", ".join("%.6g" % v for v in loads))]))
    g.attributes.append(Attribute("values", [s(", ".join("%.6g" % v for v in row)) for row in values]))
    return g


def sop(cell, out):
    """The output's function as a sum of minterms, from the truth table."""
    ins = cell["inputs"]
    terms = []
    for v, row in sorted(cell["truth"].items(), key=lambda kv: int(kv[0])):
        if row[out]:
            v = int(v)
            lits = [p if (v >> (len(ins) - 1 - i)) & 1 else "!" + p for i, p in enumerate(ins)]
            terms.append("(" + "&".join(lits) + ")")
    return " | ".join(terms) if terms else "0"


def state_when(ins, v):
    return "&".join(p if (int(v) >> (len(ins) - 1 - i)) & 1 else "!" + p for i, p in enumerate(ins))


def max_load(c, out):
    """The largest load the output drives within the slew limit, as the
    kit writes it: the smallest load at which any of the output's
    transition tables reaches max_transition (linear between table
    points), over the input slews below that limit; the table's largest
    load when none reaches it.  (A row already over the limit at the
    smallest load limits the input's slew, not the load: a
    transmission-gate output passes a slow input edge on.)"""
    lim, slews, loads = c["max_transition"], c["slews"], c["loads"]
    best = max(loads)
    for a in (a for a in c["arcs"] if a["out"] == out):
        for k in ("rise_transition", "fall_transition"):
            for i, row in enumerate(a[k]):
                if slews[i] >= lim:
                    continue
                for j in range(len(row) - 1):
                    if row[j] <= lim < row[j + 1]:
                        best = min(best, loads[j] + (lim - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j]))
                        break
    return best


def footprint(cell):
    """adx_inv_2 -> adx_inv, adx_fa_al3_1 -> adx_fa_al3."""
    m = re.match(r"^(.*)_[0-9]+$", cell)
    if not m:
        raise ValueError("%s: no drive suffix (_N) to take off for its footprint" % cell)
    return m.group(1)


def cell_group(c):
    ins, outs = c["inputs"], c["outputs"]
    g = Group("cell", [s(c["cell"])])
    g.attributes.append(Attribute("area", num(c["area"])))
    # one footprint per circuit, as the kit's: the cell's name less its
    # drive, so that a resizer swaps only drives of one circuit
    g.attributes.append(Attribute("cell_footprint", s(footprint(c["cell"]))))
    leak = c["leakage"]
    g.attributes.append(Attribute("cell_leakage_power", num(sum(leak.values()) / len(leak))))
    for v in sorted(leak, key=int):
        lp = Group("leakage_power", [])
        lp.attributes.append(Attribute("value", num(leak[v])))
        lp.attributes.append(Attribute("when", s(state_when(ins, v))))
        g.groups.append(lp)
    pg = {"VGND": ("primary_ground", None), "VPWR": ("primary_power", None),
          "VNB": ("pwell", "device_layer"), "VPB": ("nwell", "device_layer")}
    for p in c["pins"]:
        if p in pg:
            pgg = Group("pg_pin", [s(p)])
            pgg.attributes.append(Attribute("pg_type", s(pg[p][0])))
            if pg[p][1]:
                pgg.attributes.append(Attribute("physical_connection", s(pg[p][1])))
            pgg.attributes.append(Attribute("voltage_name", s(p)))
            g.groups.append(pgg)
    related = [("related_ground_pin", s("VGND")), ("related_power_pin", s("VPWR"))]
    for p in ins:
        arcs = [a for a in c["arcs"] if a["in"] == p]
        cr = max(a["cap_rise"] for a in arcs)
        cf = max(a["cap_fall"] for a in arcs)
        pin = Group("pin", [s(p)])
        pin.attributes += [Attribute("capacitance", num((cr + cf) / 2)), Attribute("direction", s("input")),
                           Attribute("fall_capacitance", num(cf)),
                           Attribute("rise_capacitance", num(cr))] + [Attribute(k, v) for k, v in related]
        g.groups.append(pin)
    for o in outs:
        pin = Group("pin", [s(o)])
        pin.attributes += [Attribute("direction", s("output")), Attribute("function", s(sop(c, o))),
                           Attribute("max_capacitance", num(max_load(c, o))),
                           Attribute("max_transition", num(c["max_transition"]))] + [Attribute(k, v) for k, v in related]
        for a in [a for a in c["arcs"] if a["out"] == o]:
            ip = Group("internal_power", [])
            ip.attributes.append(Attribute("related_pin", s(a["in"])))
            if a["when"]:
                ip.attributes.append(Attribute("when", s(a["when"])))
            ip.groups.append(table("fall_power", "power_outputs_1", c["slews"], c["loads"], a["fall_power"]))
            ip.groups.append(table("rise_power", "power_outputs_1", c["slews"], c["loads"], a["rise_power"]))
            pin.groups.append(ip)
        for a in [a for a in c["arcs"] if a["out"] == o]:
            t = Group("timing", [])
            t.attributes.append(Attribute("related_pin", s(a["in"])))
            t.attributes.append(Attribute("timing_sense", s(a["sense"])))
            t.attributes.append(Attribute("timing_type", s("combinational")))
            if a["when"]:
                t.attributes.append(Attribute("when", s(a["when"])))
                t.attributes.append(Attribute("sdf_cond", s(a["when"])))
            for k in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
                t.groups.append(table(k, "del_1_7_7", c["slews"], c["loads"], a[k]))
            pin.groups.append(t)
        g.groups.append(pin)
    return g


def library(name, cells):
    c0 = cells[0]
    lib = Group("library", [s(name)])
    a = lib.attributes
    a += [Attribute("delay_model", s("table_lookup")), Attribute("time_unit", s("1ns")),
          Attribute("voltage_unit", s("1V")), Attribute("current_unit", s("1mA")),
          Attribute("leakage_power_unit", s("1nW")), Attribute("pulling_resistance_unit", s("1kohm")),
          Attribute("capacitive_load_unit", [1.0, "pf"]),
          Attribute("default_operating_conditions", s(c0["lib"])),
          Attribute("default_max_transition", num(c0["max_transition"])),
          Attribute("nom_process", 1.0), Attribute("nom_temperature", num(c0["temp"])),
          Attribute("nom_voltage", num(c0["vdd"]))]
    for e in ("rise", "fall"):
        a += [Attribute("input_threshold_pct_" + e, 50.0), Attribute("output_threshold_pct_" + e, 50.0),
              Attribute("slew_lower_threshold_pct_" + e, 20.0), Attribute("slew_upper_threshold_pct_" + e, 80.0)]
    a.append(Attribute("slew_derate_from_library", 1.0))
    for v, x in (("VPWR", c0["vdd"]), ("VPB", c0["vdd"]), ("VGND", 0.0), ("VNB", 0.0)):
        a.append(Attribute("voltage_map", [s(v), num(x)]))
    oc = Group("operating_conditions", [s(c0["lib"])])
    oc.attributes += [Attribute("process", 1.0), Attribute("temperature", num(c0["temp"])),
                      Attribute("voltage", num(c0["vdd"]))]
    lib.groups.append(oc)
    n = len(c0["slews"])
    for tname, v2 in (("del_1_7_7", "total_output_net_capacitance"),):
        t = Group("lu_table_template", [s(tname)])
        t.attributes += [Attribute("variable_1", s("input_net_transition")), Attribute("variable_2", s(v2)),
                         Attribute("index_1", [s(", ".join(str(i + 1) for i in range(n)))]),
                         Attribute("index_2", [s(", ".join(str(i + 1) for i in range(n)))])]
        lib.groups.append(t)
    t = Group("power_lut_template", [s("power_outputs_1")])
    t.attributes += [Attribute("variable_1", s("input_transition_time")),
                     Attribute("variable_2", s("total_output_net_capacitance")),
                     Attribute("index_1", [s(", ".join(str(i + 1) for i in range(n)))]),
                     Attribute("index_2", [s(", ".join(str(i + 1) for i in range(n)))])]
    lib.groups.append(t)
    for c in cells:
        lib.groups.append(cell_group(c))
    return lib


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", required=True, help="Liberty file to write")
    ap.add_argument("-name", help="library name (default adx_<corner>)")
    ap.add_argument("json", nargs="+")
    o = ap.parse_args()
    cells = []
    for f in o.json:
        try:
            with open(f) as fh:
                cells.append(json.load(fh))
        except (OSError, ValueError) as e:
            sys.exit("liberty_write: cannot read %s: %s" % (f, e))
    corners = {c["lib"] for c in cells}
    if len(corners) != 1:
        sys.exit("liberty_write: the results are of several corners: %s" % ", ".join(sorted(corners)))
    for c in cells:
        if len(c["loads"]) != len(cells[0]["slews"]) or len(c["slews"]) != len(cells[0]["slews"]):
            sys.exit("liberty_write: %s: tables are not %dx%d" % (c["cell"], len(cells[0]["slews"]), len(cells[0]["slews"])))
    name = o.name or "adx_" + cells[0]["lib"]
    lib = library(name, cells)
    text = str(lib) + "\n"
    # read it back: every cell, every arc
    back = parse_liberty(text)
    for c in cells:
        cg = back.get_group("cell", c["cell"])
        got = sum(len(p.get_groups("timing")) for p in cg.get_groups("pin"))
        if got != len(c["arcs"]):
            sys.exit("liberty_write: %s: %d timing groups read back, %d arcs measured" % (c["cell"], got, len(c["arcs"])))
    with open(o.o, "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
