# Lab 8: AL-2, the 26-transistor alternative-logic full adder

The second of the two adders that the paper compares its own against
("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length" (the mixed-logic adder paper, `../shared/seeds/`), section 2.2, Eq. 4A and 4B,
after its references [6, 7]).  Rules, sizing method and grading:
`labs/README.md`.  Start from `labs/lab8/skeleton.tcl`; grade with
`bin/grade lab8 your_file.tcl`.

| cell | function | pins | schematic |
|---|---|---|---|
| `adx_fa_al2_1` | COUT = maj(A, B, CIN), SUM = A xor B xor CIN | `A B CIN VGND VNB VPB VPWR COUT SUM` | `cells/adx_fa_al2_1/adx_fa_al2_1.cdl` |

The pins are the kit's `fa_1` order.  The cell is 39 sites (17.94 um),
narrower than the tap pitch: it sits between kit taps like the small
cells and keeps its VPB and VNB pins, as lab 6's AL-3 (57 sites) and lab
7's AL-1 (58 sites) do.

## Deriving the 26 transistors (the paper's Fig. 1 is missing)

What the text fixes: the two outputs are 2:1 multiplexers selected by the
carry in, SUM = CIN ? H' : H with H = A xor B (4A), COUT = CIN ? A + B :
A.B (4B); the muxes are CMOS transmission gates, the gates in DPL; the XOR
and the XNOR are built together, the AND and the OR each on its own; 26
devices, two fewer than AL-1 (28), whose four gates are all separate.  The
figure with the devices is not in our copy, so the circuit below is ours,
built to those constraints.

The muxes take 10 devices: two transmission gates each (4 + 4) and one
inverter CB = !CIN (2) that serves both as the second select.  That
leaves 16 for XOR, XNOR, AND and OR.

DPL here means: every gate is a set of pass devices, and for every input
state the node is driven by a conducting nfet when it is 0 and by a
conducting pfet when it is 1, so each level arrives full (an nfet passes
a clean 0, a pfet a clean 1).  With BN = !B:

- XOR, H = B ? !A : A.  B = 0: a transmission gate from A (nfet on BN,
  pfet on B).  B = 1: !A from a pair gated by A that uses B (then 1) and
  BN (then 0) as its rails: a pfet from B, an nfet from BN.  4 devices.
- XNOR, H' = B ? A : !A: the same with B and BN exchanged.  4 devices.
- AND, A.B = B ? A : 0: a transmission gate from A on B / BN, and an nfet
  on BN that passes B (0 when it conducts).  3 devices.
- OR, A + B = B ? 1 : A: a transmission gate from A on BN / B, and a pfet
  on BN that passes B (1 when it conducts).  3 devices.

All four need BN.  One inverter serves the XOR and the XNOR together (and
the AND and OR with them): that is our reading of "implemented together",
and it is where the two devices come from: an XOR and an XNOR each with
its own B inverter (AL-1's separate gates) count 6 + 6, the merged pair
4 + 4 + 2.

| block | function | devices |
|---|---|---|
| inverter | BN = !B | 2 (MNBI, MPBI) |
| XOR (DPL) | H = A xor B | 4 (MNH1, MNH2, MPH1, MPH2) |
| XNOR (DPL) | H' = A xnor B | 4 (MNX1, MNX2, MPX1, MPX2) |
| AND (DPL) | AB = A.B | 3 (MNG1, MPG1 as a TG; MNG2) |
| OR (DPL) | AO = A + B | 3 (MNO1, MPO1 as a TG; MPO2) |
| inverter | CB = !CIN | 2 (MNCI, MPCI) |
| sum mux | SUM = CIN ? H' : H (TG on CB / CIN from H, TG on CIN / CB from H') | 4 (MNS0, MPS0, MNS1, MPS1) |
| carry mux | COUT = CIN ? AO : AB (TG on CB / CIN from AB, TG on CIN / CB from AO) | 4 (MNT0, MPT0, MNT1, MPT1) |
| | | **26** |

Rail to rail: going through the four input states of A and B with the
list above, each of H, H', AB and AO has a conducting nfet to its 0 and a
conducting pfet to its 1 in every state, and the muxes are transmission
gates; the FUNC check holds every output within 10 % of its rail at tt
and ss.  What the structure costs: nothing restores a level between an
input and an output.  A reaches both outputs through two transmission
gates in series (a DPL gate, then a mux), so the drivers of A and B drive
the outputs' loads, and SUM and COUT have a transmission gate's drive.

