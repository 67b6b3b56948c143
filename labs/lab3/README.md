# Lab 3: three-deep stacks, NAND3 and NOR3

Rules, sizing method and grading: `labs/README.md`.  Start from
`labs/lab3/skeleton.tcl`; grade with `bin/grade lab3 your_file.tcl`.

| cell | function | pins (kit order) | schematic |
|---|---|---|---|
| `adx_nand3_1` | Y = !(A & B & C) | `A B C VGND VNB VPB VPWR Y` | `cells/adx_nand3_1/adx_nand3_1.cdl`: stack A (output) - B - C (ground), nodes x1, x2 |
| `adx_nor3_1` | Y = !(A \| B \| C) | `A B C VGND VNB VPB VPWR Y` | `cells/adx_nor3_1/adx_nor3_1.cdl`: stack A (output) - B - C (VPWR), nodes x1, x2 |

## Sizes

Start: NAND3 nfets 3 x 0.42 = 1.26, pfets 0.84; NOR3 nfets 0.42, pfets
3 x 0.84 = 2.52.  `adx_nand3_1` takes one step (MPC 0.84 -> 1.26,
341 -> 320 ps worst) and stops; `adx_nor3_1` starts at 504 ps
(000->001) and widens its nfets (MNB 0.52, MNC 0.84) in three steps.
The pull-ups of the NOR3 stay at 2.52 um each: the method never shrinks.

## What the row makes you do

- NAND3: three fingers per stacked nfet, grouped by input (A A A B B B
  C C C) so each input is one poly bar; then x1 touches columns 1 3 5 and
  x2 columns 4 6 8.  x1 joins in li1 across the gate band, x2 in met1
  along the nfet strip, Y in met1 along the pfet strip and down to the
  nfet drains; the contact of B moves onto its last gate to stay 0.17
  from the x1 strap.  An input contact's npc must stay 0.27 from the
  kit's npc band at the cell edge (`$row::ct_edge_x`).  16 sites.
- NOR3: six 0.42 pfet fingers per device (2.52 / 0.485 rounds up to six).
  With an even finger count a group starts and ends on the same node, so
  the C group needs its own diffusion.  x1 runs in met1 along the strip,
  x2 in li1 above it, and the C strip's VPWR columns reach the rail in
  met1 under that li1 strap.  30 sites, the price of the method's 2.52 um
  pull-ups at L = 0.35 (the kit's nor3_1 is 4).

## Attempts that fail, and why (tests/cases/lab3)

`nand3_nfet_030` (DRC, SIZE, LVS, FUNC), `nand3_inputs_swapped` (A and C:
LVS), `nand3_inner_node_cut` (the node between the B and C nfets split:
LVS, SIZE, and DRC: the cut leaves a met1 piece under its minimum area),
`nor3_inner_node_cut` (x2 split at the diffusion break: LVS, FUNC),
`nor3_sized_off_table` (SIZE, LVS), `pdn_met3_over_rail` (a met3 bus over
VPWR, where a block's via stacks land: BUILD).
