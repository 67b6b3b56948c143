# Deliberate test bug, a broken lab1 attempt: adx_inv_1's output column joined to the VGND rail
# in li1 (the nfet's drain strapped to its source rail).  Magic's
# resistance extraction dies on such a short (a segmentation fault); the
# grader must say how Magic ended, name the short from the plain
# netlist (VGND is no port of its own there: it is Y's net), and keep
# every check's line (LVS, FUNC at both corners, SIZE).  Magic's LEF
# then has no signal pin Y (the net is VGND's): PINS names it.
# expect: PINS adx_inv_1
# expect: LVS adx_inv_1
# expect: FUNC adx_inv_1
# expect: SIZE adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # the output column (x 1.61) down through the nfet's drain to the rail
    draw::paint_rect locali 1.525 0.0 1.695 0.6
}
