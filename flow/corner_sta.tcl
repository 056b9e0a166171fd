# one timing corner on the routed sequencer, read back on its own with its own parasitics
set corner $::env(SEQUENCER_CORNER)
set results $::env(SEQUENCER_RESULTS)
set output $::env(SEQUENCER_SLACK)

read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb

# extraction at the corner's RC scale
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX_RULES)
adjust_rc -res_factor $::env(SEQUENCER_RES_FACTOR) -cc_factor $::env(SEQUENCER_CAP_FACTOR) \
  -gndc_factor $::env(SEQUENCER_CAP_FACTOR)
set spef [file rootname $output].spef
write_spef $spef

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(SEQUENCER_SDC)
read_spef $spef

# a driver left without parasitics is an error unless its net has no load
# (the tree builder's dummy loads)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [[ord::get_db_block] findITerm $name]
  if {$pin eq "NULL"} {
    error "no parasitics on the driver $name"
  }
  set net [$pin getNet]
  if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
    error "no parasitics on the driver $name"
  }
}

# unconstrained endpoints, loops or unclocked registers void the figures
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  error "check_setup: $problems"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

set channel [open $output w]
puts $channel "corner $corner"
puts $channel "setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts $channel "hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
close $channel
