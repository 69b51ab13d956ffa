# ---------------------------------------------------------------------------
# run_logic.tcl  compile and run the logic benches, print figures
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# ---------------------------------------------------------------- folder
if {$argc > 1} {
    puts stderr "usage: tclsh tb/run_logic.tcl ?folder?"
    exit 2
} elseif {$argc == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "error: no folder given and SIGNOFF_DIR unset"
    exit 2
}
file mkdir $folder
set folder [file normalize $folder]

# ---------------------------------------------------------------- benches
# top, figure, lines that make up the figure, sources
set benches {
    {whamult_cal_tb       failures       {^failed: }
        {tb/whamult_cal_tb.sv rtl/whamult_cal.sv model/whamult.sv}}
    {whamult_cal_reset_tb reset_unknowns {^unknown: ([0-9]+) output bits}
        {tb/whamult_cal_reset_tb.sv rtl/whamult_cal.sv}}
}

# run a command with its output in a log, true when it exits with 0
proc run_logged {log command} {
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            puts "error: [lindex $command 0] exited with [lindex $code 2], see $log"
        } else {
            puts "error: [lindex $command 0]: $message"
        }
        return 0
    }
    return 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- runs
set ok 1
cd $folder

foreach bench $benches {
    lassign $bench top figure detail sources
    set image   [file join $folder $top.vvp]
    set compile [file join $folder $top.compile.log]
    set log     [file join $folder $top.log]
    file delete -force $image $log

    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {![run_logged $compile [list iverilog -g2012 -s $top -o $image {*}$paths]]} {
        puts [join [lrange [split [string trimright [read_file $compile]] "\n"] end-9 end] "\n"]
        set ok 0
        continue
    }
    if {![run_logged $log [list vvp -n $image]]} {
        set ok 0
        continue
    }

    # The figure must appear once and agree with the detail lines, which
    # name each failed check or unknown output; anything else is garbled.
    set values {}
    set total  0
    foreach line [split [read_file $log] "\n"] {
        if {[regexp "^$figure = (\[0-9\]+)\$" $line -> value]} {
            lappend values $value
        } elseif {[regexp $detail $line -> count]} {
            puts $line
            incr total [expr {$count eq "" ? 1 : $count}]
        } elseif {[regexp {^(error|sorry|warning|vvp|ERROR|WARNING)} $line]} {
            puts $line
            set ok 0
        }
    }
    if {[llength $values] != 1} {
        puts "error: $top printed $figure [llength $values] times, see $log"
        set ok 0
        continue
    }
    set value [lindex $values 0]
    if {$value != $total} {
        puts "error: $top gives $figure $value against $total in its detail lines, see $log"
        set ok 0
        continue
    }
    puts "$figure = $value"
}

exit [expr {$ok ? 0 : 1}]
