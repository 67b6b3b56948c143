# Lab 9: Ours1, the modified pass-transistor full adder

The adder of "Implementation of energy efficient adder for ALU using modified pass transistor logic" (the modified pass-transistor adder paper, `../shared/seeds/`) (section III, the
circuit of its Fig. 5, "Ours1").  Rules, sizing method and grading:
`labs/README.md`.  Start from `labs/lab9/skeleton.tcl`; grade with
`bin/grade lab9 your_file.tcl`.

| cell | function | pins | schematic |
|---|---|---|---|
| `adx_fa_pt_1` | COUT = maj(A, B, CIN), SUM = A xor B xor CIN, reduced swing | `A B CIN VGND VNB VPB VPWR COUT SUM` | `cells/adx_fa_pt_1/adx_fa_pt_1.cdl` |
| `adx_fa_ptr_1` | the same, rail to rail: Ours1 with restoring output buffers | `A B CIN VGND VNB VPB VPWR COUT SUM` | `cells/adx_fa_ptr_1/adx_fa_ptr_1.cdl` |

The pins are the kit's `fa_1` order.  Unlike lab 6 the cell is narrower
than the tap pitch (39 sites): it sits between kit taps, carries no tap
column, and keeps VPB and VNB.

This is the first cell of the library that does **not** swing rail to
rail: read "The levels" before you grade it.  The lab's second cell,
`adx_fa_ptr_1` (46 sites, also between kit taps), is Ours1 with the
output buffers the paper's section III proposes and restorers that keep
them free of static current: read "The restoring stage".

## Deriving the 16 transistors (the paper's figures are missing)

The structure (section III): SUM is A xor B when CIN = 0 and A xnor B
when CIN = 1; COUT is A.B when CIN = 0 and A + B when CIN = 1.  So one
block makes XOR and XNOR of A and B, one makes AND and OR of A and B, and
two multiplexers selected by CIN pick SUM and COUT.  (The paper's text
gives the COUT pair the other way round, A + B for C = 0; the truth table
says otherwise, and the lab follows the truth table.)  The muxes are
selected by the input CIN itself, never by a signal made inside the cell,
which is the point of the structure: so each mux is one nfet on CIN and
one pfet on CIN, with no complement of CIN anywhere.

What the text gives of each block, and what the lab fills in:

- **XOR, "a modified CMOS inverter and a pass transistor".**  For B = 1
  the inverter on A works as an inverter (X = !A); for B = 0 its output
  is in high impedance and a pfet pass device on B passes A (X = A).  Read
  literally as three devices (an inverter on A whose pfet source is B
  instead of VDD, plus the pass pfet), the inverter is *not* in high
  impedance at A = 1, B = 0: its nfet pulls X to ground while the pass
  pfet drives A = 1 onto it, a static fight whose level depends on the
  device ratio.  To make the text's high impedance true, the inverter's
  nfet is footed by an nfet on B: four devices, and B = 0 cuts both halves
  of the inverter (the pfet, its source at 0, at most pulls X towards 0,
  which is what the pass pfet passes then).
- **XNOR, the dual.**  An inverter on A whose nfet source is B, headed by
  a pfet on B (for B = 0 it inverts A, for B = 1 it is cut off), and a
  pass nfet on B passing A.  Four devices.
- **AND and OR, "powerless" and "groundless" pass-transistor gates.**  The
  AND uses no VDD: an nfet on A passes B (A = 1), a pfet on A pulls to
  VGND (A = 0).  The OR uses no VGND: a pfet on A passes B (A = 0), an
  nfet on A pulls from VPWR (A = 1).  Two devices each.
- **The muxes.**  SUM = CIN ? XN : X and COUT = CIN ? AOB : AB, each an
  nfet on CIN (passing the CIN = 1 input) and a pfet on CIN (passing the
  CIN = 0 input).

| block | function | devices |
|---|---|---|
| XOR | X = A xor B: MPX1 (gate A, source B), MNX1 - nx - MNX2 (gates A, B) to VGND; pass pfet MPX2 (gate B) from A | 4 |
| XNOR | XN = A xnor B: MNN1 (gate A, source B), MPN1 - pn - MPN2 (gates A, B) from VPWR; pass nfet MNN2 (gate B) from A | 4 |
| AND (powerless) | AB = A.B: MNA (gate A) passes B, MPA (gate A) to VGND | 2 |
| OR (groundless) | AOB = A + B: MPO (gate A) passes B, MNO (gate A) from VPWR | 2 |
| sum mux | SUM = CIN ? XN : X: MNS (gate CIN) from XN, MPS (gate CIN) from X | 2 |
| carry mux | COUT = CIN ? AOB : AB: MNC (gate CIN) from AOB, MPC (gate CIN) from AB | 2 |
| | | **16** |

