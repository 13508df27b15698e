# integrator1 layout

# Coordinates are Magic internal units (5 nm) throughout.
set root [file normalize [file join [file dirname [info script]] ..]]
set schematic $root/cells/integrator1.spice
set gds_out $root/build/gds/integrator1.gds
set work $root/build/layout_work/integrator1

# Start from an empty folder, because Magic loads stale .mag files silently,
# and drop the old GDS so that a failed run leaves none behind
file delete -force $work $gds_out
file mkdir $work [file dirname $gds_out]
cd $work
units internal
snap internal

set PITCH 96
set BAR 64
set ISLAND_GAP 240
set TIER_GAP 400
set WELL_GAP 600
set TRACK 80
set TRACK_PITCH 160
set LINE 76
set LINE_PITCH 140

proc note {text} { puts stdout "integrator1: $text"; flush stdout }
proc fail {text} { puts stderr "integrator1: $text"; flush stderr; exit 1 }

# Side of a differential net: p first, shared nets between, n last
proc side {net} {
    switch -- [string index $net end] {
        p { return 0 }
        n { return 2 }
    }
    return 1
}

proc by_side {nets} {
    set ranked {}
    foreach net $nets { lappend ranked [list [side $net] $net] }
    set out {}
    foreach item [lsort -integer -index 0 $ranked] { lappend out [lindex $item 1] }
    return $out
}

proc um {value} { return [expr {int(round($value * 200.0))}] }
proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

# Read the schematic
set devices [dict create]
set netuse [dict create]
set fh [open $schematic]
foreach line [split [read $fh] \n] {
    set line [string trim [lindex [split $line \$] 0]]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set words [regexp -all -inline {\S+} $line]
    set head [string tolower [lindex $words 0]]
    if {$head eq ".subckt"} {
        set ports [lrange $words 2 end]
        continue
    }
    if {[string index $head 0] ne "x"} continue
    set nets {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        } else {
            lappend nets $word
        }
    }
    set name [lindex $words 0]
    dict set devices $name [dict create model [lindex $nets end] \
        nets [lrange $nets 0 end-1] params $params]
    foreach net [lrange $nets 0 end-1] { dict lappend netuse $net $name }
}
close $fh
note "[dict size $devices] devices, ports $ports"

proc dev {name key} {
    global devices
    if {![dict exists $devices $name]} { fail "no device $name in the schematic" }
    set entry [dict get $devices $name]
    switch -- $key {
        model { return [dict get $entry model] }
        nets { return [dict get $entry nets] }
        default { return [dict get $entry params $key] }
    }
}

# Generated cells and their shapes
set cells [dict create]

proc mag_rects {path} {
    set fh [open $path]
    set layer ""
    set scaled 0
    set out [dict create]
    while {[gets $fh line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} { set scaled 1 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list $a $b $c $d]
        }
    }
    close $fh
    if {!$scaled} { fail "$path is not in internal units" }
    return $out
}

proc clusters {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set up($i) $i }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set ri $i
                while {$up($ri) != $ri} { set ri $up($ri) }
                set rj $j
                while {$up($rj) != $rj} { set rj $up($rj) }
                if {$ri != $rj} { set up($rj) $ri }
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set r $i
        while {$up($r) != $r} { set r $up($r) }
        set box [lindex $rects $i]
        if {[dict exists $boxes $r]} { set box [union [dict get $boxes $r] $box] }
        dict set boxes $r $box
    }
    return [dict values $boxes]
}

proc union {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [min $ax1 $bx1] [min $ay1 $by1] [max $ax2 $bx2] [max $ay2 $by2]]
}

proc bbox_of {rects} {
    set box ""
    foreach rect $rects { set box [union $box $rect] }
    return $box
}

proc area {box} {
    lassign $box x1 y1 x2 y2
    return [expr {wide($x2 - $x1) * ($y2 - $y1)}]
}

proc layers {shapes names} {
    set out {}
    foreach name $names {
        if {[dict exists $shapes $name]} { lappend out {*}[dict get $shapes $name] }
    }
    return $out
}

# Make one device cell with the kit's generator and read its shapes back
proc gen {device params} {
    global cells
    set key [list $device $params]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set full [magic::gencell_defaults $device sky130 $params]
    set full [sky130::${device}_check $full]
    set name [magic::gencell_makecell sky130::$device {*}$full]
    writeall force $name
    set shapes [mag_rects $name.mag]
    set all {}
    dict for {layer rects} $shapes {
        if {$layer ne "checkpaint"} { lappend all {*}$rects }
    }
    set info [dict create name $name shapes $shapes bbox [bbox_of $all]]

    # The guard ring's metal1 lies 0.03 um outside its li, and every other
    # metal1 piece sits well inside it
    set li [bbox_of [layers $shapes locali]]
    if {$li ne ""} {
        lassign $li x1 y1 x2 y2
        set ring [list [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] [expr {$y2 + 6}]]
        set inner {}
        foreach box [clusters [layers $shapes {metal1 viali}]] {
            lassign $box a b c d
            if {$a > $x1 + 50 && $c < $x2 - 50 && $b > $y1 + 50 && $d < $y2 - 50} { lappend inner $box }
        }
        dict set info ring $ring
        dict set info m1 $inner
    }
    dict set cells $key $info
    return $info
}

