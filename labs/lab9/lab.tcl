# Lab 9 data for bin/grade (a Tcl dict)
title  {Lab 9: Ours1, the modified pass-transistor full adder}
cells  {adx_fa_pt_1 adx_fa_ptr_1}
# gate blocks of earlier labs an attempt may call (bin/grade): labs 1-5's
blocks {block_inv block_nand2 block_nor2 block_tgmux tgmux_widths block_xor2 xor2_widths}
