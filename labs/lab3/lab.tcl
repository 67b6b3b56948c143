# Lab 3 data for bin/grade (a Tcl dict)
title  {Lab 3: three-deep stacks, NAND3 and NOR3}
cells  {adx_nand3_1 adx_nor3_1}
# gate blocks of earlier labs an attempt may call (bin/grade): labs 1-2's
blocks {block_inv block_nand2 block_nor2}