# Orientation transforms of a box placed at X Y
proc place_box {box orient X Y} {
    lassign $box x1 y1 x2 y2
    switch -- $orient {
        0 { return [list [expr {$X + $x1}] [expr {$Y + $y1}] [expr {$X + $x2}] [expr {$Y + $y2}]] }
        h { return [list [expr {$X - $x2}] [expr {$Y + $y1}] [expr {$X - $x1}] [expr {$Y + $y2}]] }
        270 { return [list [expr {$X - $y2}] [expr {$Y + $x1}] [expr {$X - $y1}] [expr {$Y + $x2}]] }
    }
    fail "orientation $orient"
}

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

proc largest {boxes} {
    set best ""
    foreach box $boxes {
        if {$best eq "" || [area $box] > [area $best]} { set best $box }
    }
    return $best
}

proc sort_x {boxes} { return [lsort -integer -index 0 $boxes] }

# A tier is a list of primitives in its own coordinates:
#   inst CELL ORIENT X Y, rect LAYER BOX, via TYPE X Y, bar NET Y XRIGHT [LAYER]
proc tier_bbox {prims} {
    set box ""
    foreach prim $prims {
        switch -- [lindex $prim 0] {
            inst {
                lassign $prim kind info orient X Y
                set box [union $box [place_box [dict get $info bbox] $orient $X $Y]]
            }
            rect { set box [union $box [lindex $prim 2]] }
        }
    }
    return $box
}

# MOS rows
# A finger token +DEV has the source on its left, -DEV the drain, and D is
# a dummy tied to the bulk; it must sit at an island edge. An island
# {fill DEV N} is N dummy fingers of DEV's size with every terminal on the bulk.
set fingers_drawn [dict create]

proc mos_fingers {tokens} {
    global fingers_drawn
    set ref ""
    foreach token $tokens {
        if {$token ne "D"} { set ref [string range $token 1 end]; break }
    }
    if {$ref eq ""} { fail "island $tokens has no device" }
    set model [dev $ref model]
    set per [expr {[dev $ref w] / [dev $ref nf]}]
    set bulk [lindex [dev $ref nets] 3]
    set fingers {}
    foreach token $tokens {
        if {$token eq "D"} {
            lappend fingers [list $bulk $bulk D]
            continue
        }
        set name [string range $token 1 end]
        lassign [dev $name nets] drain gate source body
        if {[dev $name model] ne $model || abs([dev $name w] / [dev $name nf] - $per) > 1e-6
                || [dev $name l] != [dev $ref l] || $body ne $bulk} {
            fail "$name does not match $ref in island $tokens"
        }
        dict incr fingers_drawn $name
        if {[string index $token 0] eq "+"} {
            lappend fingers [list $source $drain $gate]
        } else {
            lappend fingers [list $drain $source $gate]
        }
    }

    # Neighbouring fingers share their stripe, so its net must agree
    for {set k 1} {$k < [llength $fingers]} {incr k} {
        if {[lindex $fingers $k 0] ne [lindex $fingers [expr {$k - 1}] 1]} {
            fail "fingers $k and [expr {$k + 1}] of island $tokens disagree on their shared stripe"
        }
    }
    return [list $model $per [dev $ref l] $bulk $fingers]
}

