# Integrator layout procedures

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic $root/cells/$cell.spice
set gds_out $root/build/gds/$cell.gds
set work $root/build/layout_work/$cell

# Start from an empty folder, because Magic loads stale .mag files silently,
# and drop the old GDS so that a failed run leaves none behind
file delete -force $work $gds_out
file mkdir $work [file dirname $gds_out]
cd $work
units internal
snap internal

# Work in Magic internal units (5 nm), with the mirror axis at x = 0
set PITCH 96
set BAR 64
set LINE 80
set ISLAND_GAP 240
set TRACK 80
set TRACK_PITCH 160

proc note {text} { puts stdout "$::cell: $text"; flush stdout }
proc fail {text} { puts stderr "$::cell: $text"; flush stderr; exit 1 }
proc um {value} { return [expr {int(round($value * 200.0))}] }
proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }
proc middle {a b} { expr {($a + $b) / 2} }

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
        if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set params [string tolower $key] $value } else { lappend nets $word }
    }
    dict set devices [lindex $words 0] [dict create model [lindex $nets end] nets [lrange $nets 0 end-1] params $params]
    foreach net [lrange $nets 0 end-1] { dict lappend netuse $net [lindex $words 0] }
}
close $fh
note "[dict size $devices] devices, ports $ports"

proc dev {name key} {
    global devices
    if {![dict exists $devices $name]} { fail "no device $name in the schematic" }
    set entry [dict get $devices $name]
    if {$key in {model nets}} { return [dict get $entry $key] }
    return [dict get $entry params $key]
}

# Tell whether a net leaves a group of devices
proc leaves {net members} {
    global netuse ports
    foreach user [dict get $netuse $net] { if {$user ni $members} { return 1 } }
    return [expr {$net in $ports}]
}

# Find a net's differential twin (dp and dn, rinp2 and rinn2)
proc twin {net} {
    if {[regexp {^(.*)([pn])(\d*)$} $net -> stem side index]} {
        set other $stem[string map {p n n p} $side]$index
        if {[dict exists $::netuse $other]} { return $other }
    }
    return $net
}

# Order nets as a mirror: p nets, shared nets, then the n twins reversed
proc mirrored {nets} {
    set top {}
    set middle {}
    set bottom {}
    foreach net $nets {
        set other [twin $net]
        if {$other eq $net} {
            lappend middle $net
        } elseif {[regexp {p\d*$} $net]} {
            lappend top $net
            if {$other in $nets} { set bottom [linsert $bottom 0 $other] }
        } elseif {$other ni $nets} {
            set bottom [linsert $bottom 0 $net]
        }
    }
    return [concat $top $middle $bottom]
}

# Bound and grow boxes
proc bbox_of {rects} {
    set rects [lsearch -all -inline -not $rects {}]
    if {$rects eq ""} { return "" }
    return [lmap k {0 1 2 3} f {min min max max} { tcl::mathfunc::$f {*}[lmap rect $rects { lindex $rect $k }] }]
}

proc grow {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

proc clusters {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set up($i) $i }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                for {set ri $i} {$up($ri) != $ri} {set ri $up($ri)} {}
                for {set rj $j} {$up($rj) != $rj} {set rj $up($rj)} {}
                if {$ri != $rj} { set up($rj) $ri }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        for {set r $i} {$up($r) != $r} {set r $up($r)} {}
        dict lappend groups $r [lindex $rects $i]
    }
    return [lmap {root group} $groups { bbox_of $group }]
}

proc layers {shapes names} {
    set out {}
    foreach name $names {
        if {[dict exists $shapes $name]} { lappend out {*}[dict get $shapes $name] }
    }
    return $out
}

# Make one device cell with the kit's generator and read its shapes back
set cells [dict create]
proc gen {device params} {
    global cells
    set key [list $device $params]
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set full [sky130::${device}_check [magic::gencell_defaults $device sky130 $params]]
    set name [magic::gencell_makecell sky130::$device {*}$full]
    writeall force $name
    set fh [open $name.mag]
    set shapes [dict create]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { dict lappend shapes $layer [list $a $b $c $d] }
    }
    close $fh
    set info [dict create name $name shapes $shapes bbox [bbox_of [layers $shapes [lsearch -all -inline -not [dict keys $shapes] checkpaint]]]]

    # Find the ring, whose metal1 lies 0.03 um outside its li; every other
    # metal1 piece sits well inside it
    set li [bbox_of [layers $shapes locali]]
    if {$li ne ""} {
        lassign $li x1 y1 x2 y2
        set inner {}
        foreach box [clusters [layers $shapes {metal1 viali}]] {
            lassign $box a b c d
            if {$a > $x1 + 50 && $c < $x2 - 50 && $b > $y1 + 50 && $d < $y2 - 50} { lappend inner $box }
        }
        dict set info ring [grow $li 6]
        dict set info m1 $inner
    }
    dict set cells $key $info
    return $info
}

