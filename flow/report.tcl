# ==========================================================================
# report.tcl               Final layout's worst paths at one corner
# ==========================================================================

read_liberty $::env(TRIM_LIBERTY)
report_units
read_verilog $::env(TRIM_NETLIST)
link_design trim_sar
read_spef $::env(TRIM_SPEF)

set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)

report_checks -path_delay min_max -group_path_count 1000 -endpoint_path_count 1 -digits 4