proc mos_row {islands} {
    global PITCH BAR ISLAND_GAP
    set specs {}
    foreach island $islands {
        if {[lindex $island 0] eq "fill"} {
            lassign $island kind ref count
            set saved $::fingers_drawn
            lassign [mos_fingers [list +$ref]] model per l bulk
            set ::fingers_drawn $saved
            set fingers [lrepeat $count [list $bulk $bulk D]]
            lappend specs [list fill $model $per $l $bulk $fingers]
        } else {
            lappend specs [list active {*}[mos_fingers $island]]
        }
    }
    lassign [lindex $specs 0] kind model per l bulk
    set pmos [string match *pfet* $model]
    foreach spec $specs {
        if {[string match *pfet* [lindex $spec 1]] != $pmos} { fail "row mixes polarities" }
        if {abs([lindex $spec 2] - $per) > 1e-6} { fail "row mixes finger widths" }
    }

    # Sort the nets onto S/D and gate slots
    set sd_nets {}
    set gate_nets {}
    foreach spec $specs {
        lassign $spec kind model per l bulk fingers
        if {$kind eq "fill"} continue
        set stripes [list [lindex $fingers 0 0]]
        foreach finger $fingers { lappend stripes [lindex $finger 1] }
        set last [expr {[llength $stripes] - 1}]
        for {set k 0} {$k <= $last} {incr k} {
            set net [lindex $stripes $k]
            if {($k == 0 || $k == $last) && $net eq $bulk} continue
            if {$net ni $sd_nets} { lappend sd_nets $net }
        }
        foreach finger $fingers {
            set gate [lindex $finger 2]
            if {$gate ne "D" && $gate ni $gate_nets} { lappend gate_nets $gate }
        }
    }
    set gate_slot [dict create]
    set index 0
    foreach net $gate_nets {
        dict set gate_slot $net [list [expr {$index % 2 ? "bottom" : "top"}] [expr {$index / 2}]]
        incr index
    }
    set depth [max 1 [expr {([llength $gate_nets] + 1) / 2}]]

    # Size the guard ring for the gate slots, from a first cell drawn at the
    # defaults. The ring gets metal1 on its sides only, because with all four
    # the generator's mcon arrays collide at the corners (ct.2, m1.1).
    set base [dict create w $per l $l topc 1 botc 1 guard 1 \
        viagb 0 viagt 0 viagl 100 viagr 100]
    set probe [gen $model [dict merge $base [dict create nf [llength [lindex $specs 0 5]]]]]
    set ring [dict get $probe ring]
    set pad_top ""
    foreach box [dict get $probe m1] {
        if {[lindex $box 1] > 0} { set pad_top [lindex $box 1] }
    }
    set poly_top [lindex [bbox_of [layers [dict get $probe shapes] poly]] 3]
    set landing [expr {$pad_top + ($depth - 1) * $PITCH + $BAR}]
    set ring_mid [max [expr {[lindex $ring 3] - 23}] [expr {$landing + 60 + 23}]]
    dict set base set_y_to_guard [expr {($ring_mid - $poly_top) / 200.0}]

    set prims {}
    set bars [dict create]
    set cursor 0
    set rings {}
    set wells {}
    foreach spec $specs {
        lassign $spec kind model per l bulk fingers
        set nf [llength $fingers]
        set info [gen $model [dict merge $base [dict create nf $nf]]]
        set ring [dict get $info ring]
        set stripes {}
        set tops {}
        set bottoms {}
        foreach box [dict get $info m1] {
            lassign $box x1 y1 x2 y2
            if {$y1 < 0 && $y2 > 0} { lappend stripes $box } elseif {$y1 > 0} { lappend tops $box } else { lappend bottoms $box }
        }
        set stripes [sort_x $stripes]
        set tops [sort_x $tops]
        set bottoms [sort_x $bottoms]
        if {[llength $stripes] != $nf + 1 || [llength $tops] != $nf || [llength $bottoms] != $nf} {
            fail "unexpected terminals in [dict get $info name]"
        }
        set X [expr {$cursor - [lindex $ring 0]}]
        lappend prims [list inst $info 0 $X 0]
        set ring [place_box $ring 0 $X 0]
        lassign $ring rx1 ry1 rx2 ry2
        lappend rings $ring
        set cursor [expr {$rx2 + $ISLAND_GAP}]
        if {$pmos} {
            lappend wells [place_box [bbox_of [layers [dict get $info shapes] nwell]] 0 $X 0]
        }

        # Tie a dummy island to its ring as one piece of metal1
        if {$kind eq "fill"} {
            lappend prims [list rect metal1 $ring]
            continue
        }

        set nets [list [lindex $fingers 0 0]]
        foreach finger $fingers { lappend nets [lindex $finger 1] }
        for {set k 0} {$k <= $nf} {incr k} {
            lassign [place_box [lindex $stripes $k] 0 $X 0] sx1 sy1 sx2 sy2
            set net [lindex $nets $k]
            if {$k == 0 && $net eq $bulk} {
                lappend prims [list rect metal1 [list $rx1 $sy1 $sx2 $sy2]]
                continue
            }
            if {$k == $nf && $net eq $bulk} {
                lappend prims [list rect metal1 [list $sx1 $sy1 $rx2 $sy2]]
                continue
            }
            set cx [expr {($sx1 + $sx2) / 2}]
            lappend prims [list via via1 $cx [list sd $net]]
            dict lappend bars [list sd $net] $cx
        }
        for {set k 0} {$k < $nf} {incr k} {
            lassign [lindex $fingers $k] left right gate
            lassign [place_box [lindex $tops $k] 0 $X 0] px1 py1 px2 py2
            if {$gate eq "D"} {
                if {$k == 0} {
                    lappend prims [list rect metal1 [list $rx1 $py1 $px2 $py2]]
                } elseif {$k == $nf - 1} {
                    lappend prims [list rect metal1 [list $px1 $py1 $rx2 $py2]]
                } else {
                    fail "dummy finger inside an island"
                }
                continue
            }
            lassign [dict get $gate_slot $gate] side slot
            set cx [expr {($px1 + $px2) / 2}]
            if {$side eq "top"} {
                set y1 [expr {$py1 + $slot * $PITCH}]
                lappend prims [list rect metal1 [list $px1 $py1 $px2 [expr {$y1 + $BAR}]]]
            } else {
                lassign [place_box [lindex $bottoms $k] 0 $X 0] px1 py1 px2 py2
                set y1 [expr {$py2 - $slot * $PITCH - $BAR}]
                lappend prims [list rect metal1 [list $px1 $y1 $px2 $py2]]
            }
            set y [expr {$y1 + $BAR / 2}]
            lappend prims [list via via1 $cx $y]
            dict lappend bars [list gate $gate $y] $cx
        }
    }

    # Place the S/D slots inside the diffusion, with a shared net between p and n
    set sd_nets [by_side $sd_nets]
    set count [llength $sd_nets]
    set span [expr {$count * $BAR + ($count - 1) * ($PITCH - $BAR)}]
    if {$span > [um $per]} { fail "$count S/D nets do not fit a [format %.2f $per] um finger" }
    set sd_y [dict create]
    set y [expr {-$span / 2 + $BAR / 2}]
    foreach net $sd_nets {
        dict set sd_y $net $y
        incr y $PITCH
    }
    set resolved {}
    foreach prim $prims {
        if {[lindex $prim 0] eq "via" && [llength [lindex $prim 3]] == 2} {
            set prim [lreplace $prim 3 3 [dict get $sd_y [lindex $prim 3 1]]]
        }
        lappend resolved $prim
    }
    set prims $resolved
    dict for {key xs} $bars {
        set right [expr {[tcl::mathfunc::max {*}$xs] + $BAR / 2}]
        if {[lindex $key 0] eq "sd"} {
            lappend prims [list bar [lindex $key 1] [dict get $sd_y [lindex $key 1]] $right]
        } else {
            lappend prims [list bar [lindex $key 1] [lindex $key 2] $right]
        }
    }

    # Join the rings, fill the well across the gaps, and bring the bulk out
    for {set i 1} {$i < [llength $rings]} {incr i} {
        lassign [lindex $rings [expr {$i - 1}]] ax1 ay1 ax2 ay2
        lassign [lindex $rings $i] bx1 by1 bx2 by2
        lappend prims [list rect metal1 [list [expr {$ax2 - 46}] -23 [expr {$bx1 + 46}] 23]]
    }
    if {$pmos} { lappend prims [list rect nwell [bbox_of $wells]] }
    lassign [lindex $rings 0] rx1 ry1 rx2 ry2
    set bx [expr {$rx1 + 23}]
    set by [expr {$ry2 - 23}]
    lappend prims [list via via1 $bx $by]
    lappend prims [list bar $bulk $by [expr {$bx + $BAR / 2}]]
    return $prims
}

