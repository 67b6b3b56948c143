* adx_fa_al3_1: AL-3 full adder ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length", section 3, Eq. 5),
* 28 transistors, mixed logic: static CMOS NAND/NOR gates, transmission-gate
* muxes.  Written schematic, not derived from the layout; W from sizing.txt; derivation:
* labs/lab6/README.md.
*   X1 = NAND(A, B) = !(A.B)                  MN1A - n1 - MN1B, MP1A || MP1B
*   X2 = NOR(A, B)  = !(A + B)                MN2A || MN2B, MP2B - p2 - MP2A
*   CB = !CIN                                 MNCI, MPCI
*   ABC  = NOR(X1, CB)  = A.B.CIN             MN3X || MN3C, MP3C - p3 - MP3X
*   APBC = NAND(CB, X2) = A + B + CIN         MN4C - n4 - MN4X, MP4X || MP4C
*   COB  = CIN ? X2 : X1  (= !COUT)           TG0 (MNT0 on CB, MPT0 on CIN) from X1,
*                                             TG1 (MNT1 on CIN, MPT1 on CB) from X2
*   COUT = !COB                               MNCO, MPCO
*   SUM  = COUT ? ABC : APBC                  TG (MNS0 on COB, MPS0 on COUT) from APBC,
*                                             TG (MNS1 on COUT, MPS1 on COB) from ABC
* The cell fits between the row's kit taps and carries none of its own: the
* bulks are the well pins VPB and VNB (the kit's fa_1 pin order).
.SUBCKT adx_fa_al3_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMN1A X1 A n1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMN1B n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMP1A X1 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMP1B X1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMN2A X2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMN2B X2 B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMP2A X2 A p2 VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMP2B p2 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNCI CB CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPCI CB CIN VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMN3X ABC X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMN3C ABC CB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMP3X ABC X1 p3 VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMP3C p3 CB VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMN4C APBC CB n4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMN4X n4 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMP4X APBC X2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMP4C APBC CB VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNT0 X1 CB COB VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPT0 X1 CIN COB VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNT1 X2 CIN COB VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPT1 X2 CB COB VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNCO COUT COB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPCO COUT COB VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNS0 APBC COB SUM VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS0 APBC COUT SUM VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNS1 ABC COUT SUM VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS1 ABC COB SUM VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ENDS adx_fa_al3_1
