# OpenSTA: read one Liberty, instantiate each cell named in ADX_STA_CELLS
# in a wrapper, and print the timing edges (one per Liberty timing group)
# of every input -> output pair:  ARCS cell in out N
# Run: ADX_STA_LIB=... ADX_STA_CELLS="cell:in,in:out,out ..." ADX_STA_DIR=... sta -no_init -exit arcs.tcl
set lib $env(ADX_STA_LIB)
set dir $env(ADX_STA_DIR)
read_liberty $lib
set v "module adx_sta_top ();\n"
foreach spec $env(ADX_STA_CELLS) {
    lassign [split $spec :] cell ins outs
    set pins [concat [split $ins ,] [split $outs ,]]
    append v "  $cell u_$cell ([join [lmap p $pins {string cat ".$p\(n_${cell}_$p\)"}] {, }]);\n"
    foreach p $pins { append v "  wire n_${cell}_$p;\n" }
}
append v "endmodule\n"
set fh [open [file join $dir adx_sta_top.v] w]; puts $fh $v; close $fh
read_verilog [file join $dir adx_sta_top.v]
link_design adx_sta_top
foreach spec $env(ADX_STA_CELLS) {
    lassign [split $spec :] cell ins outs
    foreach i [split $ins ,] {
        foreach o [split $outs ,] {
            set n [llength [get_timing_edges -from [get_pins u_$cell/$i] -to [get_pins u_$cell/$o]]]
            puts "ARCS $cell $i $o $n"
        }
    }
}
