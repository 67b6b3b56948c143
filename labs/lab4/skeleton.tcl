# Lab 4 skeleton: fill in the proc, then grade with
#     bin/grade lab4 path/to/this-file.tcl
# Sizes: [size adx_mux2i_1 MN0] ...; rules and helpers: labs/README.md.

proc draw_adx_mux2i_1 {} {
    # Three parts: the select inverter (S -> Sb), the two transmission
    # gates onto the mux node M (TG0 = MN0 on Sb + MP0 on S passes A0;
    # TG1 = MN1 on S + MP1 on Sb passes A1), and the output inverter
    # (M -> Y).
    # Each TG pairs an nfet and a pfet with *opposite* gates: a poly column
    # shared top and bottom carries one net, so either the TGs' diffusion
    # nets cross (A0 under one column, A1 over it) or the gate nets do.
    # Sketch both on paper first; count which nets must cross the gate
    # band, and in which layer (one li1 track there, met1 above).
    error "TODO: draw adx_mux2i_1"
}