# A net leaves a group of devices when anything else uses it
proc leaves {net members} {
    global netuse ports
    foreach user [dict get $netuse $net] { if {$user ni $members} { return 1 } }
    return [expr {$net in $ports}]
}

# Resistor arrays
# The generator's strips are turned to run left to right, strip 0 at the
# bottom. +DEV has its first terminal on the left, D is a dummy strip.
set strips_drawn [dict create]

proc res_array {tokens} {
    global ports netuse strips_drawn TRACK TRACK_PITCH PITCH BAR
    set ref ""
    foreach token $tokens {
        if {$token ne "D"} { set ref [string range $token 1 end]; break }
    }
    set w [dev $ref w]
    set l [dev $ref l]
    set bulk [lindex [dev $ref nets] 2]
    set size [string map {. p} [format %.2f $w]]
    if {$size ni {0p35 0p69 1p41 2p85 5p73}} { fail "$ref: res_high_po has no $w um width" }
    set members {}
    set strips {}
    foreach token $tokens {
        if {$token eq "D"} {
            lappend strips [list $bulk $bulk]
            continue
        }
        set name [string range $token 1 end]
        if {[dev $name w] != $w || [dev $name l] != $l} { fail "$name does not match $ref" }
        lappend members $name
        dict incr strips_drawn $name
        lassign [dev $name nets] first second
        if {[string index $token 0] eq "+"} {
            lappend strips [list $first $second]
        } else {
            lappend strips [list $second $first]
        }
    }
    # Metal1 on the strip ends' sides of the ring only, as for the MOS rings
    set info [gen sky130_fd_pr__res_high_po_$size [dict create w $w l $l nx [llength $strips] \
        guard 1 viagb 100 viagt 100 viagl 0 viagr 0]]
    set ring [dict get $info ring]
    set lefts {}
    set rights {}
    foreach box [dict get $info m1] {
        if {[lindex $box 1] > 0} { lappend lefts $box } else { lappend rights $box }
    }
    set lefts [sort_x $lefts]
    set rights [sort_x $rights]
    set ring [place_box $ring 270 0 0]
    lassign $ring rx1 ry1 rx2 ry2
    set prims [list [list inst $info 270 0 0]]

    # Collect the nets at each end
    set ends [dict create]
    foreach strip $strips {
        dict lappend ends left [lindex $strip 0]
        dict lappend ends right [lindex $strip 1]
    }

    set tracks [dict create left {} right {}]
    set spans [dict create]
    set returns 0
    for {set k 0} {$k < [llength $strips]} {incr k} {
        foreach side {left right} box [list [lindex $lefts $k] [lindex $rights $k]] net [lindex $strips $k] {
            lassign [place_box $box 270 0 0] cx1 cy1 cx2 cy2
            set cy [expr {($cy1 + $cy2) / 2}]
            set other [expr {$side eq "left" ? "right" : "left"}]
            if {$net eq $bulk} {
                if {$side eq "left"} {
                    lappend prims [list rect metal1 [list $rx1 $cy1 [expr {$cx1 + 20}] $cy2]]
                } else {
                    lappend prims [list rect metal1 [list [expr {$cx2 - 20}] $cy1 $rx2 $cy2]]
                }
                continue
            }
            set outside [expr {[leaves $net $members] || $net in [dict get $ends $other]}]
            if {$side eq "left"} {
                set vx [expr {$cx1 + 40}]
            } else {
                set vx [expr {$cx2 - 40}]
            }
            lappend prims [list via via1 $vx $cy]
            if {$side eq "left" && $outside} {
                lappend prims [list bar $net $cy [expr {$vx + $BAR / 2}]]
                continue
            }
            if {!$outside && [llength [lsearch -all [dict get $ends $side] $net]] < 2} {
                fail "$net ends at one strip only"
            }
            set list [dict get $tracks $side]
            if {$net ni $list} {
                dict lappend tracks $side $net
                set list [dict get $tracks $side]
            }
            set index [lsearch $list $net]
            if {$side eq "left"} {
                set tx [expr {$rx1 - 200 - $index * $TRACK_PITCH}]
                lappend prims [list rect metal2 [list [expr {$tx - 37}] [expr {$cy - 32}] [expr {$vx + 32}] [expr {$cy + 32}]]]
            } else {
                set tx [expr {$rx2 + 200 + $index * $TRACK_PITCH}]
                lappend prims [list rect metal2 [list [expr {$vx - 32}] [expr {$cy - 32}] [expr {$tx + 37}] [expr {$cy + 32}]]]
            }
            lappend prims [list via via2 $tx $cy]
            set key [list $side $net]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] x lo hi
                dict set spans $key [list $tx [min $lo $cy] [max $hi $cy]]
            } else {
                dict set spans $key [list $tx $cy $cy]
            }
            if {$side eq "right" && $outside && ![dict exists $spans [list return $net]]} {
                set ry [expr {$ry2 + 200 + $returns * $PITCH}]
                incr returns
                dict set spans [list return $net] $ry
                lappend prims [list via via2 $tx $ry]
                lappend prims [list bar $net $ry [expr {$tx + 37}]]
            }
        }
    }
    dict for {key value} $spans {
        lassign $key side net
        if {$side eq "return"} continue
        lassign $value tx lo hi
        if {[dict exists $spans [list return $net]] && $side eq "right"} {
            set hi [max $hi [dict get $spans [list return $net]]]
        }
        lappend prims [list rect metal3 [list [expr {$tx - $TRACK / 2}] [expr {$lo - 40}] [expr {$tx + $TRACK / 2}] [expr {$hi + 40}]]]
    }

    # Bring the ring out to the bulk
    set bx [expr {$rx1 + 23}]
    set by [expr {$ry1 + 23}]
    lappend prims [list via via1 $bx $by]
    lappend prims [list bar $bulk $by [expr {$bx + $BAR / 2}]]
    return $prims
}

