* adx_fa_al1_1: AL-1 full adder ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length", section 2.2,
* Eq. 4A / 4B, after its references [6, 7]), 28 transistors, mixed logic:
* pass-gate (DPL-style) XOR, XNOR, AND and OR built independently, and two
* transmission-gate muxes selected by CIN.  Written schematic, not derived from the layout; W from
* sizing.txt; derivation: labs/lab7/README.md.
*   AB = !A                                   MNIA, MPIA
*   XOR  = A ? BB : B                         TG (MNX0 on AB, MPX0 on A) from B,
*                                             TG (MNX1 on A, MPX1 on AB) from BB
*   BB = !B                                   MNIB, MPIB
*   XNOR = B ? A : AB                         TG (MNN0 on BB, MPN0 on B) from AB,
*                                             TG (MNN1 on B, MPN1 on BB) from A
*   AND  = B ? A : 0                          TG (MNAN on B, MPAN on BB) from A,
*                                             MNAZ on BB to VGND
*   OR   = B ? 1 : A                          TG (MNOR on BB, MPOR on B) from A,
*                                             MPOZ on BB from VPWR
*   CB = !CIN                                 MNIC, MPIC
*   SUM  = CIN ? XNOR : XOR      (4A)         TG (MNS0 on CB, MPS0 on CIN) from XOR,
*                                             TG (MNS1 on CIN, MPS1 on CB) from XNOR
*   COUT = CIN ? OR : AND        (4B)         TG (MNC0 on CB, MPC0 on CIN) from AND,
*                                             TG (MNC1 on CIN, MPC1 on CB) from OR
* The cell fits between the row's kit taps and carries none of its own: the
* bulks are the well pins VPB and VNB (the kit's fa_1 pin order).
.SUBCKT adx_fa_al1_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMNIA AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPIA AB A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNX0 B AB XOR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPX0 B A XOR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNX1 BB A XOR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPX1 BB AB XOR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNIB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPIB BB B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNN0 AB BB XNOR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPN0 AB B XNOR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNN1 A B XNOR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPN1 A BB XNOR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNAN A B AND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPAN A BB AND VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNAZ AND BB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNOR A BB OR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPOR A B OR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPOZ OR BB VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNIC CB CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPIC CB CIN VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNS0 XOR CB SUM VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS0 XOR CIN SUM VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNS1 XNOR CIN SUM VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS1 XNOR CB SUM VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNC0 AND CB COUT VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMPC0 AND CIN COUT VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNC1 OR CIN COUT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPC1 OR CB COUT VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ENDS adx_fa_al1_1
