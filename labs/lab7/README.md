# Lab 7: AL-1, the mixed-logic full adder

The first of the two adders the paper takes from its references [6, 7]
("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length" (the mixed-logic adder paper, `../shared/seeds/`), section 2.2, Eq. 4A and 4B).
Rules, sizing method and grading: `labs/README.md`.  Start from
`labs/lab7/skeleton.tcl`; grade with `bin/grade lab7 your_file.tcl`.

| cell | function | pins | schematic |
|---|---|---|---|
| `adx_fa_al1_1` | COUT = maj(A, B, CIN), SUM = A xor B xor CIN | `A B CIN VGND VPWR COUT SUM` | `cells/adx_fa_al1_1/adx_fa_al1_1.cdl` |

The pins are the kit's `fa_1` order without VPB and VNB: like lab 6's
adder, the cell is wider than the tap pitch and carries its own well taps,
which tie the wells to VPWR and VGND.

## Deriving the 28 transistors (the paper's Fig. 1 is missing)

What the text fixes:

- SUM = H.CIN' + H'.CIN with H = A xor B (4A): a 2:1 mux selected by CIN,
  SUM = CIN ? XNOR(A, B) : XOR(A, B).
- COUT = (A.B).CIN' + (A + B).CIN (4B): a 2:1 mux selected by CIN,
  COUT = CIN ? (A + B) : A.B.
- XOR, XNOR, AND and OR are four gates, each built on its own; the gates
  are DPL (pass-transistor logic fed with both polarities of its inputs),
  the muxes CMOS transmission gates; 28 transistors in all.

What it leaves out, filled in with the fewest devices that keep every
node rail to rail (a pass path is either a full TG, or an nfet that only
ever passes a 0, or a pfet that only ever passes a 1):

| block | function | devices |
|---|---|---|
| XOR | AB = !A (its select inverter); XOR = A ? BB : B, two TGs on A / AB | 2 + 4 |
| XNOR | BB = !B (its select inverter); XNOR = B ? A : AB, two TGs on B / BB | 2 + 4 |
| AND | AND = B ? A : 0: a TG on B / BB from A, an nfet on BB to VGND | 3 |
| OR | OR = B ? 1 : A: a TG on BB / B from A, a pfet on BB from VPWR | 3 |
| inverter | CB = !CIN | 2 |
| sum mux | SUM = CIN ? XNOR : XOR (4A), two TGs on CIN / CB | 4 |
| carry mux | COUT = CIN ? OR : AND (4B), two TGs on CIN / CB | 4 |
| | | **28** |