# MIM capacitor rows
# Each unit is bottom-aligned at y = 0 and its two terminals come down in
# metal3 to metal4 lines below the row. The lines cross the MOS rows on their
# way to the trunks, where nothing else uses metal4.
proc cap_row {units} {
    global LINE LINE_PITCH
    set prims {}
    set cursor 0
    set lines {}
    set drops {}
    foreach unit $units {
        lassign $unit name orient
        set info [gen sky130_fd_pr__cap_mim_m3_1 [dict create w [dev $name w] l [dev $name l]]]
        set shapes [dict get $info shapes]
        set plate [bbox_of [layers $shapes {metal3 via3}]]
        set capm [bbox_of [layers $shapes {mimcap mimcapcontact}]]
        set metal4 [clusters [layers $shapes {metal4 mimcapcontact via3}]]
        set top [largest $metal4]
        foreach box $metal4 { if {$box ne $top} { set strip $box } }
        lassign [place_box $plate $orient 0 0] px1 py1 px2 py2
        set X [expr {$cursor - $px1}]
        set Y [expr {-$py1}]
        lappend prims [list inst $info $orient $X $Y]
        set cursor [expr {$px2 + $X + 400}]

        # Keep the top plate's metal3 1.34 um clear of the cap (capm.11)
        lassign $capm cx1 cy1 cx2 cy2
        set v3y [expr {$cy1 - 310}]
        set tab [list [expr {$cx1 + 100}] [expr {$v3y - 38}] [expr {$cx1 + 220}] [expr {[lindex $top 1] + 40}]]
        set tab [place_box $tab $orient $X $Y]
        lappend prims [list rect metal4 $tab]
        lassign [center $tab] tx
        set vy [expr {$v3y + $Y}]
        lappend prims [list via via3 $tx $vy]
        lassign [dev $name nets] upper lower
        lappend drops [list $upper $tx [expr {$vy + 38}]]
        lassign [place_box $strip $orient $X $Y] sx1 sy1 sx2 sy2
        lappend drops [list $lower [expr {($sx1 + $sx2) / 2}] [expr {$py1 + $Y + 20}] $sx1 $sx2]
        foreach net [list $upper $lower] { if {$net ni $lines} { lappend lines $net } }
    }
    # Order the lines as a mirror, p nets outermost, so that no p line runs beside an n line
    set sorted [by_side $lines]
    set lines {}
    foreach net $sorted { if {[side $net] == 0} { set lines [linsert $lines 0 $net] } }
    foreach net $sorted { if {[side $net] != 0} { lappend lines $net } }
    set first [expr {[lindex $capm 1] - [lindex $plate 1] - 310 - 38 - 60 - $LINE / 2}]
    set reach [dict create]
    foreach drop $drops {
        lassign $drop net x top sx1 sx2
        set y [expr {$first - [lsearch $lines $net] * $LINE_PITCH}]
        if {$sx1 eq ""} {
            set sx1 [expr {$x - 40}]
            set sx2 [expr {$x + 40}]
        }
        lappend prims [list rect metal3 [list $sx1 [expr {$y - 38}] $sx2 $top]]
        lappend prims [list via via3 $x $y]
        dict lappend reach $net $x
    }
    foreach net $lines {
        set y [expr {$first - [lsearch $lines $net] * $LINE_PITCH}]
        lappend prims [list bar $net $y [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 38}] metal4]
    }
    set bottom [expr {$first - ([llength $lines] - 1) * $LINE_PITCH - $LINE / 2 - 300}]
    lappend prims [list rect comment [list 0 $bottom 1 $bottom]]
    return $prims
}

