# Lab 2 data for bin/grade (a Tcl dict)
title  {Lab 2: series stacks, NAND2 and NOR2}
cells  {adx_nand2_1 adx_nor2_1}
# gate blocks of earlier labs an attempt may call (bin/grade): lab 1's
blocks {block_inv}
