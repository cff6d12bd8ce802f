# =====================================================================================================================
# elmva_trim.sdc: serial trim port timing, 25 MHz SCLK
# =====================================================================================================================
# The controller is a 1.2 V device: it drives SDI, SEN and RST_N from SCLK's falling edge and samples SDO on the
# falling edge, so every port path has half a period. TS/TM feed the DAC's level shifters within one period.

current_design elmva_trim

# ---- clock ----------------------------------------------------------------------------------------------------------
set clk_period 40.0
create_clock -name sclk -period $clk_period [get_ports sclk]
set_clock_uncertainty -setup 0.5 [get_clocks sclk]   ;# controller jitter
set_clock_uncertainty -hold  0.1 [get_clocks sclk]   ;# same edge on chip: skew estimate only
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks sclk]
}

# ---- port electrical ------------------------------------------------------------------------------------------------
set_input_transition 1.0 [all_inputs]                       ;# 1.2 V CMOS edge at the pin, about 1 ns
set_load             0.050 [get_ports sdo]                  ;# output pad input and wire
set_load             0.020 [get_ports {ts tm[*]}]           ;# sg13_hv level-shifter gate and wire

# ---- inputs: launched on SCLK falling, 2 to 8 ns after it ----------------------------------------------------------
# SEN and RST_N also reach asynchronous clears (the edge count's clear is rst_n & sen), timed as recovery/removal.
set_input_delay  -clock sclk -clock_fall -max 8.0 [get_ports {sdi sen rst_n}]
set_input_delay  -clock sclk -clock_fall -min 2.0 [get_ports {sdi sen rst_n}]

# ---- SDO: sampled by the controller on SCLK falling, 8 ns setup and 2 ns hold with the board ------------------------
set_output_delay -clock sclk -clock_fall -max  8.0 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min -2.0 [get_ports sdo]

# ---- TS/TM: the DAC code settles within one SCLK period ------------------------------------------------------------
set_output_delay -clock sclk -max 0.0 [get_ports {ts tm[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {ts tm[*]}]

# ---- derate: 5% on cells and nets, early and late -------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