# Finger orders
proc abba {a b pairs} {
    set out {}
    for {set i 0} {$i < $pairs} {incr i} {
        if {$i % 2 == 0} { lappend out $a $b } else { lappend out $b $a }
    }
    return $out
}

proc pairs {names} {
    set out {}
    foreach name $names { lappend out +$name -$name }
    return $out
}

proc half {name} { return [expr {int(round([dev $name nf])) / 2}] }

# Spread the pairs of b evenly and symmetrically among those of a
proc spread {a na b nb} {
    set total [expr {$na + $nb}]
    set out [lrepeat $total $a]
    for {set i 0} {$i < $nb} {incr i} {
        set k [expr {int(floor(($i + 0.5) * $total / double($nb)))}]
        if {$i >= $nb / 2.0} { set k [expr {$total - 1 - int(floor(($nb - 1 - $i + 0.5) * $total / double($nb)))}] }
        lset out $k $b
    }
    return $out
}

# Group consecutive equal pairs into islands, for loads whose sources differ
proc islands_of {order} {
    set out {}
    set current {}
    set last ""
    foreach name $order {
        if {$name ne $last && $current ne {}} {
            lappend out $current
            set current {}
        }
        lappend current +$name -$name
        set last $name
    }
    lappend out $current
    return $out
}

# Floorplan, bottom to top: each tier is {alignment gap-below well-group primitives}.
# Resistors are left-aligned, MOS rows centred on one axis, capacitors in a
# column of their own on the right above the resistors.
note "planning tiers"
set tiers {}

# Rin and Rdac, interdigitated and mirrored about the array centre
set order {}
foreach segment {1 2 3 4} {
    set group {}
    foreach chain {XRinp XRinn XRdacp XRdacn} {
        lappend group [expr {$segment % 2 ? "+" : "-"}]$chain$segment
    }
    if {$segment % 2 == 0} { set group [lreverse $group] }
    lappend order {*}$group
}
lappend tiers [list left $TIER_GAP "" [res_array [list D {*}$order D]]]
lappend tiers [list left $TIER_GAP "" [res_array {+XRsp1 +XRsn1 -XRsp2 -XRsn2 +XRsp3 +XRsn3 -XRsp4 -XRsn4}]]
lappend tiers [list left $TIER_GAP "" [res_array {+XRcp +XRnf +XR12 +XRcn}]]
lappend tiers [list left $TIER_GAP "" [res_array {+XRfp +XRfn}]]
lappend tiers [list left $TIER_GAP "" [res_array {+XRzn +XRzp}]]

