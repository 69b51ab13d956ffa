# ---------------------------------------------------------------------------
# whamult_core.tcl  Magic layout of the multiplier core
# ---------------------------------------------------------------------------
set root   [pwd]
set out    $root/build/layout
set cell   whamult_core
set source $root/circuits/$cell.spice

# Clear the last run's cells first: load would read them back, and a script
# that stops early must leave no GDS behind.
file mkdir $out
file delete {*}[glob -nocomplain -directory $out *.mag *.gds]

# ============================================================================
# Placement
# ============================================================================

# Sizes and nets are read from the schematic. A device named n times in a
# row is split into n equal units, by fingers where nf allows and by width
# otherwise. A "-" is a one-finger dummy of its nearest unit, tied to the rail.
set rows {
    {quad         {- XMRA XMKA XM1A XM2A XM3A XM4A XM4B XM3B XM2B XM1B XMKB XMRB -}}
    {follower     {- XMFA XMFB XMFA XMFB XMFR XMFR XMFB XMFA XMFB XMFA - - XMSA XMSB XMSR XMSR XMSB XMSA -
                   - XMCA XMCB XMCB XMCA XMUA XMUB XMUB XMUA XMCK XMCR XMCN -}}
    {source       {- XPFA XPFB XPFR XPFR XPFB XPFA XPCN - - XPCOA XPCOB XPCOB XPCOA -}}
    {return       {- XPXA XPXB XPR XPK XPK XPR XPXB XPXA -}}
    {return_cross {- XPXB XPXA XPK XPR XPR XPK XPXA XPXB -}}
    {mirror       {- XPA XPOA XPB XPOB XPOB XPB XPOA XPA -}}
    {shift        {XCLA XCLB XCLR XRUA XRUB XRUR XRLA XRLB XRLR XR0 XRU}}
    {compensation {XCFA XCFB XCFR XCFS}}
}

set rail(nfet) VSS
set rail(pfet) VDD

# ============================================================================
# Rules of the drawing (um)
# ============================================================================

set unit_gap     1.6
set passive_gap  3.0
set tap_space    1.0
set tap_height   0.6
set track_pitch  0.9
set track_width  0.4
set channel_edge 0.8
set spine_pitch  1.2
set spine_width  0.4
set stripe_width 0.29
set segment_max  30.0
set segment_step 2.0

# ============================================================================
# Netlist
# ============================================================================

proc read_netlist {path cell} {
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set inside 0
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set inside [expr {$name eq $cell}]
            if {$inside} { set ports $rest }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        set nets {}
        set model ""
        set params [dict create nf 1 w 0.35 l 0]
        foreach token [lrange $line 1 end] {
            if {[string match *=* $token]} {
                lassign [split $token =] key value
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $token]} {
                set model [string range $token 14 end]
            } else {
                lappend nets $token
            }
        }
        dict set devices [string toupper [lindex $line 0]] \
            [dict create model $model nets $nets params $params]
    }
    return [list $ports $devices]
}

# ============================================================================
# Drawing primitives
# ============================================================================

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2   $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.22
    square metal4 $x $y 0.22
    square via3   $x $y 0.16
}

