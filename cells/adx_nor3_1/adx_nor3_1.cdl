* adx_nor3_1: 3-input NOR.  Written schematic, not derived from the layout; W from sizing.txt.
* Pull-up stack from the output: A, B, C.
.SUBCKT adx_nor3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMNC Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPA Y A x1 VPB sky130_fd_pr__pfet_01v8_lvt W=2.52 L=0.35
XMPB x1 B x2 VPB sky130_fd_pr__pfet_01v8_lvt W=2.52 L=0.35
XMPC x2 C VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=2.52 L=0.35
.ENDS adx_nor3_1