# Transform a box placed at X Y
proc place_box {box orient X Y} {
    lassign $box x1 y1 x2 y2
    switch -- $orient {
        0 { return [list [expr {$X + $x1}] [expr {$Y + $y1}] [expr {$X + $x2}] [expr {$Y + $y2}]] }
        h { return [list [expr {$X - $x2}] [expr {$Y + $y1}] [expr {$X - $x1}] [expr {$Y + $y2}]] }
        270 { return [list [expr {$X - $y2}] [expr {$Y + $x1}] [expr {$X - $y1}] [expr {$Y + $x2}]] }
    }
    fail "orientation $orient"
}

# Bound a block, a list of primitives in its own coordinates: inst CELL
# ORIENT X Y, rect LAYER BOX, via TYPE X Y, label NET X Y LAYER, and bar NET
# Y X1 X2 LAYER, a horizontal wire later carried on to its net's trunks
proc block_bbox {prims} {
    set box ""
    foreach prim $prims {
        switch -- [lindex $prim 0] {
            inst {
                lassign $prim kind info orient X Y
                set box [bbox_of [list $box [place_box [dict get $info bbox] $orient $X $Y]]]
            }
            rect { set box [bbox_of [list $box [lindex $prim 2]]] }
        }
    }
    return $box
}

proc size {prims} {
    lassign [block_bbox $prims] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place a block with its lower-left corner at X Y, or its mirror image
# across the axis, and return the box from X Y
set drawn {}
proc put {prims X Y {flip 0}} {
    global drawn
    lassign [block_bbox $prims] x1 y1 x2 y2
    set dx [expr {$flip ? $x1 - $X : $X - $x1}]
    set dy [expr {$Y - $y1}]
    set sign [expr {$flip ? -1 : 1}]
    foreach prim $prims {
        lassign $prim kind
        switch -- $kind {
            inst {
                lassign $prim kind info orient px py
                if {$flip} { set orient [dict get {0 h h 0} $orient] }
                lappend drawn [list inst $info $orient [expr {$sign * $px + $dx}] [expr {$py + $dy}]]
            }
            rect {
                lassign $prim kind layer box
                lassign $box bx1 by1 bx2 by2
                if {$flip} { lassign [list [expr {-$bx2}] [expr {-$bx1}]] bx1 bx2 }
                lappend drawn [list rect $layer [list [expr {$bx1 + $dx}] [expr {$by1 + $dy}] [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]]
            }
            via - label {
                lassign $prim kind what px py layer
                lappend drawn [list $kind $what [expr {$sign * $px + $dx}] [expr {$py + $dy}] {*}[expr {$kind eq "label" ? $layer : ""}]]
            }
            bar {
                lassign $prim kind net py bx1 bx2 layer
                if {$flip} { lassign [list [expr {-$bx2}] [expr {-$bx1}]] bx1 bx2 }
                lappend drawn [list bar $net [expr {$py + $dy}] [expr {$bx1 + $dx}] [expr {$bx2 + $dx}] $layer]
            }
        }
    }
    return [list $X $Y [expr {$X + $x2 - $x1}] [expr {$Y + $y2 - $y1}]]
}

proc centre {prims Y} { return [put $prims [expr {-[lindex [size $prims] 0] / 2}] $Y] }

# Check an island's fingers
# A finger token +DEV has the source on its left, -DEV the drain, and D is a
# dummy tied to the bulk at an island edge. An island {fill DEV N} is N
# dummy fingers of DEV's size with every terminal on the bulk.
set fingers_drawn [dict create]

proc mos_fingers {tokens {ref ""}} {
    global fingers_drawn
    if {$ref eq ""} { set ref [string range [lindex $tokens [lsearch -not $tokens D]] 1 end] }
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
        if {[dev $name model] ne [dev $ref model] || abs([dev $name w] / [dev $name nf] - $per) > 1e-6
                || [dev $name l] != [dev $ref l] || $body ne $bulk} {
            fail "$name does not match $ref in island $tokens"
        }
        dict incr fingers_drawn $name
        lappend fingers [expr {[string index $token 0] eq "+" ? [list $source $drain $gate] : [list $drain $source $gate]}]
    }

    # Neighbouring fingers share their stripe, so its net must agree
    for {set k 1} {$k < [llength $fingers]} {incr k} {
        if {[lindex $fingers $k 0] ne [lindex $fingers [expr {$k - 1}] 1]} {
            fail "fingers $k and [expr {$k + 1}] of island $tokens disagree on their shared stripe"
        }
    }
    return [list [dev $ref model] $per [dev $ref l] $bulk $fingers]
}

# Draw a MOS row of islands
# S/D nets get tracks over the diffusion and gate nets slots above and below
# it: p nets above, their n twins mirrored below, shared nets between or,
# for gates, on both sides. BOTH puts every gate on both sides, so that the
# input pair's vgp and vgn each see the row's top and bottom edges.
proc mos_row {islands {both 0}} {
    global PITCH BAR ISLAND_GAP
    set specs {}
    foreach island $islands {
        if {[lindex $island 0] eq "fill"} {
            lappend specs [list fill {*}[mos_fingers [lrepeat [lindex $island 2] D] [lindex $island 1]]]
        } else {
            lappend specs [list active {*}[mos_fingers $island]]
        }
    }
    lassign [lindex $specs 0] kind model per l bulk
    set pmos [string match *pfet* $model]
    foreach spec $specs {
        if {[string match *pfet* [lindex $spec 1]] != $pmos || abs([lindex $spec 2] - $per) > 1e-6} {
            fail "row mixes polarities or finger widths"
        }
    }

    # Sort the nets onto S/D tracks and gate slots
    set sd_nets {}
    set gate_nets {}
    foreach spec $specs {
        lassign $spec kind model per l bulk fingers
        if {$kind eq "fill"} continue
        set nf [llength $fingers]
        set stripes [list [lindex $fingers 0 0] {*}[lmap finger $fingers { lindex $finger 1 }]]
        foreach net $stripes k [lsearch -all $stripes *] {
            if {!($net eq $bulk && ($k == 0 || $k == $nf)) && $net ni $sd_nets} { lappend sd_nets $net }
        }
        foreach finger $fingers {
            set gate [lindex $finger 2]
            if {$gate ne "D" && $gate ni $gate_nets} { lappend gate_nets $gate }
        }
    }
    set sd_nets [mirrored $sd_nets]
    set count [llength $sd_nets]
    set span [expr {$count * $BAR + ($count - 1) * ($PITCH - $BAR)}]
    set sd_y [dict create]
    set slots [dict create top {} bottom {}]

    # Fingers too narrow for their S/D tracks get the tracks in slots below
    # the row instead, with gate contacts on top only, so that the stripes
    # can run down past the diffusion
    set narrow [expr {$span > [um $per]}]
    if {$narrow && $both} { fail "$count S/D nets do not fit a [format %.2f $per] um finger" }
    if {$narrow} {
        dict set slots top [mirrored $gate_nets]
        dict set slots bottom $sd_nets
    } else {
        foreach net $sd_nets k [lsearch -all $sd_nets *] { dict set sd_y $net [expr {$span / 2 - $BAR / 2 - $k * $PITCH}] }
    }
    foreach net [expr {$narrow ? {} : [mirrored $gate_nets]}] {
        if {$both || [twin $net] eq $net || [regexp {p\d*$} $net]} { dict lappend slots top $net }
        if {!$both && [twin $net] eq $net} {
            dict lappend slots bottom $net
        } elseif {$both || ![regexp {p\d*$} $net]} {
            dict set slots bottom [linsert [dict get $slots bottom] 0 $net]
        }
    }
    set depth [max 1 [max [llength [dict get $slots top]] [llength [dict get $slots bottom]]]]

    # Size the guard ring for the gate slots, from a first cell drawn at the
    # defaults. The ring gets metal1 on its sides only, because with all four
    # the generator's mcon arrays collide at the corners (ct.2, m1.1).
    set base [dict create w $per l $l topc 1 botc [expr {$narrow ? 0 : 1}] guard 1 viagb 0 viagt 0 viagl 100 viagr 100]
    set probe [gen $model [dict merge $base [dict create nf [llength [lindex $specs 0 5]]]]]
    set pad_top [tcl::mathfunc::max {*}[lmap box [dict get $probe m1] { lindex $box 1 }]]
    set poly_top [lindex [bbox_of [layers [dict get $probe shapes] poly]] 3]
    set landing [expr {$pad_top + ($depth - 1) * $PITCH + $BAR}]
    set ring_mid [max [expr {[lindex [dict get $probe ring] 3] - 23}] [expr {$landing + 60 + 23}]]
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
        set X [expr {$cursor - [lindex [dict get $info ring] 0]}]
        set terminals [dict create stripe {} top {} bottom {}]
        foreach box [lsort -integer -index 0 [dict get $info m1]] {
            lassign $box x1 y1 x2 y2
            dict lappend terminals [expr {$y1 < 0 && $y2 > 0 ? "stripe" : $y1 > 0 ? "top" : "bottom"}] [place_box $box 0 $X 0]
        }
        if {[llength [dict get $terminals stripe]] != $nf + 1 || [llength [dict get $terminals top]] != $nf} {
            fail "unexpected terminals in [dict get $info name]"
        }
        lappend prims [list inst $info 0 $X 0]
        set ring [place_box [dict get $info ring] 0 $X 0]
        lassign $ring rx1 ry1 rx2 ry2
        lappend rings $ring
        set cursor [expr {$rx2 + $ISLAND_GAP}]
        if {$pmos} { lappend wells [place_box [bbox_of [layers [dict get $info shapes] nwell]] 0 $X 0] }

        # Tie a dummy island to its ring as one piece of metal1
        if {$kind eq "fill"} {
            lappend prims [list rect metal1 $ring]
            continue
        }

        # Tie the stripes to their tracks, or to the ring
        set nets [list [lindex $fingers 0 0] {*}[lmap finger $fingers { lindex $finger 1 }]]
        foreach net $nets box [dict get $terminals stripe] k [lsearch -all $nets *] {
            lassign $box sx1 sy1 sx2 sy2
            if {$net eq $bulk && $k == 0} {
                lappend prims [list rect metal1 [list $rx1 $sy1 $sx2 $sy2]]
            } elseif {$net eq $bulk && $k == $nf} {
                lappend prims [list rect metal1 [list $sx1 $sy1 $rx2 $sy2]]
            } elseif {$narrow} {
                set y [expr {-$pad_top - [lsearch [dict get $slots bottom] $net] * $PITCH - $BAR / 2}]
                lappend prims [list rect metal1 [list $sx1 [expr {$y - $BAR / 2}] $sx2 $sy2]]
                lappend prims [list via via1 [middle $sx1 $sx2] $y]
                dict lappend bars [list $net $y] [middle $sx1 $sx2]
            } else {
                lappend prims [list via via1 [middle $sx1 $sx2] [dict get $sd_y $net]]
                dict lappend bars [list $net [dict get $sd_y $net]] [middle $sx1 $sx2]
            }
        }

        # Take the gates to their slots, or to the ring
        foreach finger $fingers top [dict get $terminals top] bottom [dict get $terminals bottom] k [lsearch -all $fingers *] {
            set gate [lindex $finger 2]
            foreach side {top bottom} pad [list $top $bottom] sign {1 -1} {
                if {$pad eq ""} continue
                lassign $pad px1 py1 px2 py2
                if {$gate eq "D"} {
                    if {$k != 0 && $k != $nf - 1} { fail "dummy finger inside an island" }
                    lappend prims [list rect metal1 [expr {$k == 0 ? [list $rx1 $py1 $px2 $py2] : [list $px1 $py1 $rx2 $py2]}]]
                    continue
                }
                set slot [lsearch [dict get $slots $side] $gate]
                if {$slot < 0} continue
                set y [expr {$sign > 0 ? $py1 + $slot * $PITCH + $BAR / 2 : $py2 - $slot * $PITCH - $BAR / 2}]
                lappend prims [list rect metal1 [list $px1 [min $py1 [expr {$y - $BAR / 2}]] $px2 [max $py2 [expr {$y + $BAR / 2}]]]]
                lappend prims [list via via1 [middle $px1 $px2] $y]
                dict lappend bars [list $gate $y] [middle $px1 $px2]
            }
        }
    }
    dict for {key xs} $bars {
        lappend prims [list bar {*}$key [expr {[tcl::mathfunc::min {*}$xs] - $BAR / 2}] [expr {[tcl::mathfunc::max {*}$xs] + $BAR / 2}] metal2]
    }

    # Join the rings and wells, and bring the bulk out at the corners
    for {set i 1} {$i < [llength $rings]} {incr i} {
        lappend prims [list rect metal1 [list [expr {[lindex $rings $i-1 2] - 46}] -23 [expr {[lindex $rings $i 0] + 46}] 23]]
    }
    if {$pmos} { lappend prims [list rect nwell [bbox_of $wells]] }
    lassign [bbox_of $rings] rx1 ry1 rx2 ry2
    foreach x [list [expr {$rx1 + 23}] [expr {$rx2 - 23}]] {
        foreach y [list [expr {$ry1 + 23}] [expr {$ry2 - 23}]] {
            lappend prims [list via via1 $x $y] [list bar $bulk $y [expr {$x - $BAR / 2}] [expr {$x + $BAR / 2}] metal2]
        }
    }
    return $prims
}

