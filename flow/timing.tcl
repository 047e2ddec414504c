# one corner of the routed block against the required rates, whatever the
# implementation constraints say

set ref_period 4000
set pclk_period 4000
set dclk_period 327
set pulse_period 4000
set derate 0.05

foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# ports, budgets and exceptions of the flow
source $::env(TIMING_SDC)

# required rates and derate
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name dclk -period $dclk_period [get_ports dclk]
create_clock -name upq -period $pulse_period [get_ports upq]
create_clock -name dnq -period $pulse_period [get_ports dnq]
set_propagated_clock [all_clocks]
set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late [expr {1 + $derate}]

# required bounds on the crossings and the asynchronous inputs, in place of the
# flow's own exceptions there
proc require_bound {bound from {to {}}} {
  set path [list -from $from]
  if {[llength $to]} {
    lappend path -to $to
  }
  eval unset_path_exceptions $path
  eval set_max_delay -ignore_clock_latency $bound $path
  eval set_false_path -hold $path
}
foreach {from to bound} [list \
    dclk ref_clk $dclk_period \
    ref_clk pclk [expr {min($ref_period, $pclk_period)}] \
    pclk ref_clk [expr {min($ref_period, $pclk_period)}] \
    upq ref_clk [expr {min($ref_period, $pulse_period)}] \
    ref_clk upq [expr {min($ref_period, $pulse_period)}] \
    dnq ref_clk [expr {min($ref_period, $pulse_period)}] \
    ref_clk dnq [expr {min($ref_period, $pulse_period)}]] {
  require_bound $bound [get_clocks $from] [get_clocks $to]
}
require_bound 400 [get_ports {near tp_trip}]
require_bound $ref_period [get_ports presetn]

# report
report_clock_properties
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
check_setup -verbose
report_design_area
report_tns
report_worst_slack -max
report_worst_slack -min
