# Slack and router violations of the routed grove_seq, as name = number lines
set results build/flow/results/ihp-sg13g2/grove_seq/base
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
  if {![file exists $results/$file]} { error "no $results/$file: run make flow" }
}

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Worst path of any group at one corner, in ns
proc worst_slack {corner side} {
  set paths [find_timing_paths -path_delay $side -scenes $corner -group_path_count 1 -sort_by_slack]
  if {![llength $paths]} { error "no $side paths at the $corner corner" }
  set worst [sta::time_sta_ui [[lindex $paths 0] slack]]
  foreach path $paths { set worst [expr {min($worst, [sta::time_sta_ui [$path slack]])}] }
  return $worst
}

# Setup binds at slow and hold at fast, but we take the worst of both anyway.
# The SDC carries the 5 % derate, early and late.
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [worst_slack $corner max]
  set corner_hold [worst_slack $corner min]
  puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner $corner_setup $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}

# The router leaves its violations as DRC markers in the database. Antenna
# violations count too, although the router's report leaves them out.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} { error "the routed database holds no DRC markers from the router" }
set drc [$category getMarkerCount]
set antenna [check_antennas]
puts "router: $drc DRC markers, $antenna antenna violations"

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = [expr {$drc + $antenna}]"
