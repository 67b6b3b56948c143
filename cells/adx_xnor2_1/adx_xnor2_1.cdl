* adx_xnor2_1: 2-input XNOR, static CMOS.  Written schematic, not derived from the layout; W from sizing.txt.
*   R = NOR(A, B)                  MNRA, MNRB || to ground; MPRB (VPWR) - rp - MPRA
*   X = !(A.B + R) = A xor B       pull-down: MNA - xn - MNB in series, || MNR
*                                  pull-up:   MPR (VPWR) - xp - (MPA || MPB)
*   Y = !X                         MNY, MPY
.SUBCKT adx_xnor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNRA R A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNRB R B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMPRA R A rp VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPRB rp B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNA X A xn VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNB xn B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNR X R VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPR xp R VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPA X A xp VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPB X B xp VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNY Y X VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPY Y X VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
.ENDS adx_xnor2_1
