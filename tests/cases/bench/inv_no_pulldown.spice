* Deliberate test bug: a broken inverter for the bench's tests, run as adx_inv_1 (bin/bench -netlist) so that it
* takes that cell's pins and truth table, but its pull-down's drain is
* cut from Y.  Y can rise and never fall: the bench must report the
* falling transitions as not resolving and the cell as not functional.
.subckt adx_inv_1_broken A VGND VNB VPB VPWR Y
X0 ycut A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.35
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
C0 Y VGND 1f
.ends
