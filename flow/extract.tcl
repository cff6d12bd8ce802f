# =====================================================================================================================
# extract.tcl: parasitics and netlist of the routed trim register
# =====================================================================================================================
# Run by flow/run_flow.sh inside build/flow/timing with ODB, RCX_RULES, OUT_SPEF and OUT_V set.

read_db $::env(ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(OUT_SPEF)
write_verilog $::env(OUT_V)
