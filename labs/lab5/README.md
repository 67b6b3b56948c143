# Lab 5: XOR2, XNOR2 and the half adder

Rules, sizing method and grading: `labs/README.md`.  Start from
`labs/lab5/skeleton.tcl`; grade with `bin/grade lab5 your_file.tcl`.

| cell | function | pins (kit order) | schematic |
|---|---|---|---|
| `adx_xor2_1` | X = A xor B | `A B VGND VNB VPB VPWR X` | `cells/adx_xor2_1/adx_xor2_1.cdl` |
| `adx_xnor2_1` | Y = !(A xor B) | `A B VGND VNB VPB VPWR Y` | `cells/adx_xnor2_1/adx_xnor2_1.cdl` |
| `adx_ha_1` | COUT = A.B, SUM = A xor B | `A B VGND VNB VPB VPWR COUT SUM` | `cells/adx_ha_1/adx_ha_1.cdl` |

## The circuits

All static CMOS, restoring at every output.

- XOR2 (10 T): R = NOR(A, B); X = !(A.B + R), an AOI21.  When A = B = 1
  the series A-B pull-down fires, when A = B = 0 the R pull-down does;
  otherwise the pull-up (R's pfet in series with A || B) drives X high.
- XNOR2 (12 T): the XOR2 core followed by an inverter.  (An OAI21 with a
  NAND2 would save two devices; the inverter version reuses the core's
  layout block, sized from its own table, and gives the output a real
  drive.)
- Half adder (16 T): COUT = !NAND(A, B) (NAND2 + inverter), SUM from the
  XOR2 core.

## Sizes

Every stacked device starts at n x 0.42 (nfet) or p x 0.84 (pfet): in the
AOI21 the R pfet is in series with the A || B pair, so all three start at
1.68; the NOR2's pfets too.  The method then moves little: XOR2 4 steps
(514 ps at the start, 01->00), XNOR2 and HA 1 step each; see
`cells/*/sizing.txt`.

## What the row makes you do

These are the first cells with more than one gate.  The reference builds
them from gate blocks (`tech/blocks.tcl`): `block_xor2` (37 sites on its
own: the library's answer to this lab, which an attempt draws itself),
`block_inv`, `block_nand2`.  Inside the XOR2 core, B crosses from the
NOR to the AOI in li1 along the gate band, A in met1 along the band, and
R and X each need a met2 jumper: li1 and met1 are full where they cross.
The half adder then has A and B reach three blocks: the NAND2 takes B as
its outer input (its two B gates join in poly above the pfet row), so A
can run in met1 along the band from the NAND to both XOR halves, and B
leaves the NAND over a met2 jumper that lands on a riser between the XOR
halves.  57 sites; the kit's ha_1 is 10.  The price of L = 0.35, the
method's 2x and stack rules, and one li1 track in the band.

## Attempts that fail, and why (tests/cases/lab5)

`ha_outputs_swapped` (COUT and SUM exchanged: LVS, FUNC),
`xnor2_inputs_swapped` (A and B: LVS only; XNOR is symmetric),
`xor2_inner_node_cut` (R's met2 jumper cut: LVS, FUNC), `nfet_030`
(DRC, SIZE, LVS, FUNC), `ha_sized_off_table` (SIZE, LVS),
`self_met3_edge_to_edge` (a met3 track edge to edge: BUILD's edge rule;
two copies side by side would join it into one net).
