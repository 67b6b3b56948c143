# Lab 1 skeleton: fill in the two procs, then grade with
#     bin/grade lab1 path/to/this-file.tcl
# Each proc draws one cell into the current Magic edit cell.  Use only the
# drawing procs of tech/draw.tcl (they read the row from tech/template.tcl);
# the sizes come from the sizing table: [size CELL DEV].

proc draw_adx_inv_1 {} {
    # 1. The row frame: rails, wells, implants, lvtn box, marker, width.
    #    How many sites do you need?  pfet gates stay $row::pfet_gate_x from
    #    both edges, nfet gates $row::nfet_gate_x.
    cell_frame 7

    # 2. Devices: MP (pull-up) and MN (pull-down) from the sizing table.
    #    A pfet finger is at most [row::max_finger p] um tall: place_pfet
    #    folds a wider device into fingers by itself.
    #    set mp [place_pfet X $row::pdiff_y0 [size adx_inv_1 MP]]
    #    set mn [place_nfet X $row::ndiff_y0 [size adx_inv_1 MN]]

    # 3. The input: join every gate with poly (gate_poly_to, gate_bar) and
    #    put one poly_contact in the gate band ($row::gate_ct_y).

    # 4. The output: join the drains (li1_column, or mcon_at + wire_met1
    #    where li1 would cross a source column); sources to the rails
    #    (sd_to_rail).

    # 5. Pins on router access points: pin_on_track A ... / Y ...
    error "TODO: draw adx_inv_1"
}

proc draw_adx_inv_2 {} {
    # Same cell at drive 2: twice the load, the sizes of its own table.
    # Four pfet fingers and two nfet fingers: which drain columns can li1
    # join without crossing a source column?
    error "TODO: draw adx_inv_2"
}
