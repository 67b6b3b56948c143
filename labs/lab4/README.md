# Lab 4: the transmission-gate mux, MUX2I

The inverting 2:1 mux that the adders of labs 6 to 8 reuse.  Rules,
sizing method and grading: `labs/README.md`.  Start from
`labs/lab4/skeleton.tcl`; grade with `bin/grade lab4 your_file.tcl`.

| cell | function | pins (kit order, as `mux2i_1`) | schematic |
|---|---|---|---|
| `adx_mux2i_1` | Y = !(S ? A1 : A0) | `A0 A1 S VGND VNB VPB VPWR Y` | `cells/adx_mux2i_1/adx_mux2i_1.cdl` |

The circuit (8 transistors): a select inverter Sb = !S (MNS, MPS); two
transmission gates onto the mux node M, TG0 = MN0 (gate Sb) + MP0 (gate
S) from A0, TG1 = MN1 (gate S) + MP1 (gate Sb) from A1; an output
inverter Y = !M (MNY, MPY), which restores the level a TG passes and
gives the cell a real drive.

## The sizing rule for a transmission gate

The paper's method has a rule for series stacks (x n, x p) and for the
pMOS (2x) but none for pass devices.  Ours: **a TG's two devices both
start at the minimum width, with no stack factor and no 2x.**  Why: the
two devices of a TG conduct in parallel, so neither is in series with
another of the cell's devices (n = p = 1); and the 2x of step (b)
balances a pull-up against a pull-down, while a TG's nfet and pfet each
carry the transition its carriers are good at (the nfet the falling edge,
the pfet the rising one).  The resize steps then widen whichever device
limits the worst transition.  In `cells/adx_mux2i_1/adx_mux2i_1.cell`
this is `rule 1` on MP0 and MP1.

Result (`cells/adx_mux2i_1/sizing.txt`): 461 ps worst at the start
(010->011, the falling output), four steps widen MNY to 0.84 and MN1 to
0.84, 380 ps at the end.  The method leaves TG0 and TG1 unequal (MN0 0.42,
MN1 0.84): it widens only what the worst transition uses.

## What the row makes you do

A poly column that serves an nfet and a pfet carries one net; a TG pairs
an nfet and a pfet on *opposite* nets.  The reference layout (18 sites)
shifts the TG block's pfet strip two gate pitches right of its nfet
strip; Sb then reaches its pfet with a poly jog high in the gate band and
S with a jog low in the band, and the two jogs run parallel and never
cross.  Bonus: A1's and M's nfet and pfet columns land one above the
other and cross the band in li1.  What still must cross: A0 goes round
the top of the block in li1, M runs in met1 along the nfet strip to the
output inverter, Sb in met1 across the band from the select inverter.

## Attempts that fail, and why (tests/cases/lab4)

`tg_output_contact_removed` (the licon of M's pfet column: LVS; the
function still passes), `a0_s_swapped` (LVS pins, FUNC), `sb_cut` (Sb's
met1 cut: LVS, FUNC at ss), `nfet_030` (DRC, SIZE, LVS, FUNC),
`sized_off_table` (SIZE, LVS), `pdn_met2_near_rail` (met2 0.005 inside
the power grid's keep-out above VGND: BUILD).