# Draw a resistor array
# ORIENT 270 lays the strips left to right, strip 0 at the bottom; ORIENT 0
# keeps them upright. An item is D (a dummy strip), DEV (first terminal on
# the left or at the top), -DEV (turned round) or {DEV END}: DEV folded into
# two strips of half its length, its terminals at END and the first on the
# strip nearer the middle. Joints inside the array use metal3 by its ends.
set units_drawn [dict create]

proc res_array {orient items} {
    global units_drawn TRACK TRACK_PITCH BAR
    set first [lindex $items [lsearch -not $items D]]
    set ref [string trimleft [lindex $first 0] -]
    set w [dev $ref w]
    set bulk [lindex [dev $ref nets] 2]
    set size [string map {. p} [format %.2f $w]]
    if {$size ni {0p35 0p69 1p41 2p85 5p73}} { fail "$ref: res_high_po has no $w um width" }
    set fold [llength $first]
    set count 0
    foreach item $items { incr count [expr {$item eq "D" ? 1 : $fold}] }

    # List the nets at each strip's ends, a (left or top) and b
    set members {}
    set strips {}
    foreach item $items {
        if {$item eq "D"} {
            lappend strips [list $bulk $bulk]
            continue
        }
        lassign $item name end
        set turned [string match -* $name]
        set name [string trimleft $name -]
        if {[dev $name w] != $w || [dev $name l] != [dev $ref l] || [llength $item] != $fold} { fail "$name does not match $ref" }
        lappend members $name
        dict incr units_drawn $name
        lassign [dev $name nets] one two
        if {$fold == 1} {
            lappend strips [expr {$turned ? [list $two $one] : [list $one $two]}]
            continue
        }
        if {2 * [llength $strips] + 2 < $count} { lassign [list $two $one] one two }
        set fold_net "$name fold"
        lappend strips {*}[expr {$end eq "left" ? [list [list $one $fold_net] [list $two $fold_net]] : [list [list $fold_net $one] [list $fold_net $two]]}]
    }
    set info [gen sky130_fd_pr__res_high_po_$size [dict create w $w l [expr {[dev $ref l] / $fold}] nx $count \
        guard 1 viagb 100 viagt 100 viagl 0 viagr 0]]
    lassign [dict get $info ring] nx1 ny1 nx2 ny2
    lassign [place_box [dict get $info ring] $orient 0 0] rx1 ry1 rx2 ry2
    set prims [list [list inst $info $orient 0 0]]

    # Sort the pads by net, in the generator's frame, where a is at the top
    set ends [dict create]
    foreach side {a b} index {0 1} {
        set pads [lmap box [dict get $info m1] { expr {([lindex $box 1] > 0) == ($side eq "a") ? $box : [continue]} }]
        foreach box [lsort -integer -index 0 $pads] strip $strips { dict lappend ends [lindex $strip $index] [list $side $box] }
    }
    set joints [dict create a {} b {}]
    dict for {net places} $ends {
        if {[string match "* fold" $net]} {
            lappend prims [list rect metal1 [place_box [bbox_of [lmap place $places { lindex $place 1 }]] $orient 0 0]]
            continue
        }
        foreach place $places {
            lassign $place side box
            lassign $box x1 y1 x2 y2
            if {$net eq $bulk} {
                lappend prims [list rect metal1 [place_box [expr {$side eq "a" ? [list $x1 [expr {$y2 - 20}] $x2 $ny2] : [list $x1 $ny1 $x2 [expr {$y1 + 20}]]}] $orient 0 0]]
                continue
            }
            set y [expr {$side eq "a" ? $y2 - 40 : $y1 + 40}]
            lassign [place_box [list [middle $x1 $x2] $y [middle $x1 $x2] $y] $orient 0 0] cx cy
            lappend prims [list via via1 $cx $cy]
            if {[leaves $net $members]} {
                lappend prims [list bar $net $cy [expr {$cx - $BAR / 2}] [expr {$cx + $BAR / 2}] metal2]
            } elseif {$orient != 270 || [llength $places] < 2} {
                fail "$net has no way out of its array"
            } else {
                dict lappend joints $side [list $net $cx $cy]
            }
        }
    }

    # Pack the joint tracks outward from the ring, the right end from the
    # top, so that it mirrors the left end
    foreach side {a b} {
        set spans [dict create]
        foreach joint [dict get $joints $side] { dict lappend spans [lindex $joint 0] [lindex $joint 2] }
        set order [lmap {net ys} $spans { list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] }]
        set order [expr {$side eq "a" ? [lsort -integer -index 1 $order] : [lsort -integer -decreasing -index 2 $order]}]
        set used {}
        set track_x [dict create]
        foreach span $order {
            lassign $span net lo hi
            set k 0
            while {[llength [lmap taken $used { lassign $taken j a b; expr {$j == $k && $lo <= $b + $TRACK_PITCH && $a <= $hi + $TRACK_PITCH ? 1 : [continue]} }]]} { incr k }
            lappend used [list $k $lo $hi]
            set tx [expr {$side eq "a" ? $rx1 - 200 - $k * $TRACK_PITCH : $rx2 + 200 + $k * $TRACK_PITCH}]
            lappend prims [list rect metal3 [list [expr {$tx - $TRACK / 2}] [expr {$lo - 40}] [expr {$tx + $TRACK / 2}] [expr {$hi + 40}]]]
            lappend prims [list label $net $tx $lo metal3]
            dict set track_x $net $tx
        }
        foreach joint [dict get $joints $side] {
            lassign $joint net cx cy
            set tx [dict get $track_x $net]
            lappend prims [list rect metal2 [list [min [expr {$tx - 37}] [expr {$cx - 32}]] [expr {$cy - 32}] [max [expr {$tx + 37}] [expr {$cx + 32}]] [expr {$cy + 32}]]]
            lappend prims [list via via2 $tx $cy]
        }
    }

    # Bring the ring out to the bulk at two opposite corners
    foreach {bx by} [list [expr {$rx1 + 23}] [expr {$ry1 + 23}] [expr {$rx2 - 23}] [expr {$ry2 - 23}]] {
        lappend prims [list via via1 $bx $by] [list bar $bulk $by [expr {$bx - $BAR / 2}] [expr {$bx + $BAR / 2}] metal2]
    }
    return $prims
}

