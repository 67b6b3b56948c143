# Adtrax labs: what every lab shares

Each lab asks for a few standard cells, drawn by Tcl procs in batch Magic
on the Adtrax row and graded by one program, `bin/grade`.  A lab folder
holds its text (`README.md`), the skeleton you fill in (`skeleton.tcl`),
the reference attempt (`reference.tcl`) and the lab's data (`lab.tcl`:
its cells).  Each cell's folder (`cells/<cell>/`) holds its schematic
(`.cdl`, written, not derived from the layout), data (`.cell`: pins, truth table, devices and stack
depths), Verilog model and sizing table.

## The rules

- Draw with the procs `tech/draw.tcl` lists at its top, and with the
  gate blocks of earlier labs that your lab's data names
  (`labs/LAB/lab.tcl`: `blocks`): `tech/blocks.tcl` holds the library's
  own answers, and the grader refuses a call of any other (BUILD fails,
  naming it).

- Devices only from Magic's generator, through `place_nfet`,
  `place_pfet` and `place_strip` (`tech/draw.tcl`):
  `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`,
  L = 0.35 um.  W from the cell's sizing table: `[size CELL DEV]`.
- Every number of the row from `tech/template.tcl` (`$row::...`), never
  retyped.  The row: 2.72 um tall, whole 0.46 um sites, met1 rails,
  the kit's nwell and implant edges, an lvtn box inside the cell and an
  hvtp strip on the VPWR edge so that the cell abuts kit cells in every
  position (the template explains each number and what it costs).
  - nfet gates at least `$row::nfet_gate_x` (0.56) and pfet gates
    `$row::pfet_gate_x` (0.94) from the left and right edges;
  - nfet fingers 0.42 .. 0.52 um tall from `$row::ndiff_y0`, pfet fingers
    0.42 .. 0.485 from `$row::pdiff_y0`: wider devices are folded into
    fingers (`place_nfet` / `place_pfet` do it; `place_strip` lays equal
    fingers side by side sharing their columns);
  - input poly contacts in the gate band at `$row::gate_ct_y`: there is
    room for one li1 track there, so plan which nets cross the band in
    li1 and which in met1.
- Pins: li1, on a router access point (x on the 0.46 grid from 0.23, y on
  the 0.34 grid from 0.17): `pin_on_track`, or `pin_near` to bridge from
  a contact to the nearest track.  Port order is the kit's.  The LEF
  gives the router the pin's whole net; a strap of it walled in by the
  cell's own wiring can be declared internal (`pin_internal NAME met1`,
  listed as an obstruction; lab 7's SUM shows why).

## The sizing method (`tech/sizing.tcl`, `bin/size`, `make sizing`)

The paper's stepwise method ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length" (the mixed-logic adder paper, `../shared/seeds/`),
section 4.2), re-derived for SKY130:

1. NMOS at the minimum, times n for n devices in series.  The minimum is
   0.42 um, not the rule's 0.36: the `nfet_01v8_lvt` models have no bin
   below 0.42, and Magic's generator raises anything smaller to 0.42.
2. PMOS at twice the minimum (0.84 um), times p for p in series.
3. Simulate every ordered input transition with the cell's schematic
   (`.cdl`) in ngspice: tt, 1.8 V, a kit `buf_<drive>` on every input,
   20 fF x drive on every output.
4. Take the worst delay over all transitions and outputs; try each device
   once made 1.25x wider (rounded up to a width the row can draw: whole
   fingers on the 0.01 um grid), keep the resize that lowers the worst
   delay most.  Repeat until the best resize gains less than 1 %.

Our one change, and why: a transition's delay runs from the ideal source
edge *through the driver* to the output's 50 % point.  Measured from the
cell's own input, a wider device never costs delay against a fixed load
and "until no longer improvement" would not stop; through a fixed driver
the input capacitance a resize adds is paid for, and the method stops at
a real optimum.  Each `sizing.txt` records the start sizes, every step
(device, new width, worst delay and its transition) and the final sizes.

## How an attempt is graded

```
bin/grade LAB my_attempt.tcl     # from any folder
bin/grade LAB                    # the lab's reference
```

The attempt is one Tcl file defining `draw_<cell>` for each cell of the
lab.  Per cell, one line per check, PASS or FAIL with the reason (SKIP,
counted as failed, where an earlier check of the cell failed; a Tcl error
names the attempt's file and line):

| check | what |
|---|---|
| BUILD | the proc runs without a Tcl error and draws a cell on the row (origin, height, whole sites); the cell's GDS carries the frame `tech/template.tcl` states (areaid.standardc over exactly the cell, rails, nwell, implant bands, lvtn box, hvtp strip and pads), keeps met2 / met3 out of the power grid's keep-out round the rails, and keeps its metal, poly and diffusion half a spacing from the left and right edges |
| PINS | the cell's LEF as the router sees it: every signal pin has a track point with room for the router's vias; no strap of a pin is walled in (declare such a strap with `pin_internal`); the pin's whole net is in the LEF |
| DRC | Magic full style on the cell between two kit taps (a cell with its own tap columns, or too wide for kit taps, also alone: every diffusion within the template's tap reach of its own taps, and no LU.2 / LU.3); Magic full, the kit's `sky130A_mr.drc` (FEOL, BEOL, off-grid) and a run-time copy of `sky130A.lydrc` with FEOL on, on a GDS assembled from separate cell GDS files as OpenROAD merges them: each cell between taps, and an abutment array (three rows, the middle one flipped; every cell beside every other and beside kit cells on both sides, mirrored copies, taps), and each cell beside copies of itself (a carry chain, mirrored both ways) and under and over a flipped copy of itself at every site offset.  Zero errors; an error is charged to the cells its marker touches. |
| LVS | netgen: the netlist extracted from the cell's GDS against the cell's schematic (written, not derived from the layout); devices, nets, pins (none permutable) and W/L.  Only drawn connections join: two pieces of metal with the same label and no wire between them are two nets (the message names the split net) |
| FUNC | the parasitic netlist extracted from the GDS, in ngspice at tt (1.8 V, 25 C) and ss (1.6 V, 100 C), inputs walking every ordered transition: at the end of each vector every output within 10 % of its rail |
| SIZE | every device lvt, L = 0.35, W >= 0.42; parallel fingers summed, the widths equal the sizing table to the grid step (0.005 um: one step off fails, although LVS's 1 % tolerance passes it) |

It exits 0 only when every check passes, and writes only under
`build/grade/LAB/`.  Netlists come from the GDS, not from Magic's
database: a contact region too small to hold a cut connects in the
database but is gone in the GDS.

## Looking at your cell

The grader writes each cell's GDS and Magic database to its output
folder and prints where, with the commands to open them:

```
klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/grade/LAB/<attempt>-<hash>/CELL.gds
cd build/grade/LAB/<attempt>-<hash> && magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc CELL.mag
```

The DRC runs leave their reports there too (`mr/mr.lyrdb`, `ly/ly.lyrdb`:
KLayout's marker browser opens them over `drc.gds`, the assembled arrays).
