# Lab 7: AL-1, the mixed-logic full adder

The first of the two adders the paper takes from its references [6, 7]
("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length" (the mixed-logic adder paper, `../shared/seeds/`), section 2.2, Eq. 4A and 4B).
Rules, sizing method and grading: `labs/README.md`.  Start from
`labs/lab7/skeleton.tcl`; grade with `bin/grade lab7 your_file.tcl`.

| cell | function | pins | schematic |
|---|---|---|---|
| `adx_fa_al1_1` | COUT = maj(A, B, CIN), SUM = A xor B xor CIN | `A B CIN VGND VNB VPB VPWR COUT SUM` | `cells/adx_fa_al1_1/adx_fa_al1_1.cdl` |

The pins are the kit's `fa_1` order: the cell fits between the taps a
block puts in every row and carries none of its own, so its wells are
pins (VNB, VPB) that the kit's taps tie to VGND and VPWR.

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

Six blocks (`tech/blocks.tcl`), left to right, each one contact gap
after the last: XOR (`block_tgmux` on A), XNOR (`block_tgmux` on B), the
sum mux (`block_tgmux` on CIN, its select inverter making CB), the carry
mux (`block_tgpair`: the TG pair without a select inverter), AND and OR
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
- The cell is 58 sites (26.68 um, 72.57 um2): within the sky130hd
  platform's free span between its taps (59 sites, 27.14 um), the widest
  cell a user's block can place, so it carries no tap column; the grader
  checks it between kit taps and in arrays beside kit taps and beside
  itself.  The room came from the floor plan: no tap columns (each had
  put 2.32 um between two blocks: 1.38 um of taps, its implant margins
  and a site's rounding), XOR's first gate at the lvtn limit (0.56), and
  each block's first gate 0.40 past the previous block's select contact
  pad (its D0 column's li1 then keeps li.3 from the pad and its
  diffusion licon.14 from the contact), where 0.56 had been counted
  from the pad.
- Pins the router can reach (`tech/pinaccess.tcl`): B on XOR's D0 column,
  bridged in li1 to the nearest track, at y = 1.87; A on XOR's select
  riser at the band (1.19); CIN on the carry mux's select riser (a pin
  track) at 1.87; SUM on the sum mux's M column at 1.87; COUT on the carry
  mux's M column, bridged to the first track whose router met2 pad keeps
  m2.2 from OR's via2 on the column left of it, at 1.87.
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
FUNC), `ab_node_cut` (the node AB's met1 cut halfway between XOR's and
XNOR's blocks: XNOR's D0 floats: LVS, FUNC), `a_cin_swapped` (A and CIN
exchanged: LVS only, a full adder is symmetric in its inputs),
`tg_output_contact_removed` (the licon
of the sum mux's output pfet column, SUM's only contact there: LVS,
FUNC), `pin_access_sum_strap` (SUM's walled-in met1 strap left in the
pin, no `pin_internal SUM met1`: PINS, in the cell, where the routed
block had shown it as two shorts).
