set results $::env(RESULTS)

read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# The extraction is nominal at both corners, and the derate covers the wires too.
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
# An unconstrained design reports an infinite slack, which must not pass.
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e3} { error "no constrained $side path" }
  puts [format "%s %.3f" $name $slack]
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets $unrouted"
