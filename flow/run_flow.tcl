#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_flow.tcl  ORFS run of the calibration logic and its figures
# ---------------------------------------------------------------------------

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir flow_report.tcl]

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc need_file {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing or empty $path"
    }
    return $path
}

# Runs a tool with its output in a log, and fails with the log's tail.
proc run_logged {log_path args} {
    if {[catch {exec {*}$args >& $log_path}]} {
        set channel [open $log_path r]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
        fail "[lindex $args 0] failed, see $log_path"
    }
}

# ---------------------------------------------------------------- setup
if {[llength $argv] == 1} {
    set out_dir [file normalize [lindex $argv 0]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set out_dir [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "usage: tclsh flow/run_flow.tcl \[OUT_DIR\] (default \$SIGNOFF_DIR)"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

set config   [file join $flow_dir config.mk]
set sdc      [file join $flow_dir whamult_cal.sdc]
set work_dir [file join $out_dir orfs]
set make_cmd [list make -f [file join $env(FLOW_HOME) Makefile] \
                  DESIGN_CONFIG=$config WORK_HOME=$work_dir NUM_CORES=2]

# Yosys's abc can hang with a long TMPDIR.
set env(TMPDIR) /tmp

# A stale run would give stale figures.
file delete -force $work_dir
file mkdir $work_dir

# ---------------------------------------------------------------- flow
set start_ms [clock milliseconds]
run_logged [file join $out_dir flow.log] {*}$make_cmd
set flow_seconds [expr {([clock milliseconds] - $start_ms) / 1000.0}]

set tail        [file join sky130hd whamult_cal base]
set results_dir [file join $work_dir results $tail]
set reports_dir [file join $work_dir reports $tail]
set logs_dir    [file join $work_dir logs $tail]

set final_odb     [need_file [file join $results_dir 6_final.odb]]
set final_netlist [need_file [file join $results_dir 6_final.v]]
set final_spef    [need_file [file join $results_dir 6_final.spef]]
need_file [file join $results_dir 6_final.gds]

# ---------------------------------------------------------------- routing
if {[catch {
    flow_report::drc_count [file join $reports_dir 5_route_drc.rpt] \
                           [file join $logs_dir 5_2_route.log]
} drc_violations]} {
    fail $drc_violations
}

set antenna_log [file join $out_dir antenna.log]
set env(FLOW_ODB)            $final_odb
set env(FLOW_ANTENNA_REPORT) [file join $out_dir antenna.rpt]
run_logged $antenna_log openroad -no_splash -threads 2 -exit \
    [file join $flow_dir final_antenna.tcl]
if {[catch {flow_report::antenna_count $antenna_log} antenna_violations]} {
    fail $antenna_violations
}

# ---------------------------------------------------------------- timing
# One OpenSTA run for each corner, on the libraries that the flow used,
# with the flow's own extraction (6_final.spef, OpenRCX).
set corner_libs [exec {*}$make_cmd -s print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1]
set env(FLOW_NETLIST) $final_netlist
set env(FLOW_SPEF)    $final_spef
set env(FLOW_SDC)     $sdc
set slacks {}
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (\\S+)\$" $corner_libs -> lib]} {
        fail "no single $key in the flow's settings"
    }
    set env(FLOW_LIB) [need_file $lib]

    set sta_log [file join $out_dir sta_$corner.log]
    run_logged $sta_log sta -no_splash -exit [file join $flow_dir corner_slack.tcl]
    if {[catch {flow_report::worst_slacks $sta_log} corner_slacks]} {
        fail $corner_slacks
    }
    dict set slacks $corner $corner_slacks
}

# ---------------------------------------------------------------- figures
puts "drc_violations = $drc_violations"
puts "antenna_violations = $antenna_violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $slacks $corner setup]"
    puts "hold_slack_${corner}_ns = [dict get $slacks $corner hold]"
}
puts [format "# flow wall time %.0f s, results in %s" $flow_seconds $work_dir]