DPL gates want both polarities of A and B.  Each complement is made once,
by the select inverter of the gate that switches on it (XOR switches on A,
XNOR on B), and the other gates take it from there: XOR's data BB comes
from XNOR's inverter, XNOR's data AB from XOR's, AND and OR switch on B
and BB.  CIN's inverter serves both muxes.  The fixed levels of AND (0
when B = 0) and OR (1 when B = 1) are a single nfet to VGND and a single
pfet from VPWR, both on BB: DPL would pass B itself there, which is the
same level when that device conducts; the rail is a stronger source and
keeps input B's load down.  28 devices, the count the paper states.  A
cross-check against AL-2 (26 T, "XOR and XNOR implemented together, which
saves 2 transistors"): making XNOR as the inverse of XOR (2 devices)
instead of its own TG pair with its own select (4 devices) leaves AB and
BB still needed and gives 26.

SUM and COUT leave through transmission gates, unbuffered: they swing rail
to rail, but their drive is the TGs', and COUT's path from input A runs
through two TGs in series (A -> AND / OR -> COUT): the driving cell
carries that load.

## Sizes

Start: inverters 0.42 / 0.84; every TG device at the minimum, 0.42, with
no stack factor and no 2x: the paper has no rule for pass devices, and
this is the rule lab 4 and lab 6 use (`rule 1` on each TG pfet in
`cells/adx_fa_al1_1/adx_fa_al1_1.cell`; `labs/lab4/README.md` says why).
AND's pull-down nfet starts at 0.42 and OR's pull-up pfet at 0.84 (the
method's 2x; each is alone between its node and its rail).  The method
takes one step (`cells/adx_fa_al1_1/sizing.txt`): MNC0, the carry mux's
nfet that passes AND, 0.42 -> 0.52: 746.1 -> 724.9 ps worst, at
000->110 on COUT; the next best resize (MNIB) would gain 0.60 % and the
method stops.

## What the row makes you do

Six blocks (`tech/blocks.tcl`), left to right: XOR (`block_tgmux` on A),
a tap column, XNOR (`block_tgmux` on B), the sum mux (`block_tgmux` on
CIN, its select inverter making CB), a second tap column, the carry mux
(`block_tgpair`: the TG pair without a select inverter), AND and OR
together (`block_tgpair` on BB / B with A as its common node M: its D0 is
AND, its D1 OR), and the two fixed-level devices (`block_pull2`).

- The carry mux's two nfets differ (MNC0 0.52, MNC1 0.42).  They cannot
  share a column (a narrower finger's end cap sits against the wider
  column, poly.4), so `block_tgpair` puts MN0 on its own diffusion and
  joins both M columns in met1.  The wider one must be MN0 (the Sb side):
  MN1's gate leaves in a poly jog just above its diffusion, under the Sb
  jog, and there is 0.21 (poly.2) for that only over a 0.42 finger.  Over
  the 0.52 finger the Sb contact rises 0.08 to keep li.3 from its li1.
- Along the rows: AB in met1 on the nfet row from XOR's inverter to
  XNOR's D0; A from XOR's select contact up to the pfet row and along it
  in met1 to XNOR's D1; XNOR in met1 on the pfet row into the sum mux's
  D1; CB's strap on along the band to the carry mux's Sb contact; AND
  round the top of the carry mux and on over the AND / OR pair in one li1
  bar down to the pull-down's drain; BB from the pair's select contact in
  poly into the pull devices' gate bar.
- Across blocks: a LEF pin is the pin's whole net; the pins' nets keep to
  li1, met1 and met2 (the router then sees each whole): A on met2 along the VGND rail, B
  on met2 along the VPWR rail (every drop of B rises to it), CIN on met2
  in the band from the sum mux's select riser to the carry mux's.  The
  inner nets XOR, BB and OR take the three met3 tracks, 0.615 apart (a
  via2 pad's met3 half, 0.165, plus m3.2, plus a track's half width), the
  top one low enough that its via2 pads keep m2.2 from B's met2.  All
  met2 and met3 keep out of the rails' band (`m2_rail_keep`,
  `m3_rail_keep`).
- The cell is 68 sites (31.28 um, 85.08 um2), wider than the tap pitch
  (28 um): two tap columns (`tap_column_after`: after XOR and after the
  sum mux) keep every diffusion within `tap_reach` of one of them, alone
  or between kit taps; the grader checks both.
- Pins the router can reach (`tech/pinaccess.tcl`): B on XOR's D0 column
  (placed on a pin track) at y = 1.87; A on XOR's select riser at the band
  (1.19); CIN on the carry mux's select riser (a pin track) at 1.87; SUM on
  the sum mux's M column at 1.87; COUT on the track right of the carry
  mux's M column at 1.87, clear of OR's via2 on the left.
- SUM's met1 strap (the sum mux's two output columns tied on the nfet
  row) is walled in: the CB strap above it in met1, A's met2 right beside
  it.  The
  detailed router prefers a pin's metal to its li1: in the routed block it
  took the strap, could leave it only through the CB strap, and left two
  met1 shorts (LVS caught them).  `pin_internal SUM met1` makes the LEF list
  that strap as an obstruction, so the router lands on SUM's li1 pin
(COUT's nfet-row strap is walled in likewise: `pin_internal COUT met1`).  A
  pin's metal that has no way out is not an access: declare it internal, or
  give it one.

## Attempts that fail, and why (tests/cases/lab7)

`nfet_030` (AND's pull-down nfet trimmed to 0.30 um: DRC, SIZE, LVS,
FUNC), `ab_node_cut` (the node AB cut over the tap column: XNOR's D0
floats: LVS, FUNC), `a_cin_swapped` (A and CIN exchanged: LVS only, a full
adder is symmetric in its inputs), `tg_output_contact_removed` (the licon
of the sum mux's output pfet column, SUM's only contact there: LVS,
FUNC), `pin_access_sum_strap` (SUM's walled-in met1 strap left in the
pin, no `pin_internal SUM met1`: PINS, in the cell, where the routed
block had shown it as two shorts).
