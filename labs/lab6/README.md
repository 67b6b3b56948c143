# Lab 6: AL-3, the carry-dependent-sum full adder

The paper's own adder ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length" (the mixed-logic adder paper, `../shared/seeds/`),
section 3, Eq. 5 and Table 1).  Rules, sizing method and grading:
`labs/README.md`.  Start from `labs/lab6/skeleton.tcl`; grade with
`bin/grade lab6 your_file.tcl`.

| cell | function | pins | schematic |
|---|---|---|---|
| `adx_fa_al3_1` | COUT = maj(A, B, CIN), SUM = A xor B xor CIN | `A B CIN VGND VPWR COUT SUM` | `cells/adx_fa_al3_1/adx_fa_al3_1.cdl` |

The pins are the kit's `fa_1` order without VPB and VNB: the cell is wider
than the tap pitch and carries its own well taps, which tie the wells to
VPWR and VGND (see "What the row makes you do").

## Deriving the 28 transistors (the paper's Fig. 2 is missing)

From Eq. 5 of the paper and its truth table:

- COUT = A.B when CIN = 0 and A + B when CIN = 1 (5B): a 2:1 mux of the
  AND and the OR of A and B, selected by CIN.
- SUM = A.B.CIN when COUT = 1 and A + B + CIN when COUT = 0 (5A): a 2:1
  mux of the AND3 and the OR3, selected by the carry.  (Check: COUT = 1
  means at least two inputs are 1, so SUM is 1 only if all three are;
  COUT = 0 means at most one is, so SUM is their OR.)

The text names the gates: the mux inputs come from NAND1 and NOR1, "ABC
comes from NAND1 followed by NOR2, and A+B+C from NOR1 followed by
NAND2", the muxes are transmission gates.  Filling in what the text leaves
out, with the fewest devices:

| block | function | devices |
|---|---|---|
| NAND1 | X1 = !(A.B) | 4 |
| NOR1 | X2 = !(A + B) | 4 |
| inverter | CB = !CIN | 2 |
| NOR2 | NOR(X1, CB) = A.B.CIN | 4 |
| NAND2 | NAND(X2, CB) = A + B + CIN | 4 |
| carry mux | COB = CIN ? X2 : X1 = !COUT (two TGs on CIN / CB) | 4 |
| inverter | COUT = !COB | 2 |
| sum mux | SUM = COUT ? A.B.CIN : A+B+CIN (two TGs on COUT / COB) | 4 |
| | | **28** |

NOR2 and NAND2 need the complement of CIN, so CIN's inverter is not
extra: it also drives the carry mux's second select.  The carry mux
passes the *inverted* terms X1 / X2 (already there, no inverters) and
the carry inverter restores it; its input COB is the other select of the
sum mux.  28 devices, the count the paper states.  SUM leaves through a
transmission gate, unbuffered: it swings rail to rail (a TG passes both
levels) but its drive is the TG's.

## Sizes

Start: stacks as in labs 2-3 (NAND1, NAND2 nfets 0.84; NOR1, NOR2 pfets
1.68), inverters 0.42 / 0.84, the TGs at the minimum (the lab 4 rule).
The method takes one step (MN2B 0.42 -> 0.52): 853 -> 811 ps worst, at
001->011 on SUM (`cells/adx_fa_al3_1/sizing.txt`).

## What the row makes you do

Six blocks (`tech/blocks.tcl`), left to right: NOR1, NAND1 (B as its outer
input), a tap column, NOR2, the sum mux with the carry inverter as its
select inverter (`block_tgmux`), a second tap column, the carry mux with
CIN's inverter, NAND2.  A and B reach NAND1 along the gate band in met1
and li1; X1 reaches NOR2 along the band in li1 (between the first
column's two taps); NOR2's output runs along the nfet row into the sum
mux; the carry mux's output COB runs back along the nfet row into the sum
mux's select; CB runs on along the band to NAND2.  Four nets still cross
blocks: X2 on met2 along the VGND rail, X1 on met2 above the pfet rows,
CB back to NOR2 and APBC back to the sum mux on two met3 tracks.

The cell is 73 sites (33.6 um): wider than the tap pitch (28 um), so it
cannot rely on kit taps.  The rule (`tech/template.tcl`, `tap_reach`): a
cell with its own tap columns must be tap-self-sufficient, every
diffusion within tap_pitch / 2 (14.03 um) of a tap of its own columns,
so that it keeps LU.2 / LU.3 wherever a block places it, with or without
a kit tap beside it.  One column (3 sites, `tap_column`) in the middle is
not enough for 30 um of devices, so there are two, one in each half
(`tap_column_after`: after NAND1 and after the sum mux); the implant bands
and the lvtn box stop at their edges.  The grader checks such a cell
(and any cell too wide to sit between two kit taps) also alone, with no
kit tap beside it: the tap reach measured on its GDS, and Magic's full
DRC, where LU.2 / LU.3 must not appear (a cell between kit taps hides a
missing column: the kit taps cover its ends).

Its met2 and met3 keep out of a band round each rail (`m2_rail_keep`,
`m3_rail_keep` in the template): a block's power grid drops via stacks
on the rails wherever a met4 stripe crosses them, without looking at the
cells under them, and their met2 / met3 pads reach 0.185 / 0.165 um from
the rail's centre line.  The drawing procs refuse met2 or met3 in that
band, so X2's bus runs on the lowest met2 track allowed (`met2_bus_low`)
and CB's met3 just above it (`met3_bus_over`).

Every input and output pin must be reachable by the router: a pin-track
point on its li1 (or met1) where the router's met1 pad and its via1's
met2 pad keep their spacing from other nets' metal, and no walled-in
strap in the pin (the PINS check, `tech/pins_check.py`; SUM's nfet-row
strap is declared internal with `pin_internal SUM met1`).  Three pins of this cell
lie under met1 straps along the gate band, so each gets its own place:
B rises in li1 on a pin track between NOR1 and NAND1 (the gap widens to
keep 0.17 from both blocks' li1), CIN's poly contact moves right onto a
pin track and rises to y = 1.87, and SUM sits on the sum mux's M column
at y = 1.87, above COUT's strap and below X1's met2.  Together they cost
two sites.

## Attempts that fail, and why (tests/cases/lab6)

`a_cin_swapped` (A and CIN exchanged: LVS only, a full adder is symmetric
in its inputs), `x1_node_cut` (the node between NAND1 and NOR2 cut: LVS,
FUNC, and DRC li.3: the cut leaves li1 0.12 apart), `split_x1_jumper`
(the same node cut by li1's smallest gap and both ends labelled X1: LVS
names the split net, FUNC), `tg_output_contact_removed` (the licon of
the sum mux's output pfet column: LVS, FUNC), `nfet_030` (DRC, SIZE, LVS,
FUNC), `one_tap_column` (the second tap column left out: clean between
kit taps, but alone the carry mux and NAND2 are beyond the tap reach and
Magic reports LU.2 / LU.3: DRC).
