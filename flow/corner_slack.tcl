# ---------------------------------------------------------------------------
# corner_slack.tcl  worst slack of the routed logic at one corner
# ---------------------------------------------------------------------------

# FLOW_LIB, FLOW_NETLIST, FLOW_SPEF and FLOW_SDC come from run_flow.tcl
read_liberty $env(FLOW_LIB)
read_verilog $env(FLOW_NETLIST)
link_design  whamult_cal

read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# ---------------------------------------------------------------- paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
