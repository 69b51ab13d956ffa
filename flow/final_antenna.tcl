# ---------------------------------------------------------------------------
# final_antenna.tcl  antenna check of the final layout
# ---------------------------------------------------------------------------

# FLOW_ODB and FLOW_ANTENNA_REPORT come from run_flow.tcl
read_db $env(FLOW_ODB)
check_antennas -report_file $env(FLOW_ANTENNA_REPORT)
