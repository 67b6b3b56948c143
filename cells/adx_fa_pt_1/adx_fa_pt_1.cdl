* adx_fa_pt_1: "Ours1", the modified pass-transistor full adder
* ("Implementation of energy efficient adder for ALU using modified pass transistor logic", section III, Fig. 5), 16 transistors.
* Written schematic, not derived from the layout; W from sizing.txt; derivation: labs/lab9/README.md.
*   X   = A xor B    modified inverter on A, powered from B and footed by B:
*                    MPX1 (gate A, source B), MNX1 - nx - MNX2 (gates A, B);
*                    pass pfet MPX2 (gate B) from A
*   XN  = A xnor B   the dual: MNN1 (gate A, source B), MPN1 - pn - MPN2
*                    (gates A, B); pass nfet MNN2 (gate B) from A
*   AB  = A.B        powerless: pass nfet MNA (gate A) from B, pfet MPA
*                    (gate A) to VGND
*   AOB = A + B      groundless: pass pfet MPO (gate A) from B, nfet MNO
*                    (gate A) from VPWR
*   SUM  = CIN ? XN : X     MNS (gate CIN) from XN, MPS (gate CIN) from X
*   COUT = CIN ? AOB : AB   MNC (gate CIN) from AOB, MPC (gate CIN) from AB
* Reduced swing: a pfet passes a low level and an nfet a high level only
* to within a threshold (levels: labs/lab9/README.md, swing in the .cell).
.SUBCKT adx_fa_pt_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMPX1 X A B VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNX1 X A nx VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNX2 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPX2 X B A VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNN1 XN A B VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPN1 XN A pn VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPN2 pn B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNN2 XN B A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNA AB A B VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPA AB A VGND VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPO AOB A B VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNO AOB A VPWR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNS SUM CIN XN VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS SUM CIN X VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNC COUT CIN AOB VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPC COUT CIN AB VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
.ENDS adx_fa_pt_1
