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

Rules, sizing method and grading: `labs/README.md`.  Start from
`labs/lab1/skeleton.tcl`.

## Sizes (cells/<cell>/sizing.txt)

`adx_inv_1` starts at MN 0.42 / MP 0.84 (295 ps worst, the falling
output) and stops after one step at MN 0.52 (263 ps); a wider MP slows the
driver by more than it gains.  `adx_inv_2` starts at 0.84 / 1.68 with a
`buf_2` and 40 fF and ends at MN 1.04 (two 0.52 fingers) / MP 2.10 (five
0.42 fingers).

## What the row costs an inverter

A pfet finger is at most 0.485 um tall, so MP 0.84 takes two fingers,
and pfet gates stay 0.94 um from the edges: `adx_inv_1` is 7 sites
(3.22 x 2.72 um) where the kit's `inv_1` is 3.  Put the output column
between the two pfet fingers, straight over the nfet drain, on a pin
track, and the input contact left of it in the gate band.

## Attempts that fail, and why (tests/cases/lab1)

Each names the checks a full run fails (its `# expect:` lines), no more:
`nfet_030` (an nfet trimmed to 0.30 um: DRC diff/tap.2, SIZE, LVS
property, FUNC: no model bin in ngspice), `no_output_contact` (the drain
licon of Y removed: LVS, FUNC), `li_spacing_cut` (li1 0.10 um apart: DRC
li.3), `pins_swapped` (A and Y exchanged: LVS pin matching, FUNC),
`pin_off_track` (BUILD: refused), `sized_off_table` (SIZE, LVS property),
`split_output` (the output column cut by li1's smallest gap, each half a
pin Y: LVS names the split net, FUNC), `pin_access_walled` (met2 0.005
inside the via pad's clearance at A's only access point: PINS),
`frame_no_areaid` (no areaid.standardc: BUILD), `missing_proc` (no
draw_adx_inv_2: BUILD), `tcl_error`, `tcl_undefined_var` (BUILD, naming
the file and line), `tcl_missing_source` (a source of a missing file:
BUILD of the attempt, both cells still graded), `output_shorted` (Y
joined to the VGND rail in li1: Magic's resistance extraction dies of a
segmentation fault, and the grader says so and names VGND shorted from
the plain netlist under LVS, FUNC (both corners) and SIZE; the LEF has
no pin Y: PINS).  One grid step off the
table, which netgen's 1 % lets through LVS: `size_w_nfet_narrow`
(adx_inv_1's nfet 0.515 for 0.52: SIZE), `size_w_pfet_wide` (one of its
pfet fingers 0.005 taller, MP 0.845 for 0.84: SIZE, and DRC: the step
it leaves in the shared S/D column breaks diff/tap.8 and poly.10).
