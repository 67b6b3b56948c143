* adx_nor2_1: 2-input NOR.  Written schematic, not derived from the layout; W from sizing.txt.
* Pull-up: A on the output side of the stack, B on the supply side.
.SUBCKT adx_nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPA Y A x VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPB x B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
.ENDS adx_nor2_1
