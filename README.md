# Adtrax

Graded Tcl layout labs for SKY130.  Engineers build the mixed-logic full
adders of our two reference papers (`../shared/seeds/`, index `INDEX.md`)
as real standard cells in 2.72 um rows that abut `sky130_fd_sc_hd`.  Each
lab ships a Tcl proc skeleton, a finished reference cell and one grader
that checks any attempt: DRC (Magic full style and the kit's KLayout
decks), LVS (netgen against a hand-written schematic), function of the
extracted netlist in ngspice at tt and ss, and sizes against the papers'
stepwise sizing method.

## The two commands

```
make          # build every cell and view from source into build/
make test     # run every test; the last line is "N passed, N failed"
```

Needs: Magic, netgen, KLayout (with its Python module), ngspice, tclsh,
and `PDK_ROOT` pointing at the folder that holds `sky130A`.  `make`
stops with a message if one is missing.  `make sizing` re-runs the sizing
method and rewrites `cells/*/sizing.txt` (the tests check that it
reproduces the committed tables).

## Grading an attempt

```
bin/grade lab1 path/to/attempt.tcl   # an attempt, from any folder
bin/grade lab1                       # the lab's reference
```

One line per check and cell (BUILD, DRC, LVS, FUNC, SIZE), PASS or FAIL
with the rule, net or device; a summary; exit 0 only when all pass.
Output goes to `build/grade/LAB/`, never next to the attempt.  A lab's
text (`labs/LAB/README.md`) says what to build and how it is graded.

## Folders

| folder | holds |
|---|---|
| `tech/template.tcl` | the row: height, site, rails, pin tracks, wells and implants, lvtn/hvtp arrangement, tap pitch, corners.  Every other file reads it. |
| `tech/draw.tcl` | the drawing procs (`cell_frame`, `place_nfet`, `gate_bar`, `poly_contact`, `pin_on_track`, ...) |
| `tech/*.tcl, *.py` | batch Magic drivers (build, extract, DRC, kit extraction), DRC arrangements and assembly, ngspice sessions, sizing method, function check |
| `cells/CELL/` | one folder per cell, as the kit's library: layout Tcl, hand-written CDL, Verilog, cell data (`.cell`: pins, truth table, devices), sizing table |
| `labs/labN/` | lab text, skeleton, reference attempt, lab data (`lab.tcl`); nothing generated |
| `bin/` | `grade`, `size`, `build-cells`, `list-cells` |
| `tests/run`, `tests/cases/LAB/` | the test runner; broken attempts written by the project, each naming the check that must catch it |

Generated files (GDS, .mag, extraction, netlists, reports) go to `build/`,
which git ignores.

## Cells

| cell | sites | area um2 | devices (final W, um; L 0.35) |
|---|---|---|---|
| adx_inv_1 | 7 | 8.76 | MN 0.52, MP 0.84 (2 x 0.42) |
| adx_inv_2 | 10 | 12.51 | MN 1.04 (2 x 0.52), MP 2.12 (4 x 0.53) |

## Packages

No package from a registry is used yet.  Python appears only as
`tech/assemble.py`, run by whichever Python has KLayout's `klayout.db`
module (`/usr/bin/python3` here).