# tap strip on substrate or n-well, brought up to metal1
proc tap_strip {kind x1 x2 y} {
    global tap_height
    set half [expr {$tap_height / 2}]
    if {$kind eq "nfet"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff    $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali   [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect mcon     [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1   $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# ============================================================================
# Device generators
# ============================================================================

# One generated cell for each set of parameters; units are copies of it.
proc device_cell {model args} {
    global generated
    set key [concat $model $args]
    if {[info exists generated($key)]} { return $generated($key) }
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$model scratch $args
    set name [instance list celldef scratch]
    select cell scratch
    delete
    set top [cellname list self]
    load $name
    select top cell
    set generated($key) [list $name [box values]]
    load $top
    return $generated($key)
}

proc place {name x y} {
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc add_pin {net x y kind direction} {
    global pins row_index
    lappend pins [list $net [grid $x] [grid $y] $kind $direction $row_index]
}

# gates joined on metal1 along the top, sources on a metal2 bar near the
# bottom, drains on a metal2 bar near the top
proc mos_unit {kind w l nf x y gate drain source} {
    global stripe_width

    # stripe and gate-pad offsets of the generator (topc 1, botc 0)
    if {$kind eq "nfet"} {
        set offset -0.155; set pad_low 0.16; set pad_high 0.39
    } else {
        set offset -0.18;  set pad_low 0.205; set pad_high 0.435
    }
    set pitch  [expr {$l + $stripe_width}]
    set bottom [expr {$y - $w / 2.0 + $offset}]
    set top    [expr {$y + $w / 2.0 + $offset}]
    set first  [expr {$x - $nf * $pitch / 2.0}]
    set last   [expr {$first + $nf * $pitch}]

    # gate
    set gate_y [expr {$top + ($pad_low + $pad_high) / 2.0}]
    rect metal1 [expr {$first - 0.96}] [expr {$top + $pad_low}] \
        [expr {$last - 0.165}] [expr {$top + $pad_high}]
    add_pin $gate [expr {$first - 0.8}] $gate_y m1 up

    # sources and drains
    set drain_y  [expr {$top - 0.35}]
    set source_y [expr {$bottom + 0.35}]
    set centre [expr {$nf / 2}]
    set drain_pick [expr {$centre % 2 ? $centre : $centre + 1}]
    set source_pick [expr {$centre % 2 ? $centre - 1 : $centre}]
    for {set i 0} {$i <= $nf} {incr i} {
        set stripe [expr {$first + $i * $pitch}]
        if {$i % 2} { via1 $stripe $drain_y } else { via1 $stripe $source_y }
        if {$i == $drain_pick}  { add_pin $drain  $stripe $drain_y  m2 up }
        if {$i == $source_pick} { add_pin $source $stripe $source_y m2 down }
    }
    if {$nf > 1} {
        set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
        set last_source [expr {$nf % 2 ? $nf - 1 : $nf}]
        rect metal2 [expr {$first + $pitch}] [expr {$drain_y - 0.16}] \
            [expr {$first + $last_drain * $pitch}] [expr {$drain_y + 0.16}]
        rect metal2 $first [expr {$source_y - 0.16}] \
            [expr {$first + $last_source * $pitch}] [expr {$source_y + 0.16}]
    }
}

# MIM capacitor: top plate and the bottom-plate strip are both on metal4
proc mim_unit {x y w l top bottom} {
    add_pin $top    [expr {$x - $w / 2.0 + 5.0}] [expr {$y - $l / 2.0 + 0.5}] m4 down
    add_pin $bottom [expr {$x + $w / 2.0 + 0.67}] [expr {$y - $l / 2.0 + 0.1}] m4 down
}

# A long resistor is drawn as straight segments in series, joined
# alternately at the top and bottom by metal1.
proc resistor_chain {def x y length segments end_a end_b} {
    global segment_step
    set reach [expr {$length / 2.0 + 1.0}]
    for {set i 0} {$i < $segments} {incr i} {
        set sx [expr {$x + $i * $segment_step}]
        place $def $sx $y
        if {$i > 0} {
            set jy [expr {$i % 2 ? $y + $reach : $y - $reach}]
            rect metal1 [expr {$sx - $segment_step - 0.125}] [expr {$jy - 0.16}] \
                [expr {$sx + 0.125}] [expr {$jy + 0.16}]
        }
    }
    add_pin $end_a $x [expr {$y - $reach}] m1 down
    if {$segments % 2} {
        rect metal1 [expr {$sx - 0.125}] [expr {$y + $reach - 0.16}] \
            [expr {$sx + 1.36}] [expr {$y + $reach + 0.16}]
        add_pin $end_b [expr {$sx + 1.2}] [expr {$y + $reach}] m1 down
    } else {
        add_pin $end_b $sx [expr {$y - $reach}] m1 down
    }
}

# ============================================================================
# Units
# ============================================================================

lassign [read_netlist $source $cell] ports devices

foreach row $rows {
    foreach token [lindex $row 1] {
        if {$token ne "-"} { incr count($token) }
    }
}
foreach name [dict keys $devices] {
    if {![info exists count($name)]} { error "$name is not placed" }
}

proc unit_of {name} {
    global devices count
    set device [dict get $devices $name]
    set model  [dict get $device model]
    set params [dict get $device params]
    set nf [dict get $params nf]
    set w  [dict get $params w]
    set l  [dict get $params l]
    if {[string match *fet* $model]} {
        if {$nf % $count($name) == 0} {
            set w [expr {double($w) / $nf}]
            set nf [expr {$nf / $count($name)}]
        } elseif {$nf == 1} {
            set w [expr {double($w) / $count($name)}]
        } else {
            error "$name: nf $nf can't be split in $count($name)"
        }
    }
    return [list $model [grid $w] $l $nf [dict get $device nets]]
}

proc dummy_of {tokens index} {
    for {set step 1} {$step < [llength $tokens]} {incr step} {
        foreach at [list [expr {$index - $step}] [expr {$index + $step}]] {
            if {$at >= 0 && $at < [llength $tokens] && [lindex $tokens $at] ne "-"} {
                return [lindex $tokens $at]
            }
        }
    }
    error "row of dummies only"
}

# ============================================================================
# Channels
# ============================================================================

# Gates, drains and the upper tap leave a row upwards, sources, the lower
# tap and the passive terminals downwards. The channel under row r takes the
# upward nets of row r-1 on its lower tracks and the downward nets of row r
# on its upper tracks, so no two metal2 risers overlap.

proc kind_of {model} {
    if {[string match nfet* $model]} { return nfet }
    if {[string match pfet* $model]} { return pfet }
    return passive
}

set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    set up {}
    set down {}
    foreach token [lindex $rows $r 1] {
        if {$token eq "-"} continue
        lassign [unit_of $token] model w l nf nets
        set kind [kind_of $model]
        if {$kind eq "passive"} {
            lappend down {*}[lrange $nets 0 1]
        } else {
            lappend up [lindex $nets 0] [lindex $nets 1] $rail($kind)
            lappend down [lindex $nets 2] $rail($kind)
        }
    }
    set up_nets($r) [lsort -unique $up]
    set down_nets($r) [lsort -unique $down]
}
set up_nets(-1) {}
set down_nets($row_count) {}

proc channel_height {c} {
    global up_nets down_nets track_pitch channel_edge
    set tracks [expr {[llength $up_nets([expr {$c - 1}])] + [llength $down_nets($c)]}]
    return [expr {$tracks * $track_pitch + 2 * $channel_edge}]
}

# ============================================================================
# Rows
# ============================================================================

cd $out
units microns
load $cell

set pins {}
set y [channel_height 0]
set channel_base(0) 0.0
set row_index 0

foreach row $rows {
    lassign $row row_name tokens
    set y0 $y
    set x 0.0
    set height 0.0
    set placed {}

    # generate and measure
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        set token [lindex $tokens $i]
        set dummy [expr {$token eq "-"}]
        set name [expr {$dummy ? [dummy_of $tokens $i] : $token}]
        lassign [unit_of $name] model w l nf nets
        set kind [kind_of $model]
        switch $kind {
            passive {
                if {[string match cap_mim* $model]} {
                    lassign [device_cell $model w $w l $l] def bbox
                    set nf 1
                    set span 0.0
                } else {
                    set nf [expr {int(ceil($l / $segment_max))}]
                    set l [grid [expr {double($l) / $nf}]]
                    lassign [device_cell $model w $w l $l guard 0] def bbox
                    set span [expr {($nf - 1) * $segment_step}]
                }
            }
            default {
                if {$dummy} {
                    set nf 1
                    set nets [lrepeat 4 $rail($kind)]
                }
                lassign [device_cell $model w $w l $l nf $nf guard 0 topc 1 botc 0] def bbox
                set span 0.0
            }
        }
        lassign $bbox bx1 by1 bx2 by2
        set bx2 [expr {$bx2 + $span}]
        set height [expr {max($height, $by2 - $by1)}]
        lappend placed [list $kind $model $w $l $nf $nets $def $bx1 $by1 $bx2 $by2]
    }
    set row_kind [lindex $placed 0 0]
    set tapped [expr {$row_kind ne "passive"}]
    set base [expr {$y0 + ($tapped ? $tap_height + 2 * $tap_space : 2 * $tap_space)}]

    # place and wire each unit
    foreach unit $placed {
        lassign $unit kind model w l nf nets def bx1 by1 bx2 by2
        set ox [grid [expr {$x - $bx1}]]
        set oy [grid [expr {$base - $by1}]]
        if {$kind eq "passive"} {
            lassign $nets end_a end_b
            if {[string match cap_mim* $model]} {
                place $def $ox $oy
                mim_unit $ox $oy $w $l $end_a $end_b
            } else {
                resistor_chain $def $ox $oy $l $nf $end_a $end_b
            }
            set gap $passive_gap
        } else {
            place $def $ox $oy
            lassign $nets drain gate src
            mos_unit $kind $w $l $nf $ox $oy $gate $drain $src
            set gap $unit_gap
        }
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
    set row_end [expr {$x - $unit_gap + 0.5}]
    set y [expr {$base + $height + ($tapped ? $tap_space + $tap_height : 2 * $tap_space)}]

    # taps along both edges, and the n-well over a p row
    if {$tapped} {
        set bottom_tap [expr {$y0 + $tap_height / 2}]
        set top_tap    [expr {$y - $tap_height / 2}]
        tap_strip $row_kind -2.4 $row_end $bottom_tap
        tap_strip $row_kind -2.4 $row_end $top_tap
        via1 -2.0 $bottom_tap
        via1 -2.0 $top_tap
        add_pin $rail($row_kind) -2.0 $bottom_tap m2 down
        add_pin $rail($row_kind) -2.0 $top_tap m2 up
        if {$row_kind eq "pfet"} {
            rect nwell -2.8 [expr {$y0 - 0.3}] [expr {$row_end + 0.4}] [expr {$y + 0.3}]
        }
    }

    incr row_index
    set channel_base($row_index) $y
    set y [expr {$y + [channel_height $row_index]}]
}

# ============================================================================
# Routing
# ============================================================================

proc track_y {channel direction net} {
    global up_nets down_nets channel_base track_pitch channel_edge
    set lower $up_nets([expr {$channel - 1}])
    if {$direction eq "up"} {
        set slot [lsearch -exact $lower $net]
    } else {
        set slot [expr {[llength $lower] + [lsearch -exact $down_nets($channel) $net]}]
    }
    return [grid [expr {$channel_base($channel) + $channel_edge + ($slot + 0.5) * $track_pitch}]]
}

# risers from the pins to their tracks
foreach pin $pins {
    lassign $pin net x y kind direction row
    set channel [expr {$direction eq "up" ? $row + 1 : $row}]
    set ty [track_y $channel $direction $net]
    if {$kind eq "m1"} { via1 $x $y }
    if {$kind eq "m4"} {
        rect metal4 [expr {$x - 0.22}] $y [expr {$x + 0.22}] $ty
        via3 $x $ty
    } else {
        rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $ty
        via2 $x $ty
    }
    set key "$channel $direction $net"
    if {![info exists reach($key)] || $x > $reach($key)} { set reach($key) $x }
    if {![info exists start($key)] || $x < $start($key)} { set start($key) $x }
    lappend net_tracks($net) $ty
}

# A net on more than one track gets a metal2 spine on the left; a net on
# one track keeps it short and is labelled there.
set net_order $ports
foreach net [lsort [array names net_tracks]] {
    if {$net ni $net_order} { lappend net_order $net }
}
set spine_x -4.0
foreach net $net_order {
    if {![info exists net_tracks($net)]} { error "port $net has no connection" }
    set net_tracks($net) [lsort -unique -real $net_tracks($net)]
    if {[llength $net_tracks($net)] > 1} {
        set spine($net) [grid $spine_x]
        set spine_x [expr {$spine_x - $spine_pitch}]
    }
}

set half [expr {$track_width / 2}]
foreach key [array names reach] {
    lassign $key channel direction net
    set ty [track_y $channel $direction $net]
    if {[info exists spine($net)]} {
        rect metal3 $spine($net) [expr {$ty - $half}] [expr {$reach($key) + 0.2}] [expr {$ty + $half}]
        via2 $spine($net) $ty
    } else {
        rect metal3 [expr {$start($key) - 0.2}] [expr {$ty - $half}] \
            [expr {$reach($key) + 0.2}] [expr {$ty + $half}]
        set label_at($net) [list $start($key) $ty metal3]
    }
}

set half [expr {$spine_width / 2}]
foreach net [array names spine] {
    set low  [lindex $net_tracks($net) 0]
    set high [lindex $net_tracks($net) end]
    rect metal2 [expr {$spine($net) - $half}] [expr {$low - $half}] \
        [expr {$spine($net) + $half}] [expr {$high + $half}]
    set label_at($net) [list $spine($net) $low metal2]
}

# ============================================================================
# Labels
# ============================================================================

set index 1
foreach net $net_order {
    lassign $label_at($net) lx ly layer
    square $layer $lx $ly 0.2
    label $net FreeSans 0.3 0 0 0 c $layer
    if {$net in $ports} {
        port make $index
        incr index
    }
}

# ============================================================================
# Output
# ============================================================================

select top cell
puts "whamult_core: [box width] x [box height] um"
save $cell
writeall force
gds write $cell.gds
quit -noprompt
