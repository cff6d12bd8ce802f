# =====================================================================================================================
# sta.tcl: OpenSTA at one corner on the routed, extracted design
# =====================================================================================================================
# Run by flow/run_flow.sh with LIB, NETLIST, SPEF, SDC and CORNER set; one corner a session.

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design elmva_trim
read_spef $::env(SPEF)

set ::clock_tree_built 1
read_sdc $::env(SDC)

# ---- what the session holds: period and derates as read back ----------------------------------------------------
puts "readback period_ns [get_property [get_clocks sclk] period]"
write_sdc -no_timestamp $::env(CORNER_DIR)/session.sdc
set fh [open $::env(CORNER_DIR)/session.sdc r]
foreach line [split [read $fh] "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts "readback $line" }
}
close $fh

# ---- unconstrained or unclocked parts ----------------------------------------------------------------------------
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- worst slack: setup and recovery (max), hold and removal (min) ----------------------------------------------
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(CORNER_DIR)/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(CORNER_DIR)/hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "endpoints [sta::endpoint_count]"

# ---- the derived clear rst_n & sen: recovery and removal from SEN ----------------------------------------------
report_checks -from [get_ports sen] -path_group asynchronous -path_delay min_max -group_path_count 20 \
    -digits 3 > $::env(CORNER_DIR)/async.rpt
