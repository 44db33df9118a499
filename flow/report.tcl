# The routed sequencer timed and measured at one corner, in a session of its own, for benches/flow.py.
# Environment (flow/run.sh): ILLSTORE_CORNER (slow, fast or tt), ILLSTORE_LIB, ILLSTORE_RESULTS,
# ILLSTORE_SDC, ILLSTORE_OUT; ILLSTORE_VCD, the scan's activity, for the power at tt.
set corner  $::env(ILLSTORE_CORNER)
set results $::env(ILLSTORE_RESULTS)
set out     $::env(ILLSTORE_OUT)

read_liberty $::env(ILLSTORE_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
# The committed constraints, as after the tree: propagated clocks, the 5% derate and the crossings
set ::clock_tree_built 1
read_sdc $::env(ILLSTORE_SDC)
set_propagated_clock [all_clocks]
# What the timer holds, derate included, for the bench to read back
write_sdc -no_timestamp [file rootname $out].sdc

set f [open $out w]
puts $f "corner = $corner"
puts $f "liberty = $::env(ILLSTORE_LIB)"
close $f

proc section {name} {
  set f [open $::out a]
  puts $f "\n==== $name"
  close $f
}

section "check_setup"
check_setup -verbose >> $out
section "worst_slack"
report_worst_slack -max -digits 4 >> $out
report_worst_slack -min -digits 4 >> $out
section "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out
set f [open $out a]
puts $f "max slew violation count [sta::max_slew_violation_count]"
puts $f "max cap violation count [sta::max_capacitance_violation_count]"
puts $f "max fanout violation count [sta::max_fanout_violation_count]"
close $f
section "setup_path"
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $out
section "hold_path"
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $out

if {[info exists ::env(ILLSTORE_VCD)]} {
  # The scan's own switching, from a simulation of the routed netlist (flow/scan_tb.v)
  read_vcd -scope $::env(ILLSTORE_VCD_SCOPE) $::env(ILLSTORE_VCD)
  set f [open $out a]
  puts $f "activity = $::env(ILLSTORE_VCD)"
  close $f
  section "activity"
  report_activity_annotation >> $out
  section "power"
  report_power -digits 6 >> $out
}
