# Lab 4 data for bin/grade (a Tcl dict)
title  {Lab 4: the transmission-gate mux, MUX2I}
cells  {adx_mux2i_1}
# gate blocks of earlier labs an attempt may call (bin/grade): labs 1-2's
blocks {block_inv block_nand2 block_nor2}
