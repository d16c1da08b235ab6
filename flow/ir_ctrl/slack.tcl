#------------------------------------------------------------------------------
# slack.tcl   worst slack of the routed ir_ctrl at one corner
#------------------------------------------------------------------------------
proc fail { message } {
  puts stderr "slack.tcl: $message"
  exit 1
}

foreach name {SLACK_LIB SLACK_NETLIST SLACK_SPEF SLACK_SDC SLACK_CHECK SLACK_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    fail "$name is not set"
  }
}
foreach name {SLACK_LIB SLACK_NETLIST SLACK_SPEF SLACK_SDC} {
  if { ![file readable $::env($name)] } {
    fail "cannot read $::env($name)"
  }
}

# design and parasitics
if { [catch {
  read_liberty $::env(SLACK_LIB)
  read_verilog $::env(SLACK_NETLIST)
  link_design ir_ctrl
  read_sdc $::env(SLACK_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(SLACK_SPEF)
} message] } {
  fail $message
}

# derate
# Set here as well as in the SDC, so the figure keeps its 5% whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report
sta::redirect_file_begin $::env(SLACK_REPORT)
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay $::env(SLACK_CHECK) -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
sta::redirect_file_end

puts "worst_slack [worst_slack -$::env(SLACK_CHECK)]"
