# Lab 9 data for bin/grade (a Tcl dict)
title  {Lab 9: Ours1, the modified pass-transistor full adder}
cells  {adx_fa_pt_1}
