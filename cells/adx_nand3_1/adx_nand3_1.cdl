* adx_nand3_1: 3-input NAND.  Written schematic, not derived from the layout; W from sizing.txt.
* Pull-down stack from the output: A, B, C.
.SUBCKT adx_nand3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA Y A x1 VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35
XMNB x1 B x2 VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35
XMNC x2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35
.ENDS adx_nand3_1