# First-stage loads in two rows, ABBAAB over BAABBA, then the other NMOS
set loads [expr {[half XM3fp] / 2}]
foreach first {XM3fp XM3fn} second {XM3fn XM3fp} {
    set row [islands_of [abba $first $second $loads]]
    lappend tiers [list centre $TIER_GAP "" [mos_row [list {fill XM3fp 1} {*}$row {fill XM3fp 1}]]]
}
lappend tiers [list centre $TIER_GAP "" [mos_row {{fill XM3cp 1} {+XM3cp} {-XM3cn} {fill XM3cp 1}}]]
lappend tiers [list centre $TIER_GAP "" [mos_row [list {-XMnd} [pairs [lrepeat [half XM9] XM9]] {-XM12}]]]
lappend tiers [list centre $TIER_GAP "" [mos_row [list [pairs [lrepeat [half XMnf] XMnf]]]]]
lappend tiers [list centre $TIER_GAP "" [mos_row {{-XM8a +XM8b}}]]
lappend tiers [list centre $TIER_GAP "" [mos_row [list [list D {*}[pairs [abba XM6n XM6p [half XM6n]]] D]]]]

# PMOS on vdd
lappend tiers [list centre $WELL_GAP "" [mos_row {{-XM10a +XM10b} {+XM11}}]]
set bias [pairs [spread XM5 [half XM5] XMb0 [half XMb0]]]
lappend tiers [list centre $TIER_GAP "" [mos_row [list [list -XMbn {*}$bias +XMbf] \
    [list D {*}[pairs [abba XM7n XM7p [half XM7n]]] D]]]]

# Input pair in its own well: ABBA over BAAB, between rows of dummies
set quarter [expr {[half XM1p] / 2}]
set row_a [list D {*}[pairs [abba XM1p XM1n $quarter]] D]
set row_b [list D {*}[pairs [abba XM1n XM1p $quarter]] D]
set width [llength $row_a]
lappend tiers [list centre $WELL_GAP pair [mos_row [list [list fill XM1p $width]]]]
lappend tiers [list centre $TIER_GAP pair [mos_row [list $row_a]]]
lappend tiers [list centre $TIER_GAP pair [mos_row [list $row_b]]]
lappend tiers [list centre $TIER_GAP pair [mos_row [list [list fill XM1p $width]]]]

# C1 as a checkerboard of two rows, then the Miller and sensing caps mirrored
# about their centre, in a column beside the MOS rows
set row0 {}
set row1 {}
for {set i 0} {$i < 6} {incr i} {
    set unit [expr {$i / 2 + 1 + ($i % 2) * 3}]
    if {$i % 2 == 0} {
        lappend row0 [list XC1p$unit 0]
        lappend row1 [list XC1n$unit 0]
    } else {
        lappend row0 [list XC1n$unit 0]
        lappend row1 [list XC1p$unit 0]
    }
}
lappend tiers [list side $TIER_GAP "" [cap_row $row0]]
lappend tiers [list side $TIER_GAP "" [cap_row $row1]]
lappend tiers [list side $TIER_GAP "" [cap_row {{XCsp 0} {XCcn 0} {XCcp h} {XCsn h}}]]

# Check that every device was drawn with its schematic finger count
dict for {name entry} $devices {
    set model [dict get $entry model]
    if {[string match *fet* $model]} {
        set want [expr {int(round([dev $name nf]))}]
        set got [expr {[dict exists $fingers_drawn $name] ? [dict get $fingers_drawn $name] : 0}]
        if {$got != $want} { fail "$name has $got fingers drawn, nf=$want" }
    } elseif {[string match *res* $model]} {
        if {![dict exists $strips_drawn $name]} { fail "$name is not drawn" }
    }
}

