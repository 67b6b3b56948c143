* adx_fa_al2_1: AL-2 full adder ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length", section 2.2,
* Eq. 4A/4B), 26 transistors: DPL-style pass logic for XOR/XNOR (merged:
* one B inverter serves both), AND and OR; CMOS transmission-gate muxes
* selected by CIN.  Written schematic, not derived from the layout; W from sizing.txt; derivation:
* labs/lab8/README.md.
*   BN = !B                                   MNBI, MPBI
*   H  = A xor B  (XOR)                       MNH1 g BN A-H,  MNH2 g A BN-H,
*                                             MPH1 g A B-H,   MPH2 g B A-H
*   HB = A xnor B (XNOR)                      MNX1 g B A-HB,  MNX2 g A B-HB,
*                                             MPX1 g A BN-HB, MPX2 g BN A-HB
*   AB = A.B = B ? A : B  (AND)               MNG1 g B, MPG1 g BN (TG from A), MNG2 g BN from B
*   AO = A+B = B ? B : A  (OR)                MNO1 g BN, MPO1 g B (TG from A), MPO2 g BN from B
*   CB = !CIN                                 MNCI, MPCI
*   SUM  = CIN ? HB : H                       TG (MNS0 on CB, MPS0 on CIN) from H,
*                                             TG (MNS1 on CIN, MPS1 on CB) from HB
*   COUT = CIN ? AO : AB                      TG (MNT0 on CB, MPT0 on CIN) from AB,
*                                             TG (MNT1 on CIN, MPT1 on CB) from AO
* Every node is driven by a conducting nfet when it is 0 and by a
* conducting pfet when it is 1: rail to rail.
.SUBCKT adx_fa_al2_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMNBI BN B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPBI BN B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNH1 H BN A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNH2 H A BN VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPH1 H A B VPB sky130_fd_pr__pfet_01v8_lvt W=0.48 L=0.35
XMPH2 H B A VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNX1 HB B A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNX2 HB A B VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPX1 HB A BN VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPX2 HB BN A VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNG1 AB B A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPG1 AB BN A VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNG2 AB BN B VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNO1 AO BN A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPO1 AO B A VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPO2 AO BN B VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNCI CB CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPCI CB CIN VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNS0 H CB SUM VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS0 H CIN SUM VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNS1 HB CIN SUM VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS1 HB CB SUM VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNT0 AB CB COUT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPT0 AB CIN COUT VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNT1 AO CIN COUT VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPT1 AO CB COUT VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ENDS adx_fa_al2_1
