# Lab 4 data for bin/grade (a Tcl dict)
title  {Lab 4: the transmission-gate mux, MUX2I}
cells  {adx_mux2i_1}