The paper states no device count for Ours1 (it only says its count is
lower than the DPL and SR-CPL adders'); 16 is the count of this
derivation, 14 with the literal three-device XOR and XNOR.

## The levels (why the cell has a `swing`)

A pfet passes a low level only down to about its threshold above ground,
an nfet a high level only up to about its threshold below VDD, and the
lvt thresholds here grow with the body effect (the bulks sit on the
rails).  Every output leaves through one pass device of each type: a low
SUM or COUT that comes through the pfet of its mux stops near |Vtp|, a
high one through the nfet near VDD - Vtn.  Measured on the extracted cell
(parasitics, 20 fF on each output) in the grader's function walk, every
ordered input transition held 5 ns, worst level over the walk:

| corner | worst low | worst high |
|---|---|---|
| tt, 1.80 V, 25 C | 0.608 V = 0.338 VDD (COUT at 000) | 1.091 V = 0.606 VDD (COUT at 101) |
| ss, 1.60 V, 100 C | 0.616 V = 0.385 VDD (COUT at 000) | 0.894 V = 0.559 VDD (COUT at 101) |
| tt, 0.50 V, 25 C (bench walk, 100 ns per vector; datasheet) | 0.410 V = 0.82 VDD (SUM at 011) | 0.104 V = 0.21 VDD (SUM at 111): the high level is below the low one, not functional |
| ss, 0.50 V, 100 C (the same) | 0.357 V = 0.71 VDD (SUM at 011) | 0.119 V = 0.24 VDD (SUM at 111): the same |

So the cell's data states `swing {0.39 0.56}` (the ss levels, rounded to
0.01): the function check wants every low output at most 10 % of that
swing above 0.39 VDD and every high one at most 10 % of it below 0.56 VDD.
The margin is a fraction of the stated swing, not of VDD
(`tech/function.tcl`): with 10 % of VDD round levels only 0.17 VDD apart,
an output stuck half way would pass as both a 0 and a 1.  The broken
attempts below show that the check still fails a broken cell.

The datasheet's swing table (`cells/adx_fa_pt_1/datasheet.md`, "Output
swing") gives both levels at every step of the sweep, 1.80 V down to
0.50 V at tt and ss, and says at each what the outputs do: they resolve
down to the functional minimum supply (1.10 V tt, 1.05 V ss); below it
more levels fall short of the stated swing step by step, from 0.90 V (tt)
/ 0.85 V (ss) some output changes never cross VDD / 2, and from 0.65 V
(tt) / 0.60 V (ss) the lowest high level is below the highest low one, so
the outputs keep no two levels apart; at 0.50 V 9 of the 16 levels
(vector and output) are off and 36 of the walk's 64 output changes never
cross VDD / 2, at both corners.  The independent check
(`bin/indep datasheet adx_fa_pt_1`) walks every row again.

What the swing costs a user: the next gate sees 0.6 V for a 0 and 1.1 V
for a 1 at tt after 5 ns, both beyond an lvt threshold, so a static gate
driven by it conducts on both sides.  Left alone the levels go on
creeping towards the rails through the pass devices' subthreshold
current: at DC (`tests/benchmarks/pt_levels`, an `adx_inv_1` on each
output) the worst low is 0.185 V (0.10 VDD) and the worst high 1.484 V
(0.82 VDD) at tt, 0.129 V and 1.313 V at ss, and the inverters then give
the rails to within 5 mV while drawing up to 1.62 uA (tt, 2.9 uW) and
0.85 uA (ss) of static current, some 280 times the cell's own leakage
(10.4 nW at tt, datasheet).  So the swing is a matter of time as much as
of threshold: 0.10 / 0.82 VDD is reached only long after the delay.  The
paper's remedy (output buffers, with NAND/NOR and the XOR/XNOR
exchanged) is the lab's second cell, below.  (A ripple chain of these
adders is not measured.)

