* adx_mux2i_1: inverting 2:1 mux from transmission gates.  Written
* schematic, not derived from the layout; W from sizing.txt.
*   Sb = !S (MNS, MPS); TG0 (MN0 gate Sb, MP0 gate S) passes A0 to M when
*   S = 0; TG1 (MN1 gate S, MP1 gate Sb) passes A1 when S = 1; Y = !M.
.SUBCKT adx_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMNS Sb S VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS Sb S VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMN0 A0 Sb M VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMP0 A0 S M VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMN1 A1 S M VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMP1 A1 Sb M VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNY Y M VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPY Y M VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
.ENDS adx_mux2i_1
