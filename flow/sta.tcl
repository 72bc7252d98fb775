read_liberty $::env(LIB_FILE)
read_verilog $::env(NETLIST)
link_design wakeup_counter
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# outputs with no load
# An output that drives nothing has no wire, so the extraction writes no
# parasitics for it (a half adder's unused sum, the tie cell's unused low
# output). Each gets an explicit zero pi model, so that any driver left
# unannotated below is a real gap in the SPEF.
foreach inst [get_cells *] {
  set pins [$inst pin_iterator]
  while {[$pins has_next]} {
    set pin [$pins next]
    if {[sta::pin_direction $pin] ne "output"} continue
    set net [$pin net]
    if {$net eq "NULL" || [llength [sta::net_load_pins $net]] == 0} {
      puts "no load on [get_full_name $pin], zero parasitics"
      sta::set_pi_model $pin 0 0 0
    }
  }
  $pins finish
}

with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  puts stderr "drivers without parasitics"
  exit 1
}

report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -violators

# An empty timing graph gives an infinite slack, which must not pass.
foreach {check min_max} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
  if {abs($slack) > 1e6} {
    puts stderr "no constrained $check path"
    exit 1
  }
  puts [format "%s_slack_ns = %.3f" $check $slack]
}