## The restoring stage (`adx_fa_ptr_1`)

Section III of the paper: "The inclusion of buffers at the full-adder
outputs can be implemented by interchanging the XOR/XNOR signals, and
the AND/OR gates to NAND/NOR gates at the input of the multiplexers".
An inverter after each mux gives a rail-to-rail output; for SUM and
COUT to keep their polarity the muxes carry their complements:

- **SB = !SUM = CIN ? X : XN**: the sum mux with X and XN interchanged
  (MNS, gate CIN, passes X; MPS passes XN).
- **CB = !COUT = CIN ? NR : ND**, NAND and NOR of A and B in place of
  the AND and OR, as pass gates on A in the style of the AND/OR, the XOR
  and XNOR supplying the complement of B: ND = A ? X : 1 (A = 1 makes
  X = !B): MND (nfet, gate A) passes X, MPD (pfet, gate A) pulls up from
  VPWR; NR = A ? 0 : XN (A = 0 makes XN = !B): MPR (pfet) passes XN, MNR
  (nfet) pulls down to VGND.  Four devices, as the AND/OR, and neither
  gate ever passes the XOR's or the XNOR's weak level (X at AB = 00, XN
  at 11).
- **SUM = !SB, COUT = !CB**: an inverter each (MNSO / MPSO, MNCO /
  MPCO).

The mux outputs still stop short of a rail wherever a pass device of
the wrong type carries them: SB comes high through MNS (011, 101) or
from XN short of the rail (110), and low through MPS (010, 100) or from
X's weak low (001); CB comes high through MNC (001) or from ND short of
the rail (100), low through MPC (110) or from NR's weak low (011).  An
inverter whose input rests short of VDD conducts through both its
devices: with plain inverters (the copy of the extracted cell that
`tests/static/bound.tcl` makes, its restorers taken out) the cell draws
0.98 uA at 011 and 0.97 uA at 101 at DC (tt; 0.50 and 0.48 uA at ss),
170 (55) times Ours1's own leakage.

**The restorers.**  The classic level restorer, a pfet from VPWR gated
by the inverter's output, pulls SB up in every SUM = 0 state, but it
also fights every pull-down that has to overturn it, and here two of the
pull-downs are pfets passing a low, far too weak against a pfet of the
same size (L is fixed at 0.35: a restorer cannot be made weak by
length).  In schematic runs made for this lab (the grader's walk, 5 ns
per vector), one 0.42 feedback pfet on each output, and two in series,
left 24 of the walk's 114 samples more than 10 % off their rail, at tt
and at ss.
So each restorer is the feedback pfet in series with a second pfet whose
gate turns it off in every state where its node must be low:

- SB: VPWR - MPSF (gate SUM, the feedback) - MPSC (gate CB) - SB: on
  only when SUM = 0 and COUT = 1, in 011, 101 and 110, exactly the three
  states whose SB comes high short of the rail.
- CB: VPWR - MPCF (gate COUT, the feedback) - MPCB (gate B) - CB: on
  only when COUT = 0 and B = 0, in 000, 001 and 100, which hold both
  states whose CB comes high short of the rail.