# Draw a MIM capacitor array
# Parallel units form one array, two columns wide when there are several,
# with a metal4 bar for the top plates below it and one for the bottom
# plates above it. The bars keep 1 um off the plates, so
# that a via3 on them stays 1.34 um from the cap (capm.11). COLUMNS sets
# another width.
proc cap_array {names {columns ""}} {
    global LINE
    set first [lindex $names 0]
    foreach name $names {
        if {[dev $name w] != [dev $first w] || [dev $name l] != [dev $first l] || [dev $name nets] ne [dev $first nets]} {
            fail "$name does not match $first"
        }
    }
    set nx [expr {$columns ne "" ? $columns : [llength $names] > 1 ? 2 : 1}]
    if {[llength $names] % $nx} { fail "[llength $names] units do not fill $nx columns" }
    set info [gen sky130_fd_pr__cap_mim_m3_1 [dict create w [dev $first w] l [dev $first l] nx $nx ny [expr {[llength $names] / $nx}]]]
    foreach name $names { dict incr ::units_drawn $name }
    lassign [dev $first nets] upper lower
    set plates {}
    set strips {}
    foreach box [clusters [layers [dict get $info shapes] {metal4 via3 mimcapcontact}]] {
        if {[lindex $box 2] - [lindex $box 0] > 400} { lappend plates $box } else { lappend strips $box }
    }
    if {[llength $plates] != $nx || [llength $strips] != $nx} { fail "unexpected plates in [dict get $info name]" }
    lassign [bbox_of [concat $plates $strips]] bx1 by1 bx2 by2
    set low [expr {$by1 - 160 - $LINE / 2}]
    set high [expr {$by2 + 160 + $LINE / 2}]
    set prims [list [list inst $info 0 0 0]]
    foreach plate $plates { lappend prims [list rect metal4 [lreplace $plate 1 3 $low [lindex $plate 2] [lindex $plate 1]]] }
    foreach strip $strips { lappend prims [list rect metal4 [lreplace $strip 1 3 [lindex $strip 3] [lindex $strip 2] $high]] }
    lappend prims [list bar $upper $low $bx1 $bx2 metal4] [list bar $lower $high $bx1 $bx2 metal4]
    lappend prims [list rect comment [list $bx1 [expr {$low - $LINE / 2}] $bx2 [expr {$high + $LINE / 2}]]]
    return $prims
}

