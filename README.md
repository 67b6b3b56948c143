# Adtrax

Graded Tcl layout labs for SKY130.  Engineers build the mixed-logic full
adders of our two reference papers (`../shared/seeds/`, index `INDEX.md`)
as real standard cells in 2.72 um rows that abut `sky130_fd_sc_hd`.  Each
lab ships a Tcl proc skeleton, a finished reference cell and one grader
that checks any attempt: the frame and pins (the row's template, the
router's access), DRC (Magic full style and the kit's KLayout
decks), LVS (netgen against a hand-written schematic), function of the
extracted netlist in ngspice at tt and ss, and sizes against the papers'
stepwise sizing method.

## The two commands

```
make          # build every cell and view from source into build/
make test     # run every test; it ends with the unmet list, then "N passed, N failed"
```

## The unmet list

`spec/brief.tcl` states, item by item, what the library must hold: the
labs and their cells, the broken attempts the grader must fail, the
views of every cell and the Liberty corners (tt, ss and the 0.5 V
corners), the routed blocks and the cells each must hold, the kinds of
damage CI must catch, the gates that need a case just past their limit,
and the figures with their targets.  `bin/unmet` compares the brief with
the tree, the last build (`build/`) and the last test run
(`build/tests/results.tcl`) and prints one row per item not built or
figure not met: what it is, the target, what was measured (or "not
built"), and where it is measured.  `make test` prints it just before
`N passed, N failed`.  Nobody edits the list: a row leaves when its item
is built and the tests named for it pass (the brief changes only when a
requirement does).  Rows are not failures: the list is what the library
still lacks.

Figures come from benchmark scripts (`tests/benchmarks/`) that write a
short report to `reports/figures/NAME.txt`, committed with the change
they measure; `bin/unmet` compares the last one with the brief's target
(and the core count it is stated for).  The Liberty re-simulation's worst
deviation is measured by every test run.

No release is tagged while the list holds a row: `make release TAG=vX.Y`
refuses then, and tags only when it is empty.

## Runs that repeat

- No wall-clock limits: every tool ends on its own counts.  ngspice stops
  a time point after its iteration limits (itl4 = 10 Newton iterations,
  then a smaller step, then "timestep too small") and every deck has a
  fixed simulated span; the characterization doubles a window at most up
  to its cap; the bench repeats a walk at most once.
- One thread per ngspice session, always (`set num_threads=1` in each
  session's run-time `.spiceinit`); parallel work comes from more
  sessions.  Each characterization arc, each sizing trial and the
  leakage run get a fresh session (a session's history moves the last
  digits of what it measures), so the Liberty and the sizing replays do
  not depend on the number of sessions or cores (test `char-sessions`:
  one cell with 1 and with 4 sessions, byte-identical).
- One folder per worker: each extraction (one Magic session per cell),
  each DRC deck, each netgen run and each ngspice session writes in its
  own folder; the run-time model copies under `build/spice` are written
  by the parent before any worker starts.
- The block's flow has a fixed seed (`OR_SEED`, the detailed router's,
  in `block/config.mk`).
- `PDK` may name the kit, and only `sky130A` (`tech/kit.tcl`): any other
  name stops the grader, the tools and `make` with one line (tests
  `nokit-grade`, `nokit-make` use the made-up name `nokit`).

Needs: Magic, netgen, KLayout (with its Python module), ngspice, tclsh,
and `PDK_ROOT` pointing at the folder that holds `sky130A`.  `make`
stops with a message if one is missing.  `make sizing` re-runs the sizing
method and rewrites `cells/*/sizing.txt` (45 minutes of CPU: run it by
hand when a table must change; the tests replay every step of each
committed table, `bin/size -replay`, and require its printed delay and
worst transition).  `make datasheets` benches every cell and its kit
counterpart (`cells/*/datasheet.md`); `make compare` benches the four
adders beside the kit's fa_1 (`reports/adders.md`).

## Grading an attempt

```
bin/grade lab1 path/to/attempt.tcl   # an attempt, from any folder
bin/grade lab1                       # the lab's reference
```

One line per check and cell (BUILD, PINS, DRC, LVS, FUNC, SIZE), PASS or
FAIL with the rule, net or device; a summary; exit 0 only when all pass.

What each check sees (issue 12: what a student can get wrong):
- BUILD: the attempt draws a whole-site cell on the row, and its GDS
  carries the frame as `tech/template.tcl` states it (`tech/frame.tcl`,
  `tech/frame_check.py`): areaid.standardc over exactly the cell, both
  rails, the nwell, the implant bands, the lvtn box, the hvtp strip and
  pads; no met2 / met3 in the power grid's keep-out round the rails (a
  block's via stacks land there at any site phase); li1, met1, met2,
  met3, poly and diffusion half their spacing from the left and right
  edges (a neighbour, or a mirrored copy of the cell, may come as close).
  A difference names the shape expected and the one found.
- PINS: the attempt's own LEF as the router sees it (`tech/pins_check.py`):
  every signal pin has a track point on its li1 (room for an mcon) or
  met1 where the router's via pads keep clear of other nets; no piece of a
  pin's met1 is walled in (the router prefers a pin's metal and would be
  caught there: `pin_internal` declares such a strap an obstruction, and
  the check proves it really is walled in); the pin's whole net is in
  the LEF.
