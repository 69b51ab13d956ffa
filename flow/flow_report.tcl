# ---------------------------------------------------------------------------
# flow_report.tcl  readers of the flow's routing and timing reports
# ---------------------------------------------------------------------------

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- routing DRC
# The router leaves its report empty when it is clean, so the count is
# checked against the last iteration's summary in the route log.
proc flow_report::drc_count {report_path log_path} {
    set count 0
    foreach line [split [read_text $report_path] "\n"] {
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^(\s.*)?$} $line]} {
            error "unexpected line in $report_path: $line"
        }
    }

    set summaries [regexp -all -inline -line \
        {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} [read_text $log_path]]
    if {[llength $summaries] == 0} {
        error "no violation summary in $log_path"
    }
    set last [lindex $summaries end]
    if {$last != $count} {
        error "$report_path lists $count violations, $log_path ends with $last"
    }
    return $count
}

# ---------------------------------------------------------------- antennas
proc flow_report::antenna_count {log_path} {
    set text [read_text $log_path]
    set nets [regexp -all -inline -line \
        {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    set pins [regexp -all -inline -line \
        {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $text]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "expected one net and one pin summary in $log_path"
    }
    if {[lindex $nets 1] == 0 && [lindex $pins 1] != 0} {
        error "pin violations without net violations in $log_path"
    }
    return [lindex $nets 1]
}

# ---------------------------------------------------------------- slack
# Returns setup and hold, from report_worst_slack -max and -min.
proc flow_report::worst_slacks {log_path} {
    set text [read_text $log_path]
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set result {}
    foreach {kind name} {max setup min hold} {
        set found [regexp -all -inline -line \
            "^worst slack $kind ($number)\$" $text]
        if {[llength $found] != 2} {
            error "expected one worst $kind slack in $log_path"
        }
        dict set result $name [lindex $found 1]
    }
    return $result
}

# ---------------------------------------------------------------- command line
# tclsh flow/flow_report.tcl drc REPORT LOG | antenna LOG | slack LOG
if {[info exists argv0] && [file tail $argv0] eq "flow_report.tcl"} {
    set usage "usage: flow_report.tcl drc REPORT LOG | antenna LOG | slack LOG"
    set status [catch {
        switch -- [lindex $argv 0] {
            drc {
                if {[llength $argv] != 3} { error $usage }
                puts "drc_violations = [flow_report::drc_count {*}[lrange $argv 1 2]]"
            }
            antenna {
                if {[llength $argv] != 2} { error $usage }
                puts "antenna_violations = [flow_report::antenna_count [lindex $argv 1]]"
            }
            slack {
                if {[llength $argv] != 2} { error $usage }
                set slacks [flow_report::worst_slacks [lindex $argv 1]]
                puts "setup = [dict get $slacks setup]"
                puts "hold = [dict get $slacks hold]"
            }
            default { error $usage }
        }
    } message]
    if {$status} {
        puts stderr "flow_report: $message"
        exit 1
    }
}
