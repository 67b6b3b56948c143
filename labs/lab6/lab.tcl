# Lab 6 data for bin/grade (a Tcl dict)
title  {Lab 6: AL-3, the carry-dependent-sum full adder}
cells  {adx_fa_al3_1}