## Sizes

The paper's rules cover stacks and the pMOS; a pass device has none.
Every device here whose two ends are both signals (the 16 DPL devices,
MNG2 and MPO2 included, and the 8 mux devices) follows the lab 4 rule:
both types start at the minimum, 0.42 (`rule 1` on the pfets in
`cells/adx_fa_al2_1/adx_fa_al2_1.cell`).  The two inverters follow the
paper: 0.42 / 0.84.  The method takes one step (MPH1 0.42 -> 0.48, the
XOR's pfet from B): 923.1 -> 889.4 ps worst, at 000->010 on SUM; the next
best resize (MNS0) gains 0.81 % and the method stops
(`cells/adx_fa_al2_1/sizing.txt`).  Final: MPBI and MPCI 0.84, MPH1
0.48, every other device 0.42.

## What the row makes you do

Five blocks, left to right: the carry mux (`block_tgpair_left`, the TG
pair of `block_tgmux` seen in a mirror, without a select inverter), the
AND/OR (`block_andor_dpl`), B's inverter (`block_inv`), the XOR/XNOR
(`block_xor_xnor_dpl`) and the sum mux with CIN's inverter
(`block_tgmux`).  The three new blocks are in `tech/blocks.tcl`.

Each DPL block is one shared-poly strip per device type (gates BN B BN for
the AND/OR; A, then B BN A for the XOR/XNOR, the first A slot, MNX2 and
MPH1, on its own diffusion in both rows, across a break sized so that A's
bar contact above it sits on a pin track).  Their outputs come out
crossed: a column that is AO on the nfet side is AB on the pfet side, and
the other column the reverse; the same for H and H'.  A mux's data input
D0 is reachable on two sides (its nfet column on the nfet row, and the
li1 round the top of the block), D1 on one (the pfet row), so three of
each pair's four ends reach their mux along the rows (AO on the nfet row
and round the top, AB on the pfet row; H and H' likewise) and the fourth
climbs to the pfet row over a short met2 jumper.

Inside the blocks, one gate net per block joins above the pfet rows in a
poly bar (BN in the AND/OR, A in the XOR/XNOR) and the other gate nets
join their columns along the band in li1.  Between blocks: B in li1 along
the band from the AND/OR to the inverter, and in met1 along the band over
the inverter to the XOR; BN on the AND/OR's poly bar extended to a
contact over the inverter's output, and on a met3 track to the XOR; A on
a met2 track under the VPWR rail (clear of the rails' keep-out) joining
the AND/OR's A column, the XOR's A column and the XOR's bar contact.  CIN
crosses the whole cell to the carry mux on the lowest met2 track and CB
(from the sum mux's select inverter) on a second met3 track.  A pin's net
stays on li1, met1 and met2 (a first floor plan had CIN on met3 and BN
on met2; the pins' nets now keep off met3).

Pins: A on the XOR's bar contact (its li1 above the break), B on the
AND/OR's B column at the top of the pfet row (y = 1.87), CIN on the sum mux's S riser, SUM on
the sum mux's M column above its Sb strap, COUT on the carry mux's M
column.  Each keeps a router access point clear of other nets' met1 and
met2 (the PINS check); CB's landing on the Sb strap sits over the
select inverter's output, out of SUM's way.  SUM's met1 strap on the nfet
row is walled in and declared so (`pin_internal SUM met1`), as AL-1's is.

## Attempts that fail, and why (tests/cases/lab8)

`nfet_030` (the AND/OR's MNO1 trimmed to 0.30 um: DRC, SIZE, LVS, FUNC),
`bn_node_cut` (BN's li1 along the band inside the XOR/XNOR cut, so the
gate of MNH1 / MPX2 floats; the cut keeps li.3, only the netlist changes:
LVS, FUNC), `a_b_swapped` (pins A and B exchanged: LVS only, a full adder
is symmetric in A and B, but here B drives gates and A sources),
`tg_output_contact_removed` (the single licon of the sum mux's output
pfet column: SUM then rises only through the mux's nfets, a threshold
short: LVS, FUNC), `size_w_pfet_narrow` (MPH1 0.475 for 0.48, one grid
step: SIZE, and LVS: netgen's 1 % is of the two widths' mean, 1.05 %
here).
