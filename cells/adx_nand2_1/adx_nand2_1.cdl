* adx_nand2_1: 2-input NAND.  Written schematic, not derived from the layout; W from sizing.txt.
* Pull-down: A on the output side of the stack, B on the ground side.
.SUBCKT adx_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNA Y A x VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNB x B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
.ENDS adx_nand2_1
