* adx_inv_2: inverter, drive 2.  Written schematic, not derived from the layout; W from sizing.txt.
.SUBCKT adx_inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=1.04 L=0.35
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=2.10 L=0.35
.ENDS adx_inv_2
