# Lab 5 data for bin/grade (a Tcl dict)
title  {Lab 5: XOR2, XNOR2 and the half adder}
cells  {adx_xor2_1 adx_xnor2_1 adx_ha_1}
# gate blocks of earlier labs an attempt may call (bin/grade): labs 1-4's
blocks {block_inv block_nand2 block_nor2 block_tgmux tgmux_widths}