- DRC: the cell between kit taps, and assembled from separate GDS as a
  block merges them: beside every other cell of the lab and kit cells,
  beside copies of itself (a carry chain, mirrored both ways), and under
  and over a flipped copy of itself at every site offset.  An error is
  charged to the cells its marker touches, and of those to the ones that
  broke the edge rule.
- LVS and FUNC run on the nets as drawn: the extraction keeps apart pieces
  of metal that share a label but not a wire (`extract unique`), and names
  such a split net.
`-only LVS,FUNC` runs only the named checks (and BUILD), for a quick
look; such a partial run says so in its summary and exits 4 even when
all it ran passed.  The tests grade every broken attempt in full: each
must fail exactly the checks and cells its `# expect:` lines name.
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
| `bin/` | `grade`, `size`, `build-cells`, `list-cells`, `char`, `bench`, `datasheet`, `compare`, `unmet` |
| `tests/run`, `tests/cases/LAB/` | the test runner; broken attempts written by the project, each naming the checks that must catch it |
| `spec/brief.tcl` | what the library must hold; `bin/unmet` lists what it still lacks |
| `tests/benchmarks/`, `reports/figures/` | benchmark scripts and the short reports of their last measured figures |

Generated files (GDS, .mag, extraction, netlists, reports) go to `build/`,
which git ignores.

## Cells

Drawn from `cells/CELL/CELL.tcl`, sized by the stepwise method
(`cells/CELL/sizing.txt`, final W in um; L = 0.35 for every device).
Datasheets beside the kit's counterparts: `cells/CELL/datasheet.md`
(`make datasheets`).

