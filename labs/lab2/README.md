# Lab 2: series stacks, NAND2 and NOR2

Two cells whose pull-down (NAND2) or pull-up (NOR2) is a two-deep stack.
Rules, sizing method and grading: `labs/README.md`.  Start from
`labs/lab2/skeleton.tcl`; grade with `bin/grade lab2 your_file.tcl`.

| cell | function | pins (kit order) | schematic |
|---|---|---|---|
| `adx_nand2_1` | Y = !(A & B) | `A B VGND VNB VPB VPWR Y` | `cells/adx_nand2_1/adx_nand2_1.cdl`: MNA (gate A) at the output end of the stack, MNB at ground; MPA, MPB in parallel |
| `adx_nor2_1` | Y = !(A \| B) | `A B VGND VNB VPB VPWR Y` | `cells/adx_nor2_1/adx_nor2_1.cdl`: MPA at the output end, MPB at VPWR; MNA, MNB in parallel |

A and B are not interchangeable in the schematic (the device nearest the
output switches the stack's inner node): the pins are not declared
permutable, and an attempt that swaps them fails LVS even though the
function check passes.

## Sizes

Step (a) of the method makes each stacked device n (or p) times the
minimum: MNA = MNB = 0.84 in the NAND2, MPA = MPB = 2 x 0.84 = 1.68 in
the NOR2.  From there (`cells/*/sizing.txt`):

- `adx_nand2_1` stops at once: the worst delay, 292 ps on 11->10 (B
  falls, MPB pulls Y up), only grows when any device is widened (the
  driver pays for the input capacitance).  Final: all four 0.84.
- `adx_nor2_1` starts at 383 ps worst (00->01, the falling output through
  MNB) and takes three steps (MNB 0.42 -> 0.52 -> 0.84, MNA -> 0.52);
  final MNA 0.52, MNB 0.84, MPA = MPB 1.68.

## What the row makes you do

No stacked device fits one finger (nfet at most 0.52 um, pfet 0.485 um
tall), so each stack folds:

- NAND2: two A-B chains side by side sharing the ground column, gates
  ordered A B B A in both strips so that every poly column carries one
  input.  The chains' inner nodes must be joined (the schematic has one
  node x): li1 cannot get there (the ground column runs down between
  them, the input contacts fill the gate band), so a met1 strap along the
  nfet row does it.  A's two gates are not neighbours: they join in poly
  above the pfet row (`top_poly_bar`), which keeps the gate band's met1
  free; B's are, and share a poly bar in the band (`gate_bar`).  10 sites.
- NOR2: four A fingers on the output side, four B fingers on the supply
  side, in one strip whose columns alternate x Y x Y x V x V x.  The nfets
  differ in width, and unequal fingers cannot share a column (the
  narrower one's poly end cap would touch the wider diffusion, poly.4):
  they sit on two diffusions.  15 sites (the kit's nor2_1 is 3).

## Attempts that fail, and why (tests/cases/lab2)

`nand2_nfet_030` (a finger trimmed to 0.30 um: DRC, SIZE, LVS, FUNC),
`nand2_inputs_swapped` (LVS pin matching; the function passes),
`nand2_inner_node_cut` (the chains' node x split: LVS device and net
counts, SIZE; the function passes), `nor2_inner_node_cut` (LVS, SIZE),
`nor2_sized_off_table` (SIZE, LVS property), `frame_rail_narrow` (the
VGND rail 0.005 um narrow: BUILD), `self_li1_near_edge` (li1 0.080 from
the right edge: BUILD's edge rule, and DRC li.3 beside a mirrored copy
of itself; the correct NOR2 beside it is not charged),
`self_li1_near_left_edge` (the same at NOR2's left edge; the NAND2 is not
charged), `size_w_nfet_wide` (one of NOR2's MNB fingers 0.005 taller, MNB
0.845 for 0.84: SIZE, and DRC poly.4 / poly.10 at the step it leaves in
the shared S/D column; LVS's 1 % passes it).