# Order fingers
proc pairs {names} { return [concat {*}[lmap name $names { list +$name -$name }]] }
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

# Mirror N pairs each of a and b with a and b swapped, their centroids on
# the axis where N allows it (N = 4: a b b a b a a b)
proc centroid {a b n} {
    set best ""
    for {set mask 0} {$mask < (1 << $n)} {incr mask} {
        set places [lmap i [lsearch -all [lrepeat $n x] x] { expr {($mask >> $i) & 1 ? 2 * $n - 1 - $i : $i} }]
        set error [expr {abs(2 * [tcl::mathop::+ {*}$places] - $n * (2 * $n - 1))}]
        if {$best eq "" || $error < [lindex $best 0]} { set best [list $error $places] }
    }
    return [lmap k [lsearch -all [lrepeat [expr {2 * $n}] x] x] { expr {$k in [lindex $best 1] ? $a : $b} }]
}

# Draw the input pair XM1p/XM1n as two rows inside one well, with each
# row's halves swapped in the other, for a common centroid
proc cross_pair {} {
    set quarter [expr {[half XM1p] / 2}]
    set p [pairs [lrepeat $quarter XM1p]]
    set n [pairs [lrepeat $quarter XM1n]]
    return [list [mos_row [list [list D {*}$p {*}$n D]] 1] [mos_row [list [list D {*}$n {*}$p D]] 1]]
}

