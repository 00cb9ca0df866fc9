# One corner of the routed stim_ctrl: parasitics extracted afresh, then the worst slack

foreach name {ODB LIB SDC RULES SPEF} {
  if {![info exists ::env(FLOW_$name)]} { error "FLOW_$name is not set" }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The judged figures carry the 5% derate whatever the SDC holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Only drivers of nets without loads (spare adder outputs, clock dummy loads) may lack parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    error "$name drives loads but has no parasitics"
  }
}

sta::redirect_string_begin
check_setup -verbose
set issues [sta::redirect_string_end]
if {[string trim $issues] ne ""} {
  puts $issues
  error "check_setup is not clean"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Size
set core [[ord::get_db_block] getCoreArea]
set um [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "core area %.3f x %.3f um" [expr {double([$core dx]) / $um}] [expr {double([$core dy]) / $um}]]
