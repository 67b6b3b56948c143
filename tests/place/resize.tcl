# OpenROAD: does the flow's resizer keep each instantiated adder variant?
# A design of four-bit ripple chains, one per variant named in
# ADX_RESIZE_CELLS, between kit flip-flops, placed, then repair_design and
# repair_timing at a clock the chains cannot meet, as the flow runs them.
# Prints "BEFORE master count" and "AFTER master count" per adx_ master.
# Env: ADX_PLACE_DIR    the platform folder
#      ADX_RESIZE_LEFS  our LEF files; ADX_RESIZE_LIB  our Liberty (tt)
#      ADX_RESIZE_CELLS the adder variants (A B CIN -> SUM COUT)
#      ADX_RESIZE_MATCH 1: the platform's MATCH_CELL_FOOTPRINT
set pf $::env(ADX_PLACE_DIR)
read_lef [file join $pf lef sky130_fd_sc_hd.tlef]
read_lef [file join $pf lef sky130_fd_sc_hd_merged.lef]
foreach l $::env(ADX_RESIZE_LEFS) { read_lef $l }
read_liberty [file join $pf lib sky130_fd_sc_hd__tt_025C_1v80.lib]
read_liberty $::env(ADX_RESIZE_LIB)

set ff sky130_fd_sc_hd__dfxtp_1
set v "module adx_resize (clk, a, b, ci, s, co);\n  input clk; input \[3:0\] a, b; input ci; output \[3:0\] s; output co;\n"
set n 0
foreach cell $::env(ADX_RESIZE_CELLS) {
    incr n
    append v "  wire \[3:0\] aq$n, bq$n, sd$n; wire \[4:0\] c$n;\n"
    append v "  $ff rci$n (.CLK(clk), .D(ci), .Q(c$n\[0\]));\n"
    for {set i 0} {$i < 4} {incr i} {
        append v "  $ff ra${n}_$i (.CLK(clk), .D(a\[$i\]), .Q(aq$n\[$i\]));\n"
        append v "  $ff rb${n}_$i (.CLK(clk), .D(b\[$i\]), .Q(bq$n\[$i\]));\n"
        append v "  $cell fa${n}_$i (.A(aq$n\[$i\]), .B(bq$n\[$i\]), .CIN(c$n\[$i\]), .SUM(sd$n\[$i\]), .COUT(c$n\[[expr {$i + 1}]\]));\n"
        append v "  $ff rs${n}_$i (.CLK(clk), .D(sd$n\[$i\]), .Q(s\[$i\]));\n"
    }
    append v "  $ff rco$n (.CLK(clk), .D(c$n\[4\]), .Q(co));\n"
}
append v "endmodule\n"
set fh [open adx_resize.v w]; puts $fh $v; close $fh
read_verilog adx_resize.v
link_design adx_resize
create_clock -name clk -period 0.5 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]

proc masters {tag} {
    set count [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
        set m [[$inst getMaster] getName]
        if {[string match adx_* $m]} { dict incr count $m }
    }
    dict for {m k} $count { puts "$tag $m $k" }
}
masters BEFORE
initialize_floorplan -utilization 20 -aspect_ratio 1 -core_space 4 -site unithd
source [file join $pf make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.4
source [file join $pf setRC.tcl]
estimate_parasitics -placement
# as the flow's util.tcl runs them: -match_cell_footprint where the
# platform's config.mk sets MATCH_CELL_FOOTPRINT (sky130hd does)
set match [expr {$::env(ADX_RESIZE_MATCH) ? "-match_cell_footprint" : ""}]
repair_design {*}$match
repair_timing -setup {*}$match
masters AFTER
exit 0
