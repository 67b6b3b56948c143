* adx_ha_1: half adder, static CMOS.  Written schematic, not derived from the layout; W from sizing.txt.
*   N = NAND(A, B), COUT = !N      MNNA (N) - nn - MNNB (ground); MPNA, MPNB ||; MNC, MPC
*   R = NOR(A, B)                  MNRA, MNRB || to ground; MPRB (VPWR) - rp - MPRA
*   SUM = !(A.B + R) = A xor B     pull-down: MNA - xn - MNB in series, || MNR
*                                  pull-up:   MPR (VPWR) - xp - (MPA || MPB)
.SUBCKT adx_ha_1 A B VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMNNA N A nn VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNNB nn B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPNA N A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMPNB N B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNC COUT N VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPC COUT N VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNRA R A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNRB R B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMPRA R A rp VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPRB rp B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNA SUM A xn VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNB xn B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNR SUM R VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPR xp R VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPA SUM A xp VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPB SUM B xp VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
.ENDS adx_ha_1
