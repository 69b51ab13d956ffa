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
set parts {grid 0 thd 1 residual 2}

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

set deck [open model.sp w]
puts $deck "* model.sp  DC sweeps, trim sweep and output pole for the model fit
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $top
.csparam vdd_c = {vdd}

* Newton alone rarely converges here from one sweep point to the next, so
* every point goes straight to gmin stepping. KLU gives the same values
* (within 1 nV) in about half the time.
.option klu noopiter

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

puts $deck "* fit lines, CAL low, TRIM 100000"
set index 0
foreach level $fit_levels {
    puts $deck [sweep fit_x_$index.txt X Y $level $fit_sweep]
    puts $deck "alter VY dc = 0"
    puts $deck [sweep fit_y_$index.txt Y X $level $fit_sweep]
    puts $deck "alter VX dc = 0"
    incr index
}

puts $deck "\n* held-out lines"
set index 0
foreach level $held_levels {
    foreach range $held_sweeps {
        puts $deck [sweep held_$index.txt X Y $level $range]
        incr index
    }
}

# The first row carries the names, the rest are appended without them.
puts $deck "\n* static trim sweep, CAL high, inputs at their common mode"
puts $deck "alter VX dc = 0\nalter VY dc = 0"
for {set code 0} {$code <= $codes} {incr code} {
    set cal [expr {$code < $codes}]
    set level [expr {$cal ? $code : $mid_code}]
    if {!$cal} {
        puts $deck "* half unit, CAL low at the middle code"
    }
    puts $deck "destroy all\n[drive_logic $cal $level]\nop"
    puts $deck "let code = $level\nlet cal = $cal\nlet vout = v(outp) - v(outn)"
    puts $deck "wrdata trim.txt code cal vout"
    if {$code == 0} {
        puts $deck "set appendwrite\nunset wr_vecnames"
    }
}
puts $deck "unset appendwrite\nset wr_vecnames"

puts $deck "\n* output pole, x path with y at +250 mV"
puts $deck "destroy all\nalter VY dc = 0.25"
puts $deck "ac dec 20 1k 100meg"
puts $deck "let gain_re = real(v(outp) - v(outn))\nlet gain_im = imag(v(outp) - v(outn))"
puts $deck "wrdata ac.txt gain_re gain_im"
puts $deck "echo model deck complete"
puts $deck ".endc\n.end"
close $deck

# ---------------------------------------------------------------- transistor runs
file delete {*}[glob -nocomplain fit_*.txt held_*.txt trim.txt ac.txt]
if {[catch {exec ngspice -b model.sp >& model.log} message]} {
    fail "ngspice failed on model.sp ($message), see model.log"
}
set log [open model.log]
set text [read $log]
close $log
foreach pattern {{(?n)^Error.*$} {(?n)^.*aborted.*$}} {
    if {[regexp $pattern $text found]} {
        fail "model.log: $found"
    }
}
if {![regexp {(?n)^model deck complete$} $text]} {
    fail "model.log: the deck did not run to its end"
}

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
file delete -force grid.txt thd.txt residual.txt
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