No restorer conducts in a state whose node is low, so none fights the
core at rest; in a transition a restorer can still be on while its node
has to fall (101 -> 100 keeps MPSC on until CB has risen), and that is
where the delay goes.  The low levels are not restored (a pull-down
restorer would fight the pfets' weak pull-ups the same way): at DC they
settle some 0.25 to 0.33 V above ground (the schematic's DC runs), where
an inverter's nfet stays slightly open; every output is within a mV of
its rail.

**The bound** (`tests/static/bound.tcl`, tests `limit-static-ptr-tt-inside`,
`limit-static-ptr-ss-inside`, and `limit-static-ptr-tt-past`,
`limit-static-ptr-ss-past` for the plain-inverter copy, which must break
it): in every input state the cell's static supply current (VPWR and
VPB at DC, the inputs held at the rails) at most 10 times the leakage of
`adx_fa_pt_1` alone (its supply current at DC, mean over the eight
states, as its datasheet's leakage), both from the netlists extracted
with parasitics, and both outputs within 10 % of their rails in each
state.  From the test's own run on the netlists `bin/grade lab9`
extracted:

| corner | Ours1's leakage | bound | `adx_fa_ptr_1`, worst state | plain-inverter copy, worst state |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 5.75 nA | 57.5 nA | 32.5 nA at 011 (5.6 x) | 979 nA at 011 (170 x) |
| ss, 1.60 V, 100 C | 9.22 nA | 92.2 nA | 57.9 nA at 011 (6.3 x) | 502 nA at 011 (55 x) |

What the restoring stage costs, from runs made for this lab:

- area: 46 sites, 21.16 x 2.72 um (57.6 um2), 7 sites (18 %) more than
  Ours1's 39; 24 transistors against 16.
- static current: 6.6 to 32.5 nA by state at tt (Ours1: 0.02 to 12.5
  nA), the worst at 011, where CB's low is a weak one (NR through MPR,
  0.33 V in the schematic's DC run) and COUT's inverter nfet stays a
  little open (the bound's run above).
- delay: the sizing bench (schematic, tt, a kit `buf_1` on each input,
  20 fF on each output): 1554 ps worst (101 -> 100, SUM) against Ours1's
  1037 ps, 50 % more: the inverter's stage, and the restorer's fight on
  the way down (`cells/adx_fa_ptr_1/sizing.txt`).
- levels: in the grader's walk on the extracted cell (5 ns per vector)
  every output ends within 0.01 V of its rail at tt; at ss COUT at 011
  ends at 1.490 V (0.93 VDD), its slowest edge, inside the check's 10 %.

## Sizes

Start (steps a, b): the series pairs as stacks, MNX1 / MNX2 0.84
(n = 2), MPN1 / MPN2 1.68 (p = 2), the inverter devices MPX1 0.84 and
MNN1 0.42.  Every pass device (MPX2, MNN2, the AND, the OR and both
muxes) starts at the minimum, 0.42: the lab 4 rule for a transmission
gate (`rule 1`), for the same reasons: none of them is in series with
another device of the cell, and the 2x of step (b) balances a pull-up
against a pull-down, which a lone pass device does not have.  The method
then widens the muxes' pfets six times (MPC 0.42 -> 0.48 -> 0.84 -> 1.26
-> 1.68, MPS 0.42 -> 0.48 -> 0.84): 1402 -> 1037 ps worst, and stops when
the best resize (MNN2) gains 0.49 % (`cells/adx_fa_pt_1/sizing.txt`).  The
delays are measured to VDD / 2, which lies inside the swing at tt.

`adx_fa_ptr_1` (`cells/adx_fa_ptr_1/sizing.txt`): the core and the muxes
start as Ours1's, the NAND/NOR pass gates as the AND/OR (`rule 1`), the
inverters by steps (a) and (b), 0.42 / 0.84, and each restorer pfet at
the minimum, 0.42 (`rule 0.5` on its stack of two): a restorer only
holds a level the core has set, it must stay weaker than the core in a
transition, and it balances no pull-down as step (b)'s 2x assumes.  The
method then widens the carry's mux pfet (MPC 0.42 -> 0.48 -> 0.84), the
NAND's nfet (MND 0.42 -> 0.52 -> 0.84) and COUT's inverter nfet (MNCO
0.52): 1930 -> 1554 ps worst, and stops when the best resize (MND) gains
0.74 %.

## What the row makes you do

Five blocks (`tech/blocks.tcl`), left to right, each made of strips whose
slots carry one input, n and p fingers of an input in one poly column, a
net that both rows share crossing the band in li1:

- **XNOR** (`block_ptxnor`): the series pull-up as one pfet strip, the B
  fingers first, and the two nfets under the last B and the first A slot,
  sharing their XN column; that column sits under the strip's pn column,
  so XN reaches the pull-up's first XN column along the band in li1.
- **XOR** (`block_ptxor`): the footed pull-down as one nfet strip (slots
  A A B B), the inverter pfet's two fingers over the A slots (X crosses
  the band between them), the pass pfet over the last B slot; no pfet
  over the other B slot, where B's contact reaches its pfet column in li1.
- **sum mux** and **carry mux** (`block_ptmux`): the pfet folded (D0 at
  both ends), the nfet under one slot with its M column under a pfet M
  column; both muxes on one CIN bar.
- **AND/OR** (`block_ptandor`): four A slots taking turns, nfet, pfet,
  nfet, pfet, so that VPWR and VGND reach the rails past the empty slots
  and AOB, B and AB each cross the band once.

Nets between blocks: X runs in met1 along the pfet row into the sum mux,
AB along the pfet row and AOB along the nfet row into the carry mux; A
runs in met1 along the gate band from the XNOR to the AND/OR (so CIN,
under it, gets its pin below the band); XN goes up above the XNOR's pfet
row and along the VGND rail in met2 (`met2_bus_low`) to the sum mux's
nfet; B is on a met3 track with drops on the XNOR's B contact and nfet,
and above the pfet rows of the XOR and the AND/OR.  Pins: A above the
XOR's pass pfet, COUT on the carry mux's M join above its pfets, B, CIN
and SUM on the nfet row's pin track (y = 0.51).

39 sites, 17.94 x 2.72 um (48.8 um2); lab 6's AL-3 is 57 sites.

`adx_fa_ptr_1` keeps the XNOR and the XOR, then three blocks of its own
(`tech/blocks.tcl`, "the swing-restored Ours1"):

- **NAND/NOR** (`block_ptnandnor`): MND's two fingers X [A] ND [A] X, a
  diffusion break, MNR VGND [A] NR; MPD over MND's first slot, MPR over
  MNR; ND and NR cross the band, A's contact sits in the band at the
  break.
- **sum stage** (`block_ptrsum`): one pfet strip VPWR [SB] SUM [SB] VPWR
  [SUM] s1 [CB] SB [CIN] XN, the inverter, the restorer and the mux pfet,
  with the nfets under the inverter's second slot and the mux; SUM runs
  along the band in li1 to MPSF's contact, SB in met1 to the inverter's,
  and MPSC's contact sits above the pfet row.
- **carry stage** (`block_ptrcarry`): CB [CIN] ND [CIN] CB [B] c1 [COUT]
  VPWR [CB] COUT [CB] VPWR, the mux pfet's two fingers, the restorer and
  the inverter; CB crosses the band under the mux's second finger and
  runs above the pfet rows in li1, on a line of its own (`ptr_top_y`,
  li.3 above the tallest finger's li1) to the inverter's contact and on
  to the sum's MPSC; COUT runs along the band in li1 to MPCF's contact;
  B lands on MPCB's contact in the band.  The VPWR column under the CB
  line reaches the rail in met1.

Nets between blocks: X over a met2 jumper from the XOR's strap to the
NAND, then in met1 along the nfet row to the sum's mux; XN on a met3
track at y 1.20 (B's stays at 1.85) to the NOR and the sum's mux; ND on
a met2 track above the pfet rows (as far from VPWR as the low track from
VGND) and NR on the low met2 track, to the carry's mux; A in met1 along
the band from the XNOR to the NAND/NOR; both muxes on one CIN bar, its
contact and the CIN pin between them.  SUM's pin sits at y 1.87: at 2.21
the router's via pad would touch ND's track.  46 sites, 21.16 x 2.72 um
(57.6 um2).

## Attempts that fail, and why (tests/cases/lab9)

`nfet_030` (the OR's nfet trimmed to 0.30 under its gate: DRC, SIZE, LVS,
FUNC), `xn_node_cut` (the XNOR's li1 along the band cut between the
nfets' XN and the pull-up: LVS, FUNC: SUM's levels leave the stated
swing), `a_cin_swapped` (A and CIN exchanged: LVS only, the function is
symmetric), `mux_output_contact_removed` (the licon on the output side of
the sum mux's single-finger nfet: LVS, FUNC: nothing drives SUM when
CIN = 1).  These break `adx_fa_pt_1`; those of `adx_fa_ptr_1`:
`ptr_feedback_left_out` (the sum's feedback pfet MPSF not drawn, its
diffusion carried on: LVS, SIZE; FUNC still passes, the restorer's
other pfet now pulling SB up whenever COUT = 1, which the core
outpulls at 111), `ptr_xor_xnor_not_interchanged` (the sum mux takes XN
on its nfet and X on its pfet, as Ours1's: LVS, FUNC: SUM inverted),
`ptr_nfet_030` (the NOR's nfet trimmed to 0.30 under its gate: DRC,
LVS, SIZE, FUNC: the models have no bin below 0.42),
`ptr_mux_output_contact_removed` (the licon on SB's side of the sum
mux's nfet: LVS, FUNC: with CIN = 1 nothing pulls SB down).