| cell | lab | sites | area um2 | devices | final sizes |
|---|---|---|---|---|---|
| adx_inv_1 | 1 | 7 | 8.76 | 2 | MN 0.52, MP 0.84 |
| adx_inv_2 | 1 | 11 | 13.76 | 2 | MN 1.04, MP 2.10 |
| adx_nand2_1 | 2 | 10 | 12.51 | 4 | MNA 0.84, MNB 0.84, MPA 0.84, MPB 0.84 |
| adx_nor2_1 | 2 | 15 | 18.77 | 4 | MNA 0.52, MNB 0.84, MPA 1.68, MPB 1.68 |
| adx_nand3_1 | 3 | 16 | 20.02 | 6 | MNA/B/C 1.26, MPA 0.84, MPB 0.84, MPC 1.26 |
| adx_nor3_1 | 3 | 30 | 37.54 | 6 | MNA 0.42, MNB 0.52, MNC 0.84, MPA/B/C 2.52 |
| adx_mux2i_1 | 4 | 18 | 22.52 | 8 | MNS 0.42, MPS 0.84, MN0 0.42, MP0 0.42, MN1 0.84, MP1 0.42, MNY 0.84, MPY 0.84 |
| adx_xor2_1 | 5 | 37 | 46.29 | 10 | NOR: MNRA 0.42, MNRB 0.84, MPRA 1.68, MPRB 2.10; AOI21: MNA 0.84, MNB 0.84, MNR 0.52, MPA/B/R 1.68 |
| adx_xnor2_1 | 5 | 43 | 53.80 | 12 | XOR core (MNRB 0.52, MNR 0.42, others as XOR2) + MNY 0.42, MPY 0.84 |
| adx_ha_1 | 5 | 57 | 71.32 | 16 | NAND 4 x 0.84, inverter 0.42/0.84, XOR core as XNOR2's |
| adx_fa_al3_1 | 6 | 73 | 91.34 | 28 | start sizes (`labs/lab6/README.md`) with MN2B 0.52; two tap columns of its own |
| adx_fa_al1_1 | 7 | 68 | 85.08 | 28 | inverters 0.42 / 0.84, TG devices 0.42 (MNC0 0.52), MNAZ 0.42, MPOZ 0.84; two tap columns |
| adx_fa_al2_1 | 8 | 39 | 48.80 | 26 | MPBI, MPCI 0.84, MPH1 0.48, the other 23 devices 0.42 |
| adx_fa_pt_1 | 9 | 39 | 48.80 | 16 | stacks 0.84 / 1.68, MPX1 0.84, mux pfets MPS 0.84 and MPC 1.68, others 0.42; reduced swing (0.39 / 0.56 of VDD at ss): LEF but no Liberty, not in the block (rows of the unmet list) |

Why they are large next to the kit (inv_1 is 3 sites): L = 0.35 against
the kit's 0.15, the method's PMOS at 2x and stacks at n x / p x, and the
row's lvt arrangement (pfet gates 0.94 um from the edges, pfet fingers at
most 0.485 um tall): `tech/template.tcl` states each cost.

## Views

`make` also writes every cell's views (issue 6), into `build/`:

