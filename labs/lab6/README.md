# Lab 6: AL-3, the carry-dependent-sum full adder

The paper's own adder ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length" (the mixed-logic adder paper, `../shared/seeds/`),
section 3, Eq. 5 and Table 1).  Rules, sizing method and grading:
`labs/README.md`.  Start from `labs/lab6/skeleton.tcl`; grade with
`bin/grade lab6 your_file.tcl`.

| cell | function | pins | schematic |
|---|---|---|---|
| `adx_fa_al3_1` | COUT = maj(A, B, CIN), SUM = A xor B xor CIN | `A B CIN VGND VNB VPB VPWR COUT SUM` | `cells/adx_fa_al3_1/adx_fa_al3_1.cdl` |

The pins are the kit's `fa_1` order.  The cell fits between the row's kit
taps: it carries no taps of its own and keeps its VPB and VNB pins (see
"What the row makes you do").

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

The cell must fit within the sky130hd platform's free span between two
taps (59 sites, 27.14 um), the widest cell a user's block can place;
then it carries no tap column (the template's rule, `tech/template.tcl`:
a cell that fits between two taps carries none; the kit's taps tie its
wells, pins VPB and VNB), and the grader checks it between kit taps, in
arrays beside kit taps, beside the lab's other cells and beside copies
of itself.  The reference is 57 sites (26.22 um, 71.32 um2).

The room is in the floor plan.  Every finger but MN2B's (0.52) is 0.42
tall, so two neighbouring devices share a diffusion column wherever their
nets meet there; the devices stand on one grid of gate slots (0.64 um
apart; an empty slot is a diffusion break), 38 slots, left to right:

| slots | pfets | nfets under them |
|---|---|---|
| 0-3 | NAND1 (VPWR [A] X1 [B] VPWR [B] X1 [A] VPWR) | none: room for A's and B's contacts and pins |
| 5-12 | NOR1, its stack folded A B B A A B B A (X2 p2 VPWR p2 X2 p2 VPWR p2 X2): X2 at both ends | NOR1's two nfets under the first half; NAND1's four under the second (X1 [A] n1 [B] VGND [B] n1 [A] X1: the gates of the pfets above them) |
| 13-14 | the carry mux, X2 [CB] COB [CIN] X1, on NOR1's strip | the carry mux, X1 [CB] COB [CIN] X2, on NAND1's strip |
| 16-19 | CIN's inverter and the carry inverter on one VPWR column | their nfets |
| 22-29 | NOR2, folded like NOR1: ABC at both ends | NOR2's two nfets |
| 30-31 | none | the sum mux, APBC [COB] SUM [COUT] ABC |
| 32-33 | the sum mux, ABC [COB] SUM [COUT] APBC, on NAND2's strip | none |
| 34-37 | NAND2 (APBC at both ends) | NAND2 |

A transmission gate's nfet and pfet carry the same gate in one poly
column, so their data ends cross: the carry mux's nfets run X1 ... X2,
its pfets X2 ... X1.  Under NOR1 that costs nothing: on the mux's left
its pfets meet NOR1 (X2) and its nfets meet NAND1 (X1), whose nfets take
the A and B gates of NOR1's pfets above them.  The sum mux has no such
pair (NOR2's ABC end is an X1 gate, APBC's nfets are on CB), so it is
`block_tgmux`'s pair without the inverter: nfets first, pfets two slots
on, each select jogging across the gate band; ABC runs straight down the
column between them and reaches NOR2 in li1 over the two slots without
pfets, APBC and SUM cross the rows in the empty quarters.

Inputs join in poly: above the pfet rows where another net's gates split
a net's (A over NAND1 and NOR1, CIN over the carry mux and its
inverter, X1 over NOR2, CB over NAND2), in the gate band otherwise (B, COB,
CB at NOR2, X2 at NAND2).  The nets that cross blocks take one met2
track each: X2 on the lowest (`met2_bus_low`), CB at 0.80, COB at 1.19,
COUT at 1.65, X1 at 2.2; a net lands where its track passes, or drops
where no other track runs.  X1 hops on met3 over the CIN and COUT pins
(the router's via pads at a pin must find no other net's met2 near), and
NOR2 stands two slots past the inverters to leave room for X1's contact
and the li1 from it to X1's landing.

Against the 73 sites of the former reference (six `tech/blocks.tcl`
blocks in a row and two tap columns): the tap columns went (each had put
about 2 um between two blocks), the carry mux lost the two empty slots
of `block_tgmux`'s offset, NAND1's nfets moved under NOR1's pfets, the
two inverters share one strip, and most blocks meet on a shared column
instead of a break.

Its met2 and met3 keep out of a band round each rail (`m2_rail_keep`,
`m3_rail_keep` in the template): a block's power grid drops via stacks
on the rails wherever a met4 stripe crosses them, without looking at the
cells under them, and their met2 / met3 pads reach 0.185 / 0.165 um from
the rail's centre line.  The drawing procs refuse met2 or met3 in that
band, so X2's track is the lowest met2 allowed and X1's met3 stays out
of the VPWR rail's band.

Every input and output pin must be reachable by the router: a pin-track
point on its li1 (or met1) where the router's met1 pad and its via1's
met2 pad keep their spacing from other nets' metal, and no walled-in
strap in the pin (the PINS check, `tech/pins_check.py`).  A and B sit in
the empty nfet row under NAND1's pfets (y = 0.51: A on a contact low on
NAND1's first gate, B at the foot of li1 from its band contact), CIN on
a contact on its bar above the pfet row (y = 2.21), COUT on its
inverter's output column (y = 1.87, above the COB track), SUM
on the sum mux's pfet output column in the band (y = 1.19).  SUM's
nfet-row strap lies between X2's and CB's met2 tracks: the router could
land on it and not leave, so it is declared internal (`pin_internal SUM
met1`).

## Attempts that fail, and why (tests/cases/lab6)

`a_cin_swapped` (A and CIN exchanged: LVS only, a full adder is symmetric
in its inputs), `x1_node_cut` (the node between NAND1 and NOR2 cut in its
li1 along the top of the cell, between X1's landing and NOR2's contact:
LVS, FUNC, and DRC li.3: the cut leaves li1 0.12 apart),
`split_x1_jumper` (the same li1 cut by li1's smallest gap and both ends
labelled X1: LVS names the split net, FUNC), `tg_output_contact_removed`
(the licon of the sum mux's output pfet column: LVS, FUNC), `nfet_030`
(NOR1's A nfet trimmed: DRC, SIZE, LVS, FUNC), `one_tap_column` (written
for the former 73-site cell: its second tap column left out, alone the
carry mux and NAND2 were beyond the tap reach, DRC.  The cell now carries
no tap column, so this attempt draws the reference unchanged and passes:
it cannot fail for its reason, and the test run lists it as a miss).
