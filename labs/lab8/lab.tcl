# Lab 8 data for bin/grade (a Tcl dict)
title  {Lab 8: AL-2, the 26-transistor alternative-logic full adder}
cells  {adx_fa_al2_1}