| view | from | where |
|---|---|---|
| layout | `cells/CELL/CELL.tcl` (Magic, gencell devices) | `build/cells/CELL.{mag,gds}` |
| CDL | hand-written | `cells/CELL/CELL.cdl` |
| LEF | Magic's `lef write` of the built cell (CLASS CORE, SITE unithd, SYMMETRY X Y, pin direction and use) | `build/cells/CELL.lef`, library `build/lib/adx.lef`; committed `cells/CELL/CELL.lef` |
| Verilog | hand-written model with a specify block, one path per Liberty arc (kit style) | `cells/CELL/CELL.v` |
| Liberty | `bin/char` (ngspice on the extracted netlist with parasitics, `tech/char.tcl`), written by `tech/liberty_write.py` | `build/lib/adx__tt_025C_1v80.lib`, `build/lib/adx__ss_100C_1v60.lib`; per cell committed `cells/CELL/CELL__<corner>.lib` |
| datasheet | `make datasheets` (bench and Liberty beside the kit's) | `cells/CELL/datasheet.md` |

The committed LEF and Liberty must equal the regenerated ones (test
`views-committed`); after a change that moves them, review the difference
and run `make update-views`.

Liberty method (`tech/char.tcl`): the kit counterpart's own table axes (7
input slews x 7 loads, from the kit's Liberty of the same corner), delay
50 %-50 %, transition 20-80 %, an ideal ramp of slew / 0.6 on the
switching input; one arc per input, output and state of the other inputs
under which the output follows (`when` where the input has more than one
such state), each arc's 49 points one transient apiece (both edges), with
a window per point that grows until the output has settled; time steps
from ngspice's error control, tightened (reltol 1e-4, trtol 0.1, at most
1/25 of the window), with the supply's and the input's charge integrated
inside the circuit; internal energy = supply energy over the edge less
the energy put on the load.  Limits as the kit's: the library's
`default_max_transition` and every output's `max_transition` are the
kit's own at that corner (1.5 ns), and an output's `max_capacitance` is
the smallest load at which any of its transition tables reaches that
limit, over the input slews below it (so that a block's resizer buffers
a weak output, a transmission-gate SUM, before its edge breaks a kit
input's limit).  Against a 2 ps step the worst point of
`tests/benchmarks/char_accuracy` is within 0.5 % on delay, 1.5 % on
transition, 0.7 % on energy and 0.01 % on input charge.
Each arc runs in a fresh session; the sessions of a cell and corner run
side by side, each taking the next arc as soon as its last one is done;
`bin/char` gives each cell-corner at most half the cores, largest cells
first.  All 13 timed cells at both
corners: 7 min wall on 8 cores (41 min of CPU), of which adx_fa_al3_1 is
115 s (tt) and 148 s (ss) on 4 sessions each.

The bench (`tech/bench.tcl`, `bin/bench`, issue 4): one ngspice session
per cell and corner; every input driven by one `adx_inv_1`; the 56-entry
delay matrix, the nine power patterns and the DC leakage at each supply
from 1.80 V down in 0.05 V steps; time steps from ngspice's error control
(walk reltol 1e-4, trtol 1: within 0.32 % of a 1.4 ps step on
adx_nand3_1).  `tests/benchmarks/bench_speed`: adx_nand3_1, 27 supplies
at tt and ss side by side (its last figure: `reports/figures/bench_3in.txt`).

## The routed block

`block/` holds a small block (4-bit ripple adder of AL-3, AL-1, AL-2 and
AL-3 full adders with input and output registers and every other adx_ cell as glue) placed and
routed by OpenROAD-flow-scripts' sky130hd platform with our LEF, Liberty
and GDS added.  `make -C block` runs the flow into `build/block/` (about
1 minute on 8 cores) and `block/check`: the merged GDS's adx_ cells equal
build/cells; Magic drc(full) and both KLayout decks on the merged GDS;
netgen LVS against the flow's netlist; OpenSTA at tt and ss (8 ns clock,
set by ss: no setup or hold violation, and no slew, capacitance or
fanout violation), and the detailed router's own DRC report (a short it
leaves is no spacing error for the GDS decks).  Magic checks the whole
die, and block/check compares the area it checked with the die of the
DEF.  The flow repairs and times at both corners (`CORNERS = tt ss`):
at tt alone the resizer left AL-1's SUM driving 23 fF with a 2.2 ns edge
at ss, over the kit's 1.5 ns limit.  `tests/run` runs it as the
`block-*` tests, and feeds block/check's judges damaged numbers
(`block-damaged-drc-area`: a checked area one grid step short of the die
on any side; `block-damaged-check-types`: slew, capacitance and fanout
limits the block breaks).  Last run: `block/report.md`.  The cells of the
labs the routed netlist does not hold (`build/block/cells.txt`) are rows
of the unmet list.

## CI

`.ci/run` checks every tool, variable and Python module the build and
the tests use, installs what a Debian package provides where it is
missing (after `apt-get update`; OpenROAD, OpenSTA, the flow scripts and
the kit must be on the machine), then runs `make` and `make test`; the
venv's packages are pinned in `requirements.txt`.  It passes with an
empty `HOME`.  Its time on 2 cores is a figure of the unmet list
(`tests/benchmarks/ci_time`, `reports/figures/ci_2core.txt`: 36.8 min,
of which `make` about 18, most of it the Liberty); on 8 cores a clean
clone took 10.7 min.

The Liberty of the 13 timed cells at two corners is most of it (about 41
CPU-minutes: one transient per table point).  Every ngspice session
starts in 0.27 s (the kit's model section less its legacy discrete
models, `spice::models`), not 5.3 s.

## Packages

Python appears only as thin layers: `tech/assemble.py`, `tech/kit_xor.py`,
`tech/lef_check.py` run by whichever Python has KLayout's `klayout.db`
module (`/usr/bin/python3` here); `tech/liberty_write.py` and
`tech/liberty_read.py` run in `build/venv`, which `make` creates and fills
from `requirements.txt` (liberty-parser 0.0.29 from PyPI, which brings
numpy, sympy and lark).
