# Adtrax

Graded Tcl layout labs for SKY130.  Engineers build the mixed-logic full
adders of our two reference papers (`../shared/seeds/`, index `INDEX.md`)
as real standard cells in 2.72 um rows that abut `sky130_fd_sc_hd`.  Each
lab ships a Tcl proc skeleton, a finished reference cell and one grader
that checks any attempt: the frame and pins (the row's template, the
router's access), DRC (Magic full style and the kit's KLayout
decks), LVS (netgen against a written schematic, not derived from the layout), function of the
extracted netlist in ngspice at tt and ss, and sizes against the papers'
stepwise sizing method.

## The two commands

```
make          # build every cell and view from source into build/
make test     # run every test; it ends with the unmet list, then "N passed, N failed"
```

## The unmet list

The specification, `spec/library.tcl`, states item by item what the library must hold: the
labs and their cells, the broken attempts the grader must fail, the
views of every cell and the Liberty corners (tt, ss and the 0.5 V
corners), the routed blocks and the cells each must hold, the kinds of
damage CI must catch, the gates that need a case just past their limit,
and the figures with their targets.  `bin/unmet` compares the specification with
the tree, the last build (`build/`) and the last test run
(`build/tests/results.tcl`) and prints one row per item not built or
figure not met: what it is, the target, what was measured (or "not
built"), and where it is measured.  `make test` prints it just before
`N passed, N failed`.  Nobody edits the list: a row leaves when its item
is built and the tests named for it pass (the specification changes only when a
requirement does).  Rows are not failures: the list is what the library
still lacks.

Misses stay listed: a case the project wrote (a broken attempt, a
damaged copy, a limit case: `tests/run`'s `case_globs`) whose verdict
differs from what it expects prints `MISS`, becomes a row `miss: CASE`
with what it expected and got, and does not fail the run; it is never
deleted, weakened or swapped for one that passes.  Every case file is
named in the specification (a file it does not name is a row).

Figures come from benchmark scripts (`tests/benchmarks/`) that write a
short report to `reports/figures/NAME.txt` (the value, the cores, the
date and the commit measured: HEAD's short hash, "+changes" when the work
tree differed from it), committed with the change they measure; `bin/unmet` compares the last one with the specification's target
(and the core count it is stated for).  The worst deviation of a Liberty
delay or transition from the independent check is measured by every test
run.  Each datasheet, `reports/adders.md`, `reports/calibration.md` and
`block/report.md` opens with one line naming the command that wrote it,
the commit, the date and the cores (`tech/provenance.tcl`); a figure this
README types names the report it comes from, or says that no report
holds it yet.

No release is tagged while the list holds a row, nor unless the last
test run was a whole one, of HEAD without uncommitted changes, with no
failure (its results file says so): `make release TAG=vX.Y` asks `bin/unmet
-release` and refuses with one line otherwise (test `release-refused`).

## Runs that repeat

- No wall-clock limits: every tool ends on its own counts.  ngspice stops
  a time point after its iteration limits (itl4 = 10 Newton iterations,
  then a smaller step, then "timestep too small") and every deck has a
  fixed simulated span; the characterization doubles a window at most up
  to its cap; the bench walks each supply once, and again while the hold
  it used was shorter than 10 x the worst delay it measured (that hold
  capped at 100 ns), at most 3 more times (`reruns` in `tech/bench.tcl`).
- One thread per ngspice session, always (`set num_threads=1` in each
  session's run-time `.spiceinit`); parallel work comes from more
  sessions.  Each characterization arc, each sizing trial and the
  leakage run get a fresh session (a session's history moves the last
  digits of what it measures), so the Liberty and the sizing replays do
  not depend on the number of sessions or cores (test `char-sessions`:
  one cell with 1 and with 4 sessions, byte-identical).
- The same netlist on every build.  Magic's resistance extraction adds
  up a net's capacitance in an order set by where its records lie in
  memory; with the address space randomized, a capacitor's last printed
  digit changed on about one build in six (adx_fa_al3_1: `0.3556f` or
  `0.35559f`).  Every extraction (ours, the grader's, the kit's cells)
  therefore runs with the randomization off (`setarch -R`), in a fresh
  folder of a fixed-length name under `/tmp`, under a fixed environment
  and with relative paths only (`tech/extract_jobs.tcl`), one Magic per
  cell: the same allocations, the same sums, the same netlist wherever
  the project lies (tests `extract-repeat`, and `.ci/run` runs the
  project's case `c-regen-al3`).
- An edge's figures do not hang on how long its window was: each edge of
  a table point is a transient of its own from the operating point of the
  state before it, with its maximum time step from the point's settling
  estimate, its energy taken over three times the span it took to settle
  (at most the window's cap) and each pin's charge over a fixed window,
  never to the window's end.  (Both edges in one transient, the second
  starting where the first's window closed, energy to the window's end
  and steps of a 25th of the window moved adx_fa_al3_1's ss tables by up
  to 0.22 % when one capacitor moved by 0.003 % and a window came out one
  step longer; from the case's two netlists an intermediate version of
  this method, each edge from its own operating point but steps still a
  25th of the window, gave tables 0.005 % apart at most (this session's
  runs, no report; not run again on the final method).  Test
  `char-window-*`: two points' figures at their window and at twice it
  agree within 0.001 %.)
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
method and rewrites `cells/*/sizing.txt` (45 minutes of CPU, no report
yet: CI does not run it; `make sizing` is the command to run when a table must change; the tests replay every step of each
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

What each check sees (what a student can get wrong):
- BUILD: the attempt draws a whole-site cell on the row, and its GDS
  carries the frame as `tech/template.tcl` states it (`tech/frame.tcl`,
  `tech/frame_check.py`): areaid.standardc over exactly the cell, both
  rails, the nwell, the implant bands, the lvtn box, the hvtp strip and
  pads; no met2 / met3 in the power grid's keep-out round the rails (a
  block's via stacks land there at any site phase); li1, met1, met2,
  met3, poly and diffusion half their spacing from the left and right
  edges (a neighbour, or a mirrored copy of the cell, may come as close).
  A difference names the shape expected and the one found, each as the
  rectangles it is made of, then where they differ: what is missing, what
  is extra (tests `grade-frame-message-{missing,extra}`, the project's
  case `c-frame-message`: an n+ band retyped with its top at 1.01 once
  printed the same box as expected and as found, each polygon's bounding
  box; it now reads "missing 0.000 1.010 5.005 1.015, 6.185 1.010 26.220
  1.015").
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
  such a split net.  LVS also compares the port order of the two
  `.subckt` lines (netgen matches pins by name; every view connects by
  order).  CI damages every cell's schematic where only LVS can see it
  (`tests/lvs_damage.tcl`): the first device's W and L 5 % of netgen's
  tolerance past it, up and down (must fail), and 5 % inside (must pass);
  two ports exchanged (must fail).
- SIZE: every W against the sizing table in whole grid steps (0.005 um):
  a device one step narrower or wider than the table fails, although
  netgen's 1 % tolerance lets it through LVS.
- Every attempt is graded alike, wherever it is and whatever it says:
  it may call the drawing procs and the gate blocks its lab's data names
  (`labs/LAB/lab.tcl`: `blocks`); a call of any other of the library's
  blocks fails BUILD, naming it.  Only the lab's own reference (`bin/grade
  LAB`) draws with the library's blocks.  The tests grade the project's
  broken attempts as a student's files: a block a case needs and its lab
  does not allow is written into the case's copy as its own proc
  (`tests/own_blocks.tcl`), and every lab's reference, copied outside the
  project, passes that way and fails BUILD for one block left to the
  library (`grade-copy-LAB`, `grade-refused-LAB`).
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
| `tech/*.tcl, *.py` | batch Magic drivers (build, extract, DRC, kit extraction), DRC arrangements and assembly, ngspice sessions, sizing method, function check, the reports' provenance line (`tech/provenance.tcl`) |
| `cells/CELL/` | one folder per cell, as the kit's library: layout Tcl, CDL schematic (written, not derived from the layout), Verilog, cell data (`.cell`: pins, truth table, devices), sizing table |
| `labs/labN/` | lab text, skeleton, reference attempt, lab data (`lab.tcl`); nothing generated |
| `bin/` | `grade`, `size`, `build-cells`, `kit-netlists`, `list-cells`, `cell-table`, `char`, `bench`, `datasheet`, `compare`, `calibrate`, `indep`, `unmet` |
| `indep/` | the independent check: its own ngspice decks and measures for every Liberty entry and datasheet figure (`bin/indep`), sharing none of `tech/`'s simulation code |
| `tests/run`, `tests/cases/LAB/` | the test runner; broken attempts written by the project, each naming the checks that must catch it; `tests/cases/runner/`, a fault planted in a copy of the runner |
| `tests/char/`, `tests/extract_repeat.tcl` | an edge's figures against its window's length; every extraction of a cell against the build's |
| `tests/indep/`, `tests/cases/liberty/`, `tests/cases/datasheet/` | the independent check's damaged copies and tolerance edges, and the scripts that damage a Liberty or a datasheet |
| `spec/library.tcl` | the specification: what the library must hold, its limits and figures; `bin/unmet` lists what it still lacks |
| `tests/benchmarks/`, `reports/figures/` | benchmark scripts and the short reports of their last measured figures |

Generated files (GDS, .mag, extraction, netlists, reports) go to `build/`,
which git ignores.

## Cells

Drawn from `cells/CELL/CELL.tcl`, sized by the stepwise method
(`cells/CELL/sizing.txt`, final W in um).  Datasheets beside the kit's
counterparts: `cells/CELL/datasheet.md` (`make datasheets`).  The table is
generated, not typed: `bin/cell-table -write` writes it from each cell's
committed LEF (sites, area), schematic (devices), sizing table (every final
size) and cell data (why a cell has no Liberty), and the test
`readme-cells` fails when it differs from what the files give.

<!-- cell table: generated by bin/cell-table from each cell's LEF, schematic, sizing table and cell data; do not edit (bin/cell-table -write) -->
| cell | lab | sites | area um2 | devices | final W (um), L 0.35 unless given as W/L | Liberty |
|---|---|---|---|---|---|---|
| adx_inv_1 | 1 | 7 | 8.76 | 2 | MN 0.52, MP 0.84 | tt, ss |
| adx_inv_2 | 1 | 11 | 13.76 | 2 | MN 1.04, MP 2.10 | tt, ss |
| adx_nand2_1 | 2 | 10 | 12.51 | 4 | MNA 0.84, MNB 0.84, MPA 0.84, MPB 0.84 | tt, ss |
| adx_nor2_1 | 2 | 15 | 18.77 | 4 | MNA 0.52, MNB 0.84, MPA 1.68, MPB 1.68 | tt, ss |
| adx_nand3_1 | 3 | 16 | 20.02 | 6 | MNA 1.26, MNB 1.26, MNC 1.26, MPA 0.84, MPB 0.84, MPC 1.26 | tt, ss |
| adx_nor3_1 | 3 | 30 | 37.54 | 6 | MNA 0.42, MNB 0.52, MNC 0.84, MPA 2.52, MPB 2.52, MPC 2.52 | tt, ss |
| adx_mux2i_1 | 4 | 18 | 22.52 | 8 | MNS 0.42, MPS 0.84, MN0 0.42, MP0 0.42, MN1 0.84, MP1 0.42, MNY 0.84, MPY 0.84 | tt, ss |
| adx_xor2_1 | 5 | 37 | 46.29 | 10 | MNRA 0.42, MNRB 0.84, MPRA 1.68, MPRB 2.10, MNA 0.84, MNB 0.84, MNR 0.52, MPA 1.68, MPB 1.68, MPR 1.68 | tt, ss |
| adx_xnor2_1 | 5 | 43 | 53.80 | 12 | MNRA 0.42, MNRB 0.52, MPRA 1.68, MPRB 1.68, MNA 0.84, MNB 0.84, MNR 0.42, MPA 1.68, MPB 1.68, MPR 1.68, MNY 0.42, MPY 0.84 | tt, ss |
| adx_ha_1 | 5 | 57 | 71.32 | 16 | MNNA 0.84, MNNB 0.84, MPNA 0.84, MPNB 0.84, MNC 0.42, MPC 0.84, MNRA 0.42, MNRB 0.52, MPRA 1.68, MPRB 1.68, MNA 0.84, MNB 0.84, MNR 0.42, MPA 1.68, MPB 1.68, MPR 1.68 | tt, ss |
| adx_fa_al3_1 | 6 | 57 | 71.32 | 28 | MN1A 0.84, MN1B 0.84, MP1A 0.84, MP1B 0.84, MN2A 0.42, MN2B 0.52, MP2A 1.68, MP2B 1.68, MNCI 0.42, MPCI 0.84, MN3X 0.42, MN3C 0.42, MP3X 1.68, MP3C 1.68, MN4X 0.84, MN4C 0.84, MP4X 0.84, MP4C 0.84, MNT0 0.42, MPT0 0.42, MNT1 0.42, MPT1 0.42, MNCO 0.42, MPCO 0.84, MNS0 0.42, MPS0 0.42, MNS1 0.42, MPS1 0.42 | tt, ss |
| adx_fa_al1_1 | 7 | 58 | 72.57 | 28 | MNIA 0.42, MPIA 0.84, MNX0 0.42, MPX0 0.42, MNX1 0.42, MPX1 0.42, MNIB 0.42, MPIB 0.84, MNN0 0.42, MPN0 0.42, MNN1 0.42, MPN1 0.42, MNAN 0.42, MPAN 0.42, MNAZ 0.42, MNOR 0.42, MPOR 0.42, MPOZ 0.84, MNIC 0.42, MPIC 0.84, MNS0 0.42, MPS0 0.42, MNS1 0.42, MPS1 0.42, MNC0 0.52, MPC0 0.42, MNC1 0.42, MPC1 0.42 | tt, ss |
| adx_fa_al2_1 | 8 | 39 | 48.80 | 26 | MNBI 0.42, MPBI 0.84, MNH1 0.42, MNH2 0.42, MPH1 0.48, MPH2 0.42, MNX1 0.42, MNX2 0.42, MPX1 0.42, MPX2 0.42, MNG1 0.42, MNG2 0.42, MPG1 0.42, MNO1 0.42, MPO1 0.42, MPO2 0.42, MNCI 0.42, MPCI 0.84, MNS0 0.42, MPS0 0.42, MNS1 0.42, MPS1 0.42, MNT0 0.42, MPT0 0.42, MNT1 0.42, MPT1 0.42 | tt, ss |
| adx_fa_pt_1 | 9 | 39 | 48.80 | 16 | MPX1 0.84, MNX1 0.84, MNX2 0.84, MPX2 0.42, MNN1 0.42, MPN1 1.68, MPN2 1.68, MNN2 0.42, MNA 0.42, MPA 0.42, MPO 0.42, MNO 0.42, MNS 0.42, MPS 0.84, MNC 0.42, MPC 1.68 | none: reduced swing (0.39 / 0.56 of VDD) |
| adx_fa_ptr_1 | 9 | 46 | 57.56 | 24 | MPX1 0.84, MNX1 0.84, MNX2 0.84, MPX2 0.42, MNN1 0.42, MPN1 1.68, MPN2 1.68, MNN2 0.42, MND 0.84, MPD 0.42, MPR 0.42, MNR 0.42, MNS 0.42, MPS 0.42, MNC 0.42, MPC 0.84, MNSO 0.42, MPSO 0.84, MNCO 0.52, MPCO 0.84, MPSF 0.42, MPSC 0.42, MPCF 0.42, MPCB 0.42 | tt, ss |
<!-- end of the generated cell table -->

AL-3 and AL-1 carry no tap columns of their own: each fits between the
platform's taps.  adx_fa_pt_1 (reduced swing: the levels its cell data
`adx_fa_pt_1.cell` states; measured ones in its datasheet) has a LEF but
no Liberty and is not in the block: rows of the unmet list.  adx_fa_ptr_1
(rail to rail, Ours1 with restoring output buffers, `labs/lab9/README.md`,
"The restoring stage") is the block's fourth adder bit.

Why they are large next to the kit (inv_1 is 3 sites, as adx_inv_1's
datasheet states): L = 0.35 against the kit's 0.15, the method's PMOS at 2x and stacks at n x / p x, and the
row's lvt arrangement (pfet gates 0.94 um from the edges, pfet fingers at
most 0.485 um tall): `tech/template.tcl` states each cost.

A user's block places a cell only between the taps that the sky130hd
platform's own `tapcell.tcl` inserts: a tap every 60 sites, 59 sites
free between two.  `row::platform` (`tech/template.tcl`) reads the
platform's tap distance, tap cell and site from its files and derives
that span; `place-span-inside` places rows of a cell exactly the span
wide among kit cells with OpenROAD and the platform's taps (and checks
the tap pitch OpenROAD inserts), `place-span-past` the same one site
wider, which must fail (`tests/place/row.tcl`).  Every cell wider than
the span is a row of the unmet list.

## Checks that cannot run fail

A gate whose input is missing or garbled fails with a reason; each has
a test that feeds it such an input, beside one sound input it must pass
(`tests/garbled.tcl`): Magic's DRC output (a line that does not parse, a
count other than its DRCCOUNT, no count, a crash), the KLayout decks (a
missing, empty or cut report, a non-zero exit, a run with its FEOL
group off), the LEF's pins against the cell's (none, one lacking), a LEF
pin rect on met2 off its shape or on a layer the check cannot follow,
SIZE without a sizing table or on a device without W (`tech/size_check.tcl`),
netgen crashed or cut before its final result (`tech/lvs_check.tcl`),
FUNC without measures, the block's STA summary without a key, a garbled
test-results file and a figure report without its value (`bin/unmet`).
A tool killed by a signal is named so (`jobs::how`); a short that kills
Magic's resistance extraction is named from the plain netlist, and every
check keeps its line (case `lab1/output_shorted`).  A damage or limit job
states how many cases it runs (`CASES N`) and fails when it prints fewer.

## Views

`make` also writes every cell's views into `build/`:

| view | from | where |
|---|---|---|
| layout | `cells/CELL/CELL.tcl` (Magic, gencell devices) | `build/cells/CELL.{mag,gds}` |
| CDL | written for the cell, not derived from its layout | `cells/CELL/CELL.cdl` |
| LEF | Magic's `lef write` of the built cell (CLASS CORE, SITE unithd, SYMMETRY X Y, pin direction and use) | `build/cells/CELL.lef`, library `build/lib/adx.lef`; committed `cells/CELL/CELL.lef` |
| Verilog | a model written for the cell, with a specify block, one path per Liberty arc (kit style) | `cells/CELL/CELL.v` |
| Liberty | `bin/char` (ngspice on the extracted netlist with parasitics, `tech/char.tcl`), written by `tech/liberty_write.py` | `build/lib/adx__tt_025C_1v80.lib`, `build/lib/adx__ss_100C_1v60.lib`; per cell committed `cells/CELL/CELL__<corner>.lib` |
| datasheet | `make datasheets` (bench and Liberty beside the kit's) | `cells/CELL/datasheet.md` |

The committed LEF and Liberty must equal the regenerated ones (test
`views-committed`); after a change that moves them, review the difference
and run `make update-views`.

Liberty method (`tech/char.tcl`): the kit counterpart's own table axes (7
input slews x 7 loads, from the kit's Liberty of the same corner), delay
50 %-50 %, transition 20-80 %, an ideal ramp of slew / 0.6 on the
switching input; the output's levels are its last crossings in the
edge's direction before the edge settles, so that a glitch that comes
near a threshold first is not read as the edge (adx_ha_1's tt
`fall_transition` of SUM from A when !B at the first grid point was
0.415 ns, the time from such a glitch to the edge's 20 % point; the edge
itself takes 0.196 ns); one arc per input, output and state of the other
inputs under which the output follows (`when` where the input has more
than one such state), each arc's 49 points two transients apiece (one per
edge, each from the operating point of the state before it), with a
window per point that grows until the edge has settled; time steps
from ngspice's error control, tightened (reltol 1e-4, trtol 0.1, at most
1/12 of the point's settling estimate, never of its window: against
a 2 ps step as close as 1/25 was, in a fifth to a quarter less time on
`tests/benchmarks/char_accuracy`'s points; figures below), gear
integration (under the trapezoidal rule, used before, a current rings
undamped once the circuit is quiet: adx_fa_ptr_1's ss supply current
read +0.70 uA at its 200 ns window's end, the sign changing at every time
point about the 11.4 nA it draws, so the edge was judged unsettled and
the cell had no Liberty; test `char-settle-*`, the project's case
`c-ptr-settle`, against an independent deck), with the
supply's charge integrated inside the circuit over three times the span
the edge took to settle (`energy_span`, at most the window's cap: a
current below 1 % of its peak can go on for a while, and taken only to
the settling point adx_nor3_1's smallest edge energies came out up to 90
% short of the independent check's 40 ns integral); each input's pin charge (its `rise_capacitance` /
`fall_capacitance`, the largest over its arcs) from two transients of its
own per arc at the fastest slew and smallest load, over a fixed window of
40 ns (tt) / 120 ns (ss) less the pin's static current after the edge
(`pin_window`: a pass input draws nA into the node it charges long after
the output settled; up to the output's settling point adx_mux2i_1's ss
`rise_capacitance` came out 2.4 % short); the KLU solver (on adx_fa_al3_1 tt 19 % faster than
the default one, every table within 0.1 % of the default one's: no
report yet, the figures of commit 2a432d2's message).

An edge has settled when at its window's
end the output is within 1 % of its rail (`settle_v`) and the supply
current is below 1 % of its peak over the edge (`settle_i`; or twice the
cell's largest static current, where that is higher); no window is
shorter than the input ramp plus 0.2 ns (`w_after`).  Windows are
doubled until that holds, up to 80 ns at tt and 200 ns at ss (a
transmission-gate SUM at the largest load needs about 40 ns at tt to
come within 1 %: no report yet).  The former rule, within 10 % of the
rail and nothing on the current, started the second edge from an
unsettled output: its delays came out short at the largest loads and its
energy wrong (adx_nand2_1 ss `rise_power` at the largest load came out
negative).  No report compares the two; each cell's committed Liberty
and its version before commit 67c787b show the difference.

Power convention (the energy of one edge, pJ, as `rise_power` /
`fall_power` of the output pin's `internal_power` group, named for the
output's edge): the energy the cell's supply gives over the edge, less
what it puts on the load (C_load x vdd x the output's rise, on a rise;
nothing on a fall) and less the static power of the state after the edge,
over the edge's energy span (above).  The load's switching energy and the leakage are STA's
to add.  The kit's Liberty splits the same energy differently: it takes
half the load's C V^2 off each edge (so its `fall_power` is large and
negative at large loads); per cycle (rise + fall) the two agree, and so
does every average power STA computes (`reports/calibration.md`).

Limits as the kit's: the library's
`default_max_transition` and every output's `max_transition` are the
kit's own at that corner (1.5 ns), and an output's `max_capacitance` is
the smallest load at which any of its transition tables reaches that
limit, over the input slews below it (so that a block's resizer buffers
a weak output, a transmission-gate SUM, before its edge breaks a kit
input's limit).  Against a 2 ps step the worst point of
`tests/benchmarks/char_accuracy` is within 0.08 % on delay, 0.54 % on
transition and 0.17 % on energy (adx_fa_al3_1 tt, 15 points,
`reports/figures/char_accuracy_adx_fa_al3_1_tt.txt`, commit feb789a, 8
cores), 0.46 / 0.88 / 1.27 % (adx_nand2_1 ss, 10 points,
`reports/figures/char_accuracy_adx_nand2_1_ss.txt`, commit feb789a).
(At a 25th of the estimate: 0.10 / 0.50 / 0.17 % and 0.37 / 1.05 / 1.31 %,
this session's runs of the same points at 47b73c9's method otherwise,
no report; at the trapezoidal rule and a 25th, commits b3f5d67 and
083179b: 0.11 / 0.53 / 0.09 % and 0.48 / 1.14 / 0.85 %.)
Each arc runs in a fresh session; the sessions of a cell and corner run
side by side, each taking the next arc as soon as its last one is done;
`bin/char` gives each cell-corner at most half the cores, largest cells
first.  All 14 timed cells at both corners: 630.6 s wall on 8 cores,
of which adx_fa_al3_1 is 193 s (tt) and 192 s (ss) on 4 sessions each
(`char: all done` of this session's `make char libs` of 47b73c9's code,
with the bench running beside it part of the time: no report).
adx_fa_al3_1 tt alone, the figure of the unmet list: 100.5 s on 8 cores
(`reports/figures/fa_liberty.txt`, commit 29bb788; ss 110.8 s, the same
run).

The bench (`tech/bench.tcl`, `bin/bench`): one ngspice session
per cell and corner; every input driven by one `adx_inv_1`; the 56-entry
delay matrix, the nine power patterns and the DC leakage at each supply
from 1.80 V down in 0.05 V steps; time steps from ngspice's error control
(walk reltol 1e-4, trtol 1: within 0.32 % of a 1.4 ps step on
adx_nand3_1 at tt 1.8 V, no report yet).  `tests/benchmarks/bench_speed`:
adx_nand3_1, 27 supplies at tt and ss side by side, 49.5 s on 8 cores
(`reports/figures/bench_3in.txt`, 2026-12-16, commit 3f89ebf).
The sweep stops at the first supply where the cell does not work; a
reduced-swing cell's session then walks on (the walk alone, the same
hold rule) down to 0.50 V for its datasheet's swing table, which gives
both levels at every step and says where the outputs do not resolve
(adx_fa_pt_1: 0.410 / 0.104 V at tt, 0.357 / 0.119 V at ss at 0.50 V,
the high level below the low one; `labs/lab9/README.md`).  Nothing else
reads those walks: the minimum supplies and every other figure end
where the functional run ends.  The kit's counterpart is benched rail
to rail whichever of our cells names it.

## The independent check

`bin/indep` (`indep/`) simulates every figure again with decks
and measures of its own: `ngspice -b` on decks it writes, read back from
their `.meas` lines, sharing with `tech/char.tcl`, `tech/bench.tcl` and
`tech/spice.tcl` only the extracted netlists, the kit's models and the
Liberty reader (`tech/liberty_read.py -dump`).  Its method differs where
it can (not in the integration: gear, as the characterization's since
the trapezoidal rule's ringing, above, made it leave that rule): for the
Liberty, one deck per arc with four copies of the cell (the table point and the grid's first
point, which is also the pin-charge point, each with its input rising and
with it falling from the operating point of the state before, each copy
on its own supply: the library's convention, checked by other code), an
edge read from the output's last crossings of each level within its
window (a glitch before the edge is not the edge), a fixed window of 40
ns (tt) / 120 ns (ss) tripled until settled to 0.1 % of the rail and 0.1
% of the peak current,
function, arcs, senses and `when` taken from the cell's own DC truth table
(simulated), the power patterns read from the paper's Table 2 itself,
every ordered pair of vectors walked in its own order.  `make test` runs
it on every timed cell's Liberty at both corners (`indep-liberty-*`), on
every datasheet (`indep-datasheet-*`) and on `reports/adders.md`
(`bin/indep report`, `indep-report-adders`: every section's fH pulse and
every row's worst delay and its transition at the hold the row prints,
own, through-input and total power, PDP and the not-functional notes,
for the four adders and the kit's fa_1; tolerances as the datasheet's,
PDP 5 % + 0.1 fJ, the sum of its factors'; damaged copies
`indep-damaged-report-{double,swap,section}`).  The datasheet's and the
report's walks and power patterns run at the Liberty decks' tight settings
(gear, reltol 1e-4, trtol 0.1).  Their code once also named trapezoidal
at reltol 1e-3, trtol 1, meant to take a third of the time; those options
never applied (one `.option` line named the keys twice, and ngspice takes
the first of a repeated key), and once they did they read adx_fa_ptr_1's
tt 1.20 V worst delay 5 % short and its delay matrix up to 4 % off, past
the datasheet's 2 % (gear at reltol 1e-4, trtol 1: the matrix 4 % off;
this session's runs, no report).  So the tight settings stay, and
`sim::header` now writes each key once, a deck's own replacing the
default (test `indep-options`).

| entry | compared with | tolerance |
|---|---|---|
| `function` | the DC truth table | exact |
| `timing_sense`, `when` | the arcs the DC truth table implies (literals as sets) | exact, both ways |
| `cell_rise`, `cell_fall` | every arc, both edges, at a point between grid points (geometric middles of two neighbouring indices on both axes, another pair for each arc), against the bilinear interpolation there; and at the grid's first point (the fastest slew, the smallest load: the deck's second copy), against the table's own value | 10 % + 2 ps |
| `rise_transition`, `fall_transition` | the same | 10 % + 2 ps |
| `rise_power`, `fall_power` | the same, in the convention above | 15 % + 0.5 fJ + 3 % of the arc's larger edge |
| `rise_capacitance`, `fall_capacitance`, `capacitance` | the pin's charge over the settled edge at the fastest slew and smallest load, less its static current, largest over the input's arcs; `capacitance` their mean (the kit's) | 2 % + 0.02 fF |
| `leakage_power` per `when`, `cell_leakage_power` | the supply power at DC in that state; the mean | 2 % + 0.001 nW |
| `max_capacitance` | the worst transition there (the arc the tables call worst, the largest slew below the limit) against `max_transition` | 10 % + 2 ps |
| datasheet: worst delay, its transition, the matrix (tt 1.80 V), "(fails)" | its own walk at the hold the printed figure gives | 2 % + 1 ps |
| datasheet: own and through-input power, energy (= own power x the fH period) | the nine sub-patterns | 3 % + 0.01 uW (0.1 fJ) |
| datasheet: leakage | DC mean over the vectors | 3 % + 0.01 nW |
| datasheet: minimum supplies | works at the stated supply, not one step below (a minimum at the sweep's last step, 0.50 V: there only); "none" (the bench's sweep stopped at its first step): does not work at 1.80 V (functional), or not within 5 ns there (bound) | exact |
| datasheet: swing (a reduced-swing cell) | a row at every step, 1.80 V to 0.50 V; its walks' levels; what the outputs do ("resolve", or the levels and output changes that do not: counts as some or none, their totals exactly) | 1 % + 2 mV |
| datasheet: Liberty section | the committed Liberty (every input's capacitance printed and readable; a timed cell's row its Liberty's figures) | 0.5 % (delays 2 %) |

A section the check needs and does not find is a FAIL line, never a
skip: a datasheet without its minimum-supply, delay-matrix or Liberty
section, a reduced-swing cell's without its swing section, a row
missing for the corner checked, a figure that does not read; a Liberty
without a pin group for a port of the cell's netlist, or without one of
an arc's tables or an attribute the check compares.

The relative parts hold the interpolation between grid points: over all
14 cells and both corners the worst is 7.1 % on a delay (adx_fa_al1_1
ss), 7.6 % on a transition (adx_fa_al2_1 ss), each between two of the
three largest slews, where the tables curve most.  At the grid's first
point, where no interpolation enters, delays agree within 0.4 % and
transitions within 0.9 % (adx_fa_ptr_1 ss); energies, beyond their
absolute part, within 4.9 % (adx_nand3_1 ss) on every cell but
adx_fa_ptr_1, whose rise energies of SUM come out up to 24.9 % (ss,
CIN->SUM when !A&!B) and 17.3 % (tt) below the check's fixed-window
integral, inside its 15 % plus the absolute part: its energy span,
three times the settling span (5.1 ns there), ends before that cell's
slow tail does (the same point's edge energy over 65 ns reads 0.0103 pJ,
over 200 ns 0.0107 pJ, against the Liberty's 0.00796; this session's
runs of `char::point_cmds` with the span raised, no report); pin
capacitance and leakage within 0.05 % (this session's `make test` of
feb789a's Liberty, 8 cores with two benchmark runs beside it;
`build/tests/indep/liberty/*.txt`, no report).
The worst delay or transition deviation is the figure `resim` of the
unmet list (at most 10 %), measured afresh by every test run into
`build/tests/results.tcl`, which is not committed; it replaces the former
re-simulation of one arc per cell by `tech/char.tcl` itself, which used
the characterization's own windows and could not see their faults.  Each
tolerance is proven at its edge (`limit-indep-tolerance-*`: a case
just past each limit fails, one just inside passes): on adx_inv_1 at tt and ss, one value of a copy of its Liberty is
moved to 1 % of the band beyond the tolerance, above and below, for
each of delay, transition, energy (rise and fall), pin capacitance (rise
and fall) and leakage: the checker fails exactly that entry; moved to 1 %
within, it passes.  Damaged copies (`indep-damaged-*`,
`tests/indep/damaged.tcl`) must fail for their own fault: of adx_xor2_1's
tt Liberty a factor of 2 on every value, rise and fall exchanged,
unateness reversed, every `when` inverted, and the writer with min for
max (pin capacitance over the arcs, `max_capacitance`), the output's pin
group removed, `cell_leakage_power` removed, one arc's `cell_rise`
removed, one `fall_transition` at the grid's first point x 2.1 (no point
between grid points reads it); of adx_inv_1's
datasheet delays x 2, power x 2, own and through-input power exchanged,
the worst transition named the other way, the smallest delay printed as
the worst, a minimum supply one step lower, the matrix transposed, the
minimum-supply, delay-matrix and Liberty sections removed, an input
capacitance garbled (a decimal comma), the functional minimum printed
"none"; of adx_fa_pt_1's the swing section removed.  (Before these
checks the six new datasheet copies passed, so did adx_ha_1's tt Liberty
without its COUT pin group, and a Liberty without `cell_leakage_power`
or a table stopped the checker with an error, not a FAIL line.)
`-cache DIR` answers a deck run before from DIR, so the copies cost no
new simulation.  Its time in `make test` is not measured yet.

## Calibration against the kit

`make calibration` (`bin/calibrate`) runs our characterization on the
kit's `nand2_1` and `fa_1`, extracted from the kit's GDS with parasitics
as every bench cell is (`build/kit`, `bin/char -kit`), at tt on the
kit's own axes, and compares each entry type with the kit's
`sky130_fd_sc_hd__tt_025C_1v80.lib`: `reports/calibration.md` (test
`calibration-report`: both cells, every entry type).  Deviation =
(kit - ours) / ours; the kit writes one table per pin pair and sense where
we write one per state, so its value is set against our range over the
states.

Median deviation over the 49 points of every matched table, as
`reports/calibration.md` states it (commit f836caf, 8 cores; the worst
there too):

| entry type | nand2_1 | fa_1 |
|---|---|---|
| `cell_rise` / `cell_fall` | -21 % / -11 % | -9 % / 0 % |
| `rise_transition` / `fall_transition` | -23 % / -13 % | -22 % / -8 % |
| `rise_capacitance` / `fall_capacitance` | -9 % / -16 % | -27 % / -30 % |
| rise + fall power, a cycle | -34 % | -31 % |
| `rise_power` / `fall_power`, the kit's half C V^2 moved back to our convention | -6.4 / +3.2 fJ | -6.0 / 0 fJ |
| `leakage_power` per state / `cell_leakage_power` | -92 % / -69 % (0.003 nW) | -80 % / -80 % (0.03 nW) |

Why they differ.  Our method is held to independent simulation of the
same netlist (the check above), so what differs is what was simulated,
not how: the kit's tables read faster and lighter than a Magic extraction
of the kit's own GDS with these models.  The pin charge, which no timing
model touches, is 9-30 % smaller in the kit's tables than in the
extraction, and the energy per cycle a third smaller: the extraction carries more capacitance than the
netlist the kit was characterized on, and the delays follow it.  The
leakage differs most where it is smallest (hvt devices, 0.003-0.04 nW,
the absolute rows of `reports/calibration.md`): it moves with the model
revision.  Per edge, the kit takes half the
load's C V^2 off each edge and we take all of it off the rise: the kit's
nand2_1 `fall_power` is -267 fJ at its largest load (the kit's
`sky130_fd_sc_hd__tt_025C_1v80.lib`), our adx_nand2_1's -2.7 to +17.4 fJ
(its committed tt Liberty); per cycle the
two agree (the table's row) and so does every average power STA derives.
`../shared/FLOW-FACTS.md` says a Magic extraction of a kit cell agrees
with the kit's Liberty; measured here it does not: on these two cells
the kit's delays are 0-21 % below the extraction's (median by table) and
its pin capacitance 9-30 % below (`reports/calibration.md`).

## The routed block

`block/` holds a small block (4-bit ripple adder of AL-3, AL-1, AL-2 and
Ours1 with restoring buffers (adx_fa_ptr_1) with input and output registers and every other adx_ cell as glue) placed and
routed by OpenROAD-flow-scripts' sky130hd platform with our LEF, Liberty
and GDS added.  `make -C block` runs the flow into `build/block/` (about
1 minute on 8 cores; no report of its time yet) and `block/check`: the merged GDS's adx_ cells equal
build/cells; Magic drc(full) and both KLayout decks on the merged GDS;
netgen LVS against the flow's netlist; OpenSTA at tt and ss (8 ns clock,
set by ss: no setup or hold violation, and no slew, capacitance or
fanout violation), and the detailed router's own DRC report (a short it
leaves is no spacing error for the GDS decks).  Magic checks the whole
die, and block/check compares the area it checked with the die of the
DEF.  The flow repairs and times at both corners (`CORNERS = tt ss`):
at tt alone the resizer left AL-1's SUM driving 23 fF with a 2.2 ns edge
at ss, over the kit's 1.5 ns limit (commit 7c8dac5's run, as its message
states; no report).  `tests/run` runs it as the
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
empty `HOME`.  It then holds `make test` to what it printed: the
project's case `c-fail-count` (`../shared/cases`) reads its whole output
and exit status and fails CI when the closing "N failed" differs from
the number of `FAIL ` lines, or a `FAIL` line was printed and the status
is 0.  (The runner once kept its count in a variable a late test of its
own set again: 220 tests' failures, `views-committed` among them, ended
"0 failed".  The count now lives in its own namespace and is counted
from the verdict lines printed; test `runner-count-count_clobber` runs a
copy of the runner with that fault planted.)  Last, the case
`c-regen-al3` extracts adx_fa_al3_1 four times and fails unless the
netlists agree.  Its time on 2 cores is a figure of the unmet list
(`tests/benchmarks/ci_time`: `.ci/run` on a clean clone of HEAD, HOME
empty, `taskset -c 0,1`): 82.3 min on a clean clone of 26dde6d, the
rest of the machine idle but for an accuracy run on two other cores for
three of its minutes (`reports/figures/ci_2core.txt`, 2026-12-18; its
log: 545 passed, 0 failed, 1 miss, then both cases of `../shared/cases`
passed), of which the characterization of the 14 timed cells took 1757 s
(`char: all done` in that log; adx_fa_al3_1 tt 445 s on one core),
against the specification's 45 min target.

CI on two cores does not end within the hour: not on this machine
(above), nor on the issue's.  A run of a434701 on this machine kind took
50.2 min (a previous session's; its characterization of 13 cells 880 s),
on a host whose cores ran this work faster than today's: scaled for the
cell added and the steps cut, today's characterization would have taken
about 1100 s there, not 1757 (an estimate, not a measurement; the hosts
are not ours to choose).  On another 8-core machine of the kind, a clean clone of 0c0a937
under `taskset -c 0,1` was stopped unfinished at 74 minutes (the issue's
run, not repeated here): its characterization took 1776 s, the same
step of a434701 880 s in the 50.2 min run; its test phase had used 84
CPU-minutes after 42 minutes, graders still running, where the whole
test phase of a434701 took 69 in a previous session's run.  The work itself does not fit two slow cores:
a profile of the test phase of this tree with adx_fa_ptr_1 timed (as
at 47b73c9 but for its step limit; per job under `/usr/bin/time`, 7
cores with one more run beside them; a session's run, no report)
gives the graders 57 % of its CPU (their three DRC decks two thirds of
that; the KLayout FEOL deck alone a fifth of the phase), the independent
check 34 % (the datasheets 19 %, the adders' report 7 %, the Liberty
7 %), the routed block 4 % and the sizing replays 4 %.  None of these
may be left out or loosened.  Since 0c0a937 the characterization's
steps are at most a 12th of a point's settling estimate, not a 25th (a
fifth to a quarter less time on `tests/benchmarks/char_accuracy`'s
points, as close to a 2 ps step), and adx_fa_ptr_1's Liberty was added
(about as much characterization as adx_fa_al3_1's).  At bd9b53b a clean
clone took 99.6 min on cores 0 and 1 with other jobs on the rest (an
earlier issue's run), and 25.7 min and 123 CPU-minutes on all 8 cores
of this machine (a session's run under `/usr/bin/time`, no report).
The whole test phase of a434701's tree took 69 CPU-minutes (16.2
min on 6 cores, a session's run).  Every
ngspice session starts in 0.27 s (the kit's model section less its
legacy discrete models, `spice::models`), not 5.3 s (no report yet; commit
c385d49's message).

## Packages

Python appears only as thin layers: `tech/assemble.py`, `tech/kit_xor.py`,
`tech/lef_check.py` run by whichever Python has KLayout's `klayout.db`
module (`/usr/bin/python3` here); `tech/liberty_write.py` and
`tech/liberty_read.py` run in `build/venv`, which `make` creates and fills
from `requirements.txt` (liberty-parser 0.0.29 from PyPI, which brings
numpy, sympy and lark).
