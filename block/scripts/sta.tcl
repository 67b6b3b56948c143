# sta -no_init -exit sta.tcl : timing of the routed block (OpenSTA) with the
# kit Liberty and ours, the routed netlist, the SDC and the OpenRCX SPEF.
# env: ADX_KIT_LIB, ADX_LIB, ADX_NETLIST, ADX_SDC (and ADX_SDC_EXTRA, read
#      after it), ADX_SPEF, ADX_CELLDIR
#      (cells/, for each cell's pins), ADX_CELLS, ADX_REPORT, ADX_SUMMARY
# The summary holds "key value" lines that block/check judges.
read_liberty $::env(ADX_KIT_LIB)
read_liberty $::env(ADX_LIB)
read_verilog $::env(ADX_NETLIST)
link_design adx_block
read_sdc $::env(ADX_SDC)
# extra constraints after the flow's (the tests' damaged blocks)
if {[info exists ::env(ADX_SDC_EXTRA)] && $::env(ADX_SDC_EXTRA) ne ""} { read_sdc $::env(ADX_SDC_EXTRA) }
read_spef $::env(ADX_SPEF)

set sum [open $::env(ADX_SUMMARY) w]
proc out {k v} { global sum; puts $sum "$k $v"; puts "adx_block-sta: $k $v" }

set ws_max [sta::worst_slack -max]
set ws_min [sta::worst_slack -min]
out setup_wns [format %.3f $ws_max]
out hold_wns  [format %.3f $ws_min]
out setup_tns [format %.3f [sta::total_negative_slack -max]]
out hold_tns  [format %.3f [sta::total_negative_slack -min]]
# the design rule checks (the Liberty's and the SDC's limits), counted
# from report_check_types (sta::max_fanout_violation_count crashes
# OpenSTA 3.1 when no fanout limit is set)
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set drc_report [sta::redirect_string_end]
set count [dict create slew 0 capacitance 0 fanout 0]
set section ""
foreach l [split $drc_report \n] {
  if {[regexp {^max (slew|capacitance|fanout)\s*$} $l - section]} continue
  if {$section ne "" && [string match "*(VIOLATED)*" $l]} { dict incr count $section }
}
out max_slew_violations        [dict get $count slew]
out max_capacitance_violations [dict get $count capacitance]
out max_fanout_violations      [dict get $count fanout]
# the worst slew and its pin (report_check_types' first row), against
# which the tests set a limit just past and just inside
sta::redirect_string_begin
report_check_types -max_slew -digits 6
set worst [sta::redirect_string_end]
if {[regexp -line {^(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+-?[0-9.]+ \((MET|VIOLATED)\)} $worst - pin lim slew]} {
  out worst_slew $slew
  out worst_slew_pin $pin
}

# every adx_ cell of the library is instantiated; each instance has the
# arcs its cell data promise (every input to every output) and a
# constrained path through every output
proc cell_data {file} {
  set f [open $file]; set d ""
  foreach l [split [read $f] \n] { if {![string match #* [string trim $l]]} { append d $l\n } }
  close $f
  return $d
}
set missing_cells {}
set missing_arcs {}
set unconstrained {}
set ninst 0; set narcs 0
foreach c $::env(ADX_CELLS) {
  set d [cell_data $::env(ADX_CELLDIR)/$c/$c.cell]
  set insts [get_cells -quiet -filter "ref_name == $c" *]
  if {[llength $insts] == 0} { lappend missing_cells $c; continue }
  foreach inst $insts {
    set iname [get_full_name $inst]
    incr ninst
    foreach {o expr} [dict get $d outputs] {
      foreach i [dict get $d inputs] {
        if {[llength [get_timing_edges -from [get_pins $iname/$i] -to [get_pins $iname/$o]]] == 0} {
          lappend missing_arcs "${iname} ($c): $i -> $o"
        } else { incr narcs }
      }
      if {[llength [find_timing_paths -through [get_pins $iname/$o] -path_delay max]] == 0} {
        lappend unconstrained "$iname/$o"
      }
    }
  }
}
out adx_instances $ninst
out adx_arcs_found $narcs
out adx_cells_missing [llength $missing_cells]
out adx_arcs_missing [llength $missing_arcs]
out adx_outputs_unconstrained [llength $unconstrained]
foreach m $missing_cells  { puts "adx_block-sta: not instantiated: $m" }
foreach m $missing_arcs   { puts "adx_block-sta: no timing arc: $m" }
foreach m $unconstrained  { puts "adx_block-sta: no constrained path through: $m" }

# the slowest path, and the ripple-carry path a0 -> 4 adders -> cout
set worst [find_timing_paths -path_delay max]
out setup_worst_endpoint [get_full_name [[lindex $worst 0] pin]]
set carry_thru {}
foreach i {0 1 2 3} { lappend carry_thru -through [get_pins u_fa$i/COUT] }
set carry [find_timing_paths -from [get_pins r_a0/CLK] {*}$carry_thru -to [get_pins r_co/D] -path_delay max]
if {[llength $carry] == 1} {
  set pe [lindex $carry 0]
  out carry_chain_arrival_ns [sta::format_time [$pe data_arrival_time] 3]
  out carry_chain_slack_ns [sta::format_time [$pe slack] 3]
} else {
  out carry_chain_arrival_ns none
}
close $sum

set r $::env(ADX_REPORT)
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $r
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 >> $r
report_checks -path_delay max -group_path_count 10 -format end >> $r
set f [open $r a]; puts $f "\n==== ripple carry: r_a0 -> u_fa0..u_fa3 COUT -> r_co ===="; close $f
report_checks -from [get_pins r_a0/CLK] {*}$carry_thru -to [get_pins r_co/D] -path_delay max -fields {slew cap input_pins} -digits 3 >> $r
report_tns >> $r
report_wns >> $r
report_worst_slack -max >> $r
report_worst_slack -min >> $r
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $r
puts "adx_block-sta: report in $r"
