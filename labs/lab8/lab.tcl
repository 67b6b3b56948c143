# Lab 8 data for bin/grade (a Tcl dict)
title  {Lab 8: AL-2, the 26-transistor alternative-logic full adder}
cells  {adx_fa_al2_1}
# gate blocks of earlier labs an attempt may call (bin/grade): labs 1-5's
blocks {block_inv block_nand2 block_nor2 block_tgmux tgmux_widths block_xor2 xor2_widths}