# Stack the tiers
set widest 0
set sides {}
foreach tier $tiers {
    lassign $tier align gap group prims
    lassign [tier_bbox $prims] x1 y1 x2 y2
    if {$align eq "centre"} { set widest [max $widest [expr {$x2 - $x1}]] }
    if {$align eq "side"} { lappend sides [expr {$x2 - $x1}] }
}
set axis [expr {$widest / 2}]
set side_x [expr {$widest + 1000}]
set side_centre [expr {$side_x + [tcl::mathfunc::max {*}$sides] / 2}]
set y 0
set side_y ""
set placed {}
set group_wells [dict create]
foreach tier $tiers {
    lassign $tier align gap group prims
    lassign [tier_bbox $prims] x1 y1 x2 y2
    if {$placed eq ""} { set gap 0 }
    switch -- $align {
        left { set dx [expr {-$x1}] }
        centre { set dx [expr {$axis - ($x1 + $x2) / 2}] }
        side { set dx [expr {$side_centre - ($x1 + $x2) / 2}] }
    }
    if {$align eq "side"} {
        if {$side_y eq ""} { set side_y $resistor_top }
        set dy [expr {$side_y + $gap - $y1}]
        set side_y [expr {$y2 + $dy}]
    } else {
        set dy [expr {$y + $gap - $y1}]
        set y [expr {$y2 + $dy}]
        if {$align eq "left"} { set resistor_top $y }
    }
    lappend placed [list $dx $dy $prims]
    if {$group ne ""} {
        foreach prim $prims {
            if {[lindex $prim 0] eq "rect" && [lindex $prim 1] eq "nwell"} {
                lassign [lindex $prim 2] a b c d
                dict lappend group_wells $group [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
            }
        }
    }
}

note "drawing"
load integrator1
box values 0 0 0 0

proc draw_rect {layer box} {
    lassign $box x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via with its pads: via1 0.26, via2 0.28, via3 0.32, metal 0.03 past on every side
# except via2's metal2, which goes 0.045 past in x only (the bar covers y)
proc draw_via {type x y} {
    switch -- $type {
        via1 { set half 26; set pads {metal1 32 32 metal2 32 32} }
        via2 { set half 28; set pads {metal2 37 32 metal3 34 34} }
        via3 { set half 32; set pads {metal3 38 38 metal4 38 38} }
    }
    foreach {layer px py} $pads {
        draw_rect $layer [list [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]]
    }
    return [list $type [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

# One well under the whole input pair group
dict for {group boxes} $group_wells { draw_rect nwell [bbox_of $boxes] }

set vias {}
set bars {}
foreach item $placed {
    lassign $item dx dy prims
    foreach prim $prims {
        switch -- [lindex $prim 0] {
            inst {
                lassign $prim kind info orient X Y
                box values 0 0 0 0
                getcell [dict get $info name] $orient child 0 0 parent [expr {$X + $dx}] [expr {$Y + $dy}]
            }
            rect {
                lassign $prim kind layer box
                if {$layer eq "comment"} continue
                lassign $box x1 y1 x2 y2
                draw_rect $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
            via {
                lassign $prim kind type x y
                lappend vias [list $type [expr {$x + $dx}] [expr {$y + $dy}]]
            }
            bar {
                lassign $prim kind net y right layer
                if {$layer eq ""} { set layer metal2 }
                lappend bars [list $net [expr {$y + $dy}] [expr {$right + $dx}] $layer]
            }
        }
    }
}

# Check that bars of different nets keep their spacing on each layer
foreach layer {metal2 metal4} room {92 136} {
    set sorted {}
    foreach bar $bars { if {[lindex $bar 3] eq $layer} { lappend sorted $bar } }
    set sorted [lsort -integer -index 1 $sorted]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] net_a y_a
        lassign [lindex $sorted $i] net_b y_b
        if {$net_a ne $net_b && $y_b - $y_a < $room} { fail "$layer bars $net_a and $net_b at y $y_a and $y_b collide" }
    }
}

# Trunks in the channel on the left, p and n nets apart
set trunk_nets $ports
foreach bar $bars {
    set net [lindex $bar 0]
    if {$net ni $trunk_nets} { lappend trunk_nets $net }
}
set trunk_nets [by_side $trunk_nets]
set bottom -600
set x -400
set trunk_x [dict create]
foreach net $trunk_nets {
    set width [expr {$net in {vdd vss} ? 200 : $TRACK}]
    set x [expr {$x - $width / 2}]
    dict set trunk_x $net [list $x $width]
    set x [expr {$x - $width / 2 - 100}]
}
foreach bar $bars {
    lassign $bar net y right layer
    lassign [dict get $trunk_x $net] tx
    if {$layer eq "metal2"} {
        draw_rect metal2 [list [expr {$tx - 37}] [expr {$y - 32}] $right [expr {$y + 32}]]
        lappend vias [list via2 $tx $y]
    } else {
        draw_rect metal4 [list [expr {$tx - 38}] [expr {$y - $LINE / 2}] $right [expr {$y + $LINE / 2}]]
        lappend vias [list via3 $tx $y]
    }
}
foreach net $trunk_nets {
    lassign [dict get $trunk_x $net] tx width
    set ys {}
    foreach bar $bars { if {[lindex $bar 0] eq $net} { lappend ys [lindex $bar 1] } }
    if {$ys eq {}} { fail "port $net has no connection" }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 40}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 40}]
    if {$net in $ports} { set lo $bottom }
    draw_rect metal3 [list [expr {$tx - $width / 2}] $lo [expr {$tx + $width / 2}] $hi]
    dict set trunk_x $net [list $tx $width $lo]
}

# Cuts last, so that no later paint covers them
foreach via $vias {
    lassign $via type x y
    lassign [draw_via $type $x $y] layer box
    draw_rect $layer $box
}

# Ports at the bottom edge in the schematic's order, then the internal labels
set index 1
foreach net $ports {
    lassign [dict get $trunk_x $net] tx width lo
    box values [expr {$tx - $width / 2}] $lo [expr {$tx + $width / 2}] [expr {$lo + 100}]
    label $net c metal3
    port make $index
    incr index
}
foreach net {vgp vgn tail dp dn vcms cmc nb nbf cs ea eb} {
    if {![dict exists $trunk_x $net]} { fail "no trunk for $net" }
    lassign [dict get $trunk_x $net] tx width lo
    box values [expr {$tx - $width / 2}] $lo [expr {$tx + $width / 2}] [expr {$lo + 80}]
    label $net c metal3
}

# Write the cell
cellname delete (UNNAMED)
select top cell
lassign [box values] x1 y1 x2 y2
note [format "cell %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
writeall force
gds write $gds_out
note "wrote $gds_out"
quit -noprompt
