# Lab 1: the inverter, drive 1 and drive 2

You draw two standard cells, `adx_inv_1` and `adx_inv_2`, in Tcl for batch
Magic, on the Adtrax row: 2.72 um tall, whole 0.46 um sites, abutting the
kit's `sky130_fd_sc_hd` cells on every side and in flipped rows.
Everything you draw goes through the procs of `tech/draw.tcl`; every number
of the row comes from `tech/template.tcl`.

## What to build

| cell | function | pins (port order, as the kit's `inv_1`) | schematic |
|---|---|---|---|
| `adx_inv_1` | Y = !A | `A VGND VNB VPB VPWR Y` | `cells/adx_inv_1/adx_inv_1.cdl` |
| `adx_inv_2` | Y = !A, drive 2 | `A VGND VNB VPB VPWR Y` | `cells/adx_inv_2/adx_inv_2.cdl` |

Devices: `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`,
L = 0.35 um, drawn only by Magic's device generator (`place_nfet`,
`place_pfet`).  Widths: `cells/<cell>/sizing.txt`, read with
`[size CELL DEV]`.

Start from `labs/lab1/skeleton.tcl`: it names the two procs the grader
calls (`draw_adx_inv_1`, `draw_adx_inv_2`) and lists the steps.

## The sizing table and where it comes from

The paper's stepwise method (`../shared/seeds/000_e05d408ae30b2418.txt`,
section 4.2), re-derived for SKY130 in `tech/sizing.tcl` and run by
`bin/size` (`make sizing`):

1. NMOS at the minimum, times n for n devices in series.  The minimum is
   0.42 um, not the rule's 0.36: the `nfet_01v8_lvt` models have no bin
   below 0.42 and Magic's generator raises anything smaller to 0.42.
2. PMOS at twice the minimum (0.84 um), times p for p in series.
3. Simulate every ordered input transition (here 0->1 and 1->0) with the
   cell's hand-written schematic in ngspice, tt, 1.8 V, a kit `buf_1`
   (`buf_2` for drive 2) on the input, 20 fF (40 fF) on the output.
4. Take the worst delay; try each device once made 1.25x wider (to the
   next width the row can draw), keep the one that lowers the worst delay
   most.  Repeat until the best resize gains less than 1 %.

One change to the paper's recipe, and why: the delay is measured from the
ideal source edge *through the driver* to the output's 50 % point.
Measured from the cell's own input, a wider device never costs delay
against a fixed load and the loop would not stop; through a fixed driver
the input capacitance a resize adds is paid for, and the method stops at
a real optimum.  The table records the start sizes, every step with its
worst delay and transition, and the final sizes.

For the inverter: `adx_inv_1` starts at MN 0.42 / MP 0.84 (295 ps worst,
the falling output) and stops after one step at MN 0.52 (263 ps); a
wider MP makes the driver slower by more than it gains.  `adx_inv_2`
starts at 0.84 / 1.68 and ends at MN 1.04 / MP 2.12.

## The row, and what it costs (read `tech/template.tcl`)

- The kit's hd cells all carry `hvtp` over their pull-ups, edge to edge;
  our `lvtn` must stay 0.38 um from it (lvtn.9), also across the VPWR edge
  to a flipped kit row.  `cell_frame` draws one lvtn box inset 0.38 um and
  two hvtp corner pads, one site wide, so that kit neighbours never meet
  corner to corner.  Consequence: pfet gates at least 1.02 um and nfet
  gates 0.56 um from the cell edges, pfet fingers at most 0.675 um tall,
  nfet fingers at most 0.52 um.  An inverter needs 7 sites; the kit's
  inv_1 has 3.
- Input poly contacts sit in the gate band at `row::gate_ct_y`; input pins
  on the met1 track above it (`row::gate_pin_y`).
- Pins are li1 squares on a router access point (x on the 0.46 um li1/met2
  grid from 0.23, y on the 0.34 um met1 grid from 0.17).  `pin_on_track`
  refuses anything else.

## How you are graded

```
bin/grade lab1 my_inverters.tcl      # your attempt, from any folder
bin/grade lab1                       # the reference (labs/lab1/reference.tcl)
```

Per cell, one line per check, PASS or FAIL with the reason:

| check | what |
|---|---|
| BUILD | your proc runs without a Tcl error and draws a cell on the row |
| DRC | Magic full style on the cell between two kit taps; Magic full, the kit's `sky130A_mr.drc` (FEOL, BEOL, off-grid) and `sky130A.lydrc` with FEOL on, on a GDS assembled from separate cell files (each cell between taps; an abutment array with kit cells on both sides, flipped rows and mirrored cells).  Zero errors. |
| LVS | netgen, the netlist extracted from your GDS against the hand-written schematic: devices, nets, pins and W/L |
| FUNC | the parasitic netlist extracted from your GDS, in ngspice at tt (1.8 V, 25 C) and ss (1.6 V, 100 C): at the end of every vector of a walk through every input transition, the output within 10 % of its rail |
| SIZE | every device lvt with L = 0.35 um and W >= 0.42 um; parallel fingers summed, the widths equal the sizing table |

The grader exits 0 only when every check passes.  It writes only under
`build/grade/lab1/`.  A run takes about 5 s on 8 cores.

## Attempts that fail, and why (tests/cases/lab1)

`nfet_030` (an nfet trimmed to 0.30 um: DRC diff/tap.2, SIZE, and no model
bin in ngspice), `no_output_contact` (the drain licon of Y removed: LVS,
FUNC), `li_spacing_cut` (li1 0.10 um apart: DRC li.3), `pins_swapped` (A
and Y exchanged: LVS pin matching), `pin_off_track` (BUILD: refused),
`sized_off_table` (SIZE, LVS property), `missing_proc`, `tcl_error`.