# Fold chain segments, listed top to bottom, p chains ending on the left
proc hairpins {names} {
    return [list D {*}[lmap name [lreverse $names] { list $name [expr {[regexp {p\d$} $name] ? "left" : "right"}] }] D]
}


# Route on vertical metal3 trunks, X in um from the axis. A bar takes the
# trunks of its net that cross it within their spans, or else runs on to the
# nearest one, or to both of a mirrored pair. Links are bars between blocks.
set trunks {}
set pins {}
proc trunk {net x ylo yhi} { lappend ::trunks [list $net [um $x] [um $ylo] [um $yhi]] }
proc twins {net x ylo yhi} {
    trunk $net $x $ylo $yhi
    trunk [twin $net] [expr {-$x}] $ylo $yhi
}
proc link {net y x1 x2 {layer metal2}} { lappend ::drawn [list bar $net [um $y] [um $x1] [um $x2] $layer] }
proc twin_link {net y x1 x2 {layer metal2}} {
    link $net $y $x1 $x2 $layer
    link [twin $net] $y [expr {-$x2}] [expr {-$x1}] $layer
}
proc pin {net edge {where ""}} { lappend ::pins [list $net $edge [expr {$where eq "" ? "" : [um $where]}]] }

# Check, route and write the cell once the floorplan has placed its blocks,
# laid out its trunks and pins, and set ring (the input pair's well),
# well_split, edge, cell_bottom and cell_top
proc finish {} {
    uplevel #0 {
        # Check every device against the schematic
        dict for {name entry} $devices {
            if {[string match *fet* [dict get $entry model]]} {
                set got [expr {[dict exists $fingers_drawn $name] ? [dict get $fingers_drawn $name] : 0}]
                if {$got != int(round([dev $name nf]))} { fail "$name has $got fingers drawn, nf=[dev $name nf]" }
            } elseif {![dict exists $units_drawn $name] || [dict get $units_drawn $name] != 1} {
                fail "$name is not drawn exactly once"
            }
        }

        # Tie the input pair's substrate ring to vss
        set guard [grow $ring [um 0.5]]
        lassign $guard gx1 gy1 gx2 gy2
        foreach x [list [expr {$gx1 + 30}] [expr {$gx2 - 30}]] {
            lappend drawn [list via via1 $x [middle $gy1 $gy2]] [list bar vss [middle $gy1 $gy2] [expr {$x - 32}] [expr {$x + 32}] metal2]
        }

        # Start side pins as bars from the edge, or carry their nets straight out
        set straight [dict create]
        foreach entry $pins {
            lassign $entry net side where
            if {$side ni {left right}} continue
            set x [expr {$side eq "left" ? -$edge : $edge}]
            if {$where eq ""} { dict set straight $net $x } else { lappend drawn [list bar $net $where $x $x metal2] }
        }

        # Carry the bars on to their trunks
        note "routing"
        set wires {}
        set reach [dict create]
        foreach prim [lsearch -all -inline -index 0 $drawn bar] {
            lassign $prim kind net y x1 x2 layer
            set across {}
            set nearest ""
            foreach entry $trunks index [lsearch -all $trunks *] {
                lassign $entry tnet tx tlo thi
                if {$tnet ne $net || $y < $tlo || $y > $thi} continue
                if {$tx >= $x1 && $tx <= $x2} { lappend across $index }
                set distance [expr {$tx < $x1 ? $x1 - $tx : $tx - $x2}]
                if {$nearest eq "" || $distance < [lindex $nearest 0] - 2} {
                    set nearest [list $distance $index]
                } elseif {abs($distance - [lindex $nearest 0]) <= 2} {
                    lappend nearest $index
                }
            }
            if {$across eq "" && $nearest eq "" && [dict exists $straight $net]} {
                set x [dict get $straight $net]
                lappend wires [list $layer $net $y [min $x1 $x] [max $x2 $x]]
                lappend pins [list $net [expr {$x < 0 ? "left" : "right"}] $y]
                continue
            }
            if {$across eq "" && $nearest eq ""} { fail "$net bar at [format %.2f [expr {$y / 200.0}]] um has no trunk" }
            if {$across eq ""} { set across [lrange $nearest 1 end] }
            foreach index $across {
                set tx [lindex $trunks $index 1]
                set x1 [min $x1 [expr {$tx - 40}]]
                set x2 [max $x2 [expr {$tx + 40}]]
                dict lappend reach $index [list $y $layer]
            }
            lappend wires [list $layer $net $y $x1 $x2]
        }

        # Check the spacing of wires of different nets
        proc clash {a1 a2 b1 b2 room} { expr {$a1 < $b2 + $room && $b1 < $a2 + $room} }
        foreach layer {metal2 metal4} width [list $BAR $LINE] room {28 60} {
            set list [lsort -integer -index 2 [lsearch -all -inline -index 0 $wires $layer]]
            foreach wire $list i [lsearch -all $list *] {
                lassign $wire layer net y x1 x2
                foreach other [lrange $list $i+1 end] {
                    lassign $other layer onet oy ox1 ox2
                    if {$oy - $y >= $width + $room} break
                    if {$onet ne $net && [clash $x1 $x2 $ox1 $ox2 $room]} {
                        fail [format "%s wires %s and %s meet at y %.2f and %.2f um" $layer $net $onet [expr {$y / 200.0}] [expr {$oy / 200.0}]]
                    }
                }
            }
        }

        # Span the trunks over their bars, giving mirrored pairs one span, and
        # carry pinned ones to the edge
        set spans {}
        foreach entry $trunks index [lsearch -all $trunks *] {
            lassign $entry net tx
            if {![dict exists $reach $index]} { fail "trunk $net at [format %.2f [expr {$tx / 200.0}]] um takes no bar" }
            set ys [lmap item [dict get $reach $index] { lindex $item 0 }]
            lappend spans [list $net $tx [expr {[tcl::mathfunc::min {*}$ys] - 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]]
        }
        set places [lmap span $spans { lrange $span 0 1 }]
        set spans [lmap span $spans {
            lassign $span net tx lo hi
            set j [lsearch -exact $places [list [twin $net] [expr {-$tx}]]]
            expr {$j >= 0 && $tx != 0 ? [list $net $tx [min $lo [lindex $spans $j 2]] [max $hi [lindex $spans $j 3]]] : $span}
        }]
        foreach entry [lsearch -all -inline -index 1 -regexp $pins {top|bottom}] {
            lassign $entry net side where
            set k [lsearch -exact $places [list $net $where]]
            if {$k < 0} { fail "pin $net has no trunk at its place" }
            lset spans $k [expr {$side eq "top" ? 3 : 2}] [expr {$side eq "top" ? $cell_top : $cell_bottom}]
        }
        foreach span $spans i [lsearch -all $spans *] {
            lassign $span net tx lo hi
            foreach other [lrange $spans $i+1 end] {
                lassign $other onet ox olo ohi
                if {$onet ne $net && abs($ox - $tx) < $TRACK + 60 && [clash $lo $hi $olo $ohi 60]} {
                    fail [format "trunks %s and %s meet at x %.2f and %.2f um" $net $onet [expr {$tx / 200.0}] [expr {$ox / 200.0}]]
                }
            }
        }

        note "drawing"
        load $cell
        box values 0 0 0 0

        proc draw_rect {layer box} {
            box values {*}$box
            paint $layer
        }

        # Draw a via with its pads: via1 0.26, via2 0.28, via3 0.32, metal 0.03 past
        # on every side except via2's metal2, which goes 0.045 past in x only
        proc draw_via {type x y} {
            switch -- $type {
                via1 { set half 26; set pads {metal1 32 32 metal2 32 32} }
                via2 { set half 28; set pads {metal2 37 32 metal3 34 34} }
                via3 { set half 32; set pads {metal3 38 38 metal4 38 38} }
            }
            foreach {layer px py} $pads { draw_rect $layer [list [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]] }
            return [list $type [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
        }

        set vias [lmap prim [lsearch -all -inline -index 0 $drawn via] { lrange $prim 1 3 }]
        set labels [lmap prim [lsearch -all -inline -index 0 $drawn label] { lrange $prim 1 4 }]
        foreach prim $drawn {
            lassign $prim kind
            if {$kind eq "inst"} {
                lassign $prim kind info orient X Y
                box values 0 0 0 0
                getcell [dict get $info name] $orient child 0 0 parent $X $Y
            } elseif {$kind eq "rect" && [lindex $prim 1] ne "comment"} {
                draw_rect [lindex $prim 1] [lindex $prim 2]
            }
        }

        # Draw one well each for the input pair and the other PMOS, and the
        # substrate ring, its contacts kept off the corners
        set wells [dict create]
        foreach prim [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $drawn rect] nwell] {
            dict lappend wells [expr {[lindex $prim 2 1] > $well_split}] [lindex $prim 2]
        }
        dict for {upper boxes} $wells { draw_rect nwell [bbox_of $boxes] }
        set sides [list [list $gx1 $gy1 $gx2 [expr {$gy1 + 100}]] [list $gx1 [expr {$gy2 - 100}] $gx2 $gy2] \
            [list $gx1 $gy1 [expr {$gx1 + 100}] $gy2] [list [expr {$gx2 - 100}] $gy1 $gx2 $gy2]]
        foreach side $sides {
            draw_rect psd $side
            draw_rect li [grow $side -8]
            draw_rect metal1 [grow $side -18]
            lassign [grow $side -33] x1 y1 x2 y2
            set cut [expr {$x2 - $x1 > $y2 - $y1 ? [list [expr {$x1 + 127}] $y1 [expr {$x2 - 127}] $y2] : [list $x1 [expr {$y1 + 127}] $x2 [expr {$y2 - 127}]]}]
            draw_rect psc $cut
            draw_rect mcon $cut
        }

        # Draw wires and trunks; two cuts closer than a via pitch on one trunk
        # become one, with a patch joining the bars
        foreach wire $wires {
            lassign $wire layer net y x1 x2
            set half [expr {$layer eq "metal2" ? $BAR / 2 : $LINE / 2}]
            draw_rect $layer [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        }
        foreach span $spans index [lsearch -all $spans *] {
            lassign $span net tx lo hi
            draw_rect metal3 [list [expr {$tx - $TRACK / 2}] $lo [expr {$tx + $TRACK / 2}] $hi]
            set last ""
            foreach item [lsort -integer -index 0 [dict get $reach $index]] {
                lassign $item y layer
                if {$last ne "" && $y - [lindex $last 0] < 100 && $layer eq [lindex $last 1]} {
                    draw_rect $layer [list [expr {$tx - 40}] [lindex $last 0] [expr {$tx + 40}] $y]
                    continue
                }
                lappend vias [list [expr {$layer eq "metal2" ? "via2" : "via3"}] $tx $y]
                set last $item
            }
            lappend labels [list $net $tx [expr {$lo + 60}] metal3]
        }

        # Cut the vias last, so that no later paint covers them
        foreach via $vias { draw_rect {*}[draw_via {*}$via] }

        # Label the ports in the schematic's order, then the inner nets
        set placed_pins [lsearch -all -inline -index 2 -not $pins {}]
        foreach net $ports {
            set k [lsearch -index 0 $placed_pins $net]
            if {$k < 0} { fail "port $net has no pin" }
            lassign [lindex $placed_pins $k] net side where
            switch -- $side {
                top { box values [expr {$where - 40}] [expr {$cell_top - 80}] [expr {$where + 40}] $cell_top; set layer metal3 }
                bottom { box values [expr {$where - 40}] $cell_bottom [expr {$where + 40}] [expr {$cell_bottom + 80}]; set layer metal3 }
                left { box values -$edge [expr {$where - 32}] [expr {-$edge + 80}] [expr {$where + 32}]; set layer metal2 }
                right { box values [expr {$edge - 80}] [expr {$where - 32}] $edge [expr {$where + 32}]; set layer metal2 }
            }
            label $net c $layer
            port make [expr {[lsearch $ports $net] + 1}]
        }
        set named $ports
        foreach entry $labels {
            lassign $entry net x y layer
            if {$net in $named} continue
            box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
            label $net c $layer
            lappend named $net
        }

        # Write the cell
        cellname delete (UNNAMED)
        select top cell
        lassign [box values] x1 y1 x2 y2
        note [format "cell %.2f x %.2f um, %.0f um2" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]]
        writeall force
        gds write $gds_out
        note "wrote $gds_out"
        quit -noprompt
    }
}
