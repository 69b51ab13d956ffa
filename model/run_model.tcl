# ---------------------------------------------------------------------------
# run_model.tcl  transistor runs, model fit and model figures
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- settings
# Fit lines at five levels of each input, held-out points between them
set fit_levels  {-0.25 -0.125 0 0.125 0.25}
set fit_sweep   {-0.25 0.25 0.0625}
set held_levels {-0.2 -0.15 -0.1 0.1 0.15 0.2}
set held_sweeps {{-0.2 -0.1 0.05} {0.1 0.2 0.05}}
set codes       64
set mid_code    32

# Icarus parts of the testbench, as its PART parameter numbers them
set parts {grid 0 thd 1 residual 2 recal 3}

proc fail {message} {
    puts stderr "run_model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name $env($name) cannot be read"
    }
}

set root   [pwd]
set top    [file join $root circuits whamult.spice]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
# A PYTHON given as a relative path (make test PYTHON=build/venv/bin/python)
# names a file under the project; the runs below work in $SIGNOFF_DIR.
if {[string first / $python] >= 0 && [file pathtype $python] eq "relative"} {
    set python [file join $root $python]
}
if {![file readable $top]} {
    fail "$top cannot be read"
}
cd $env(SIGNOFF_DIR)

# ---------------------------------------------------------------- deck
# One thread a run, and the same start-up settings as signoff's own decks.
set init [open .spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $init

proc bits {code} {
    set levels {}
    foreach bit {5 4 3 2 1 0} {
        lappend levels [expr {($code >> $bit) & 1}]
    }
    return $levels
}

# Logic levels go through the control variable high, which holds {vdd}.
proc drive_logic {cal code} {
    set lines {}
    lappend lines "alter VCAL dc = [expr {$cal ? {$&high} : 0}]"
    foreach bit {5 4 3 2 1 0} level [bits $code] {
        lappend lines "alter VT$bit dc = [expr {$level ? {$&high} : 0}]"
    }
    return [join $lines \n]
}

# A failed analysis leaves no vectors behind, so the lines that read them stop the run.
proc sweep {name swept held level range} {
    return [join [list \
        "destroy all" \
        "alter V$held dc = $level" \
        "dc V$swept $range" \
        "let xd = v(xd)" \
        "let yd = v(yd)" \
        "let vout = v(outp) - v(outn)" \
        "wrdata $name xd yd vout"] \n]
}

# The points are independent, because the sign-off's compatibility mode
# solves every DC point from scratch, so the runs are split into eleven
# decks of 16 to 18 points that run at once. Each deck is the same circuit.
set head ".include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $top
.csparam vdd_c = {vdd}

* In the sign-off's HSPICE compatibility mode every DC point is solved from
* scratch, where Newton alone rarely converges, so every point goes straight
* to gmin stepping. Sparse, not KLU, because with KLU some points end on
* ngspice's transient operating point a few microvolts away.
.option noopiter

* supplies and bias
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
IBIAS VDD IBIAS 10u
VCLK CLK 0 0

* CAL and TRIM through 1 kOhm, as from a logic output
VCAL CALS 0 0
VT5 TS5 0 {vdd}
VT4 TS4 0 0
VT3 TS3 0 0
VT2 TS2 0 0
VT1 TS1 0 0
VT0 TS0 0 0
RCAL CALS CAL 1k
RT5 TS5 TRIM5 1k
RT4 TS4 TRIM4 1k
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k

* inputs, 1k source impedance
VX XD 0 0 ac 1
VY YD 0 0
BXP XPS 0 V = 1.30 + V(XD)/2
BXN XNS 0 V = 1.30 - V(XD)/2
BYP YPS 0 V = 1.00 + V(YD)/2
BYN YNS 0 V = 1.00 - V(YD)/2
RXP XPS XP 1k
RXN XNS XN 1k
RYP YPS YP 1k
RYN YNS YN 1k

XDUT VDD 0 XP XN YP YN IBIAS CLK EN OUTP OUTN COMP TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 CAL whamult

* next stage
CLP OUTP 0 2p
CLN OUTN 0 2p

.control
set wr_singlescale
set wr_vecnames
let high = vdd_c
"

set part_lines [dict create]

set index 0
foreach level $fit_levels {
    dict lappend part_lines fit_$index [sweep fit_x_$index.txt X Y $level $fit_sweep] \
        [sweep fit_y_$index.txt Y X $level $fit_sweep]
    incr index
}

set index 0
set half [expr {[llength $held_levels] * [llength $held_sweeps] / 2}]
foreach level $held_levels {
    foreach range $held_sweeps {
        dict lappend part_lines held_[expr {$index < $half ? 0 : 1}] [sweep held_$index.txt X Y $level $range]
        incr index
    }
}
dict lappend part_lines held_1 "destroy all\nalter VX dc = 0\nalter VY dc = 0.25" \
    "ac dec 20 1k 100meg" \
    "let gain_re = real(v(outp) - v(outn))\nlet gain_im = imag(v(outp) - v(outn))" \
    "wrdata ac.txt gain_re gain_im"

# The static trim sweep, CAL high with the inputs at their common mode, then
# the half unit with CAL low at the middle code, in four decks of 16 codes.
# Each deck writes its own file; the first row of trim_0 carries the names,
# and trim.txt joins the four.
set trim_parts {}
for {set code 0} {$code <= $codes} {incr code} {
    set part trim_[expr {min($code / 16, 3)}]
    set cal [expr {$code < $codes}]
    set level [expr {$cal ? $code : $mid_code}]
    if {$part ni $trim_parts} {
        lappend trim_parts $part
        if {$code > 0} {
            dict lappend part_lines $part "set appendwrite\nunset wr_vecnames"
        }
    }
    dict lappend part_lines $part "destroy all\n[drive_logic $cal $level]\nop" \
        "let code = $level\nlet cal = $cal\nlet vout = v(outp) - v(outn)" \
        "wrdata $part.txt code cal vout"
    if {$code == 0} {
        dict lappend part_lines $part "set appendwrite\nunset wr_vecnames"
    }
}

# ---------------------------------------------------------------- transistor runs
file delete {*}[glob -nocomplain fit_*.txt held_*.txt trim*.txt ac.txt model_*.log]
set runs {}
dict for {part lines} $part_lines {
    set deck [open model_$part.sp w]
    puts $deck "* model_$part.sp  transistor runs for the model fit, part $part"
    puts $deck $head
    puts $deck [join $lines \n]
    puts $deck "echo model deck complete\n.endc\n.end"
    close $deck
    # the shell reports ngspice's exit status as the run's only output
    set command "ngspice -b model_$part.sp > model_$part.log 2>&1; echo \$?"
    lappend runs $part [open |[list sh -c $command] r]
}
set failed {}
foreach {part channel} $runs {
    set status [string trim [read $channel]]
    if {[catch {close $channel} message]} {
        lappend failed "$part ($message)"
    } elseif {$status ne "0"} {
        lappend failed "$part (exit status '$status')"
    }
}
if {[llength $failed] > 0} {
    fail "ngspice failed on [join $failed {, }], see model_*.log"
}
foreach part [dict keys $part_lines] {
    set log [open model_$part.log]
    set text [read $log]
    close $log
    foreach pattern {{(?n)^Error.*$} {(?n)^.*aborted.*$}} {
        if {[regexp $pattern $text found]} {
            fail "model_$part.log: $found"
        }
    }
    if {![regexp {(?n)^model deck complete$} $text]} {
        fail "model_$part.log: the deck did not run to its end"
    }
}
set trim [open trim.txt w]
foreach part $trim_parts {
    set handle [open $part.txt]
    puts -nonewline $trim [read $handle]
    close $handle
}
close $trim

# ---------------------------------------------------------------- fit
if {[catch {exec $python [file join $root tools model_fit.py] fit . 2>@1} message]} {
    fail "model_fit.py fit: $message"
}

set overrides {}
set handle [open params.txt]
foreach line [split [read $handle] \n] {
    if {[llength $line] == 0} continue
    if {[llength $line] != 2} {
        fail "params.txt: '$line' is not a name and a value"
    }
    lassign $line name value
    lappend overrides -Pwhamult_model_tb.$name=$value
}
close $handle

# ---------------------------------------------------------------- model runs
set sources [list [file join $root model whamult_model_tb.sv] [file join $root model whamult.sv] \
             [file join $root rtl whamult_cal.sv]]
file delete -force grid.txt thd.txt residual.txt recal.txt
foreach {part number} $parts {
    if {[catch {exec iverilog -g2012 -s whamult_model_tb -Pwhamult_model_tb.PART=$number \
                    {*}$overrides -o model_$part.vvp {*}$sources 2>@1} message]} {
        fail "iverilog ($part): $message"
    }
    if {[catch {exec vvp -n model_$part.vvp >& model_$part.log} message]} {
        fail "vvp ($part) failed ($message), see model_$part.log"
    }
}

# ---------------------------------------------------------------- figures
if {[catch {exec $python [file join $root tools model_fit.py] figures . 2>@1} message]} {
    fail "model_fit.py figures: $message"
}
puts $message
