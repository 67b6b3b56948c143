# Lab 1 data for bin/grade (a Tcl dict): the cells an attempt must draw,
# one proc draw_<cell> each.  Pins, truth table and sizes live with the
# cells (cells/<cell>/).
title  {Lab 1: the inverter, drive 1 and drive 2}
cells  {adx_inv_1 adx_inv_2}
# gate blocks of earlier labs an attempt may call (bin/grade): none
blocks {}
