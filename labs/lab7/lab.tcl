# Lab 7 data for bin/grade (a Tcl dict)
title  {Lab 7: AL-1, the mixed-logic full adder (DPL-style gates, TG muxes)}
cells  {adx_fa_al1_1}
