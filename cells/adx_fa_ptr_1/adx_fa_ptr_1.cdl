* adx_fa_ptr_1: the swing-restored Ours1 full adder: the core of adx_fa_pt_1
* ("Implementation of energy efficient adder for ALU using modified pass transistor logic", section III, Fig. 5)
* with output buffers the way section III names them: the XOR/XNOR signals
* interchanged and the AND/OR turned to NAND/NOR at the multiplexer inputs,
* so that an inverter on each mux output gives SUM and COUT their true
* polarity.  24 transistors.  Written schematic, not derived from the
* layout; W from sizing.txt; derivation: labs/lab9/README.md.
*   X   = A xor B, XN = A xnor B   as adx_fa_pt_1 (MPX1 MNX1 MNX2 MPX2,
*                                  MNN1 MPN1 MPN2 MNN2)
*   ND  = A nand B = A ? X : 1     MND (gate A) passes X, MPD (gate A) from VPWR
*   NR  = A nor B  = A ? 0 : XN    MPR (gate A) passes XN, MNR (gate A) to VGND
*   SB  = CIN ? X : XN   (= !SUM)  MNS (gate CIN) from X, MPS (gate CIN) from XN
*   CB  = CIN ? NR : ND  (= !COUT) MNC (gate CIN) from NR, MPC (gate CIN) from ND
*   SUM = !SB, COUT = !CB          inverters MNSO/MPSO, MNCO/MPCO
* Restorers: two pfets in series from VPWR each, the one at VPWR gated by
* the output (the feedback).  Each conducts only in states whose mux
* output is high, so none fights the core at rest, and each covers every
* state in which its node comes high but short of the rail:
*   SB: VPWR - MPSF (gate SUM) - s1 - MPSC (gate CB) - SB: on when SUM = 0
*       and COUT = 1 (011, 101: X passed by the nfet; 110: XN short of the
*       rail, passed by the pfet)
*   CB: VPWR - MPCF (gate COUT) - c1 - MPCB (gate B) - CB: on when COUT = 0
*       and B = 0 (001: NR passed by the nfet; 100: ND short of the rail)
.SUBCKT adx_fa_ptr_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
XMPX1 X A B VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNX1 X A nx VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMNX2 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPX2 X B A VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNN1 XN A B VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPN1 XN A pn VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMPN2 pn B VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNN2 XN B A VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMND ND A X VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPD ND A VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPR NR A XN VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNR NR A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMNS SB CIN X VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPS SB CIN XN VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMNC CB CIN NR VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPC CB CIN ND VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNSO SUM SB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMPSO SUM SB VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMNCO COUT CB VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.52 L=0.35
XMPCO COUT CB VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XMPSF s1 SUM VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPSC SB CB s1 VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPCF c1 COUT VPWR VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XMPCB CB B c1 VPB sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ENDS adx_fa_ptr_1
