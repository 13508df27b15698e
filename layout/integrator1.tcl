# integrator1 layout

set cell integrator1
source [file join [file dirname [info script]] draw.tcl]

# Build the blocks
note "building blocks"
lassign [cross_pair] pair_a pair_b
set loads [expr {[half XM3fp] / 2}]
set loads_a [mos_row [list {fill XM3fp 1} [pairs [lrepeat $loads XM3fp]] [pairs [lrepeat $loads XM3fn]] {fill XM3fp 1}]]
set loads_b [mos_row [list {fill XM3fp 1} [pairs [lrepeat $loads XM3fn]] [pairs [lrepeat $loads XM3fp]] {fill XM3fp 1}]]
set steer [mos_row {{fill XM3cp 1} {+XM3cp} {-XM3cn} {fill XM3cp 1}}]
set second [mos_row [list [list D {*}[pairs [centroid XM6n XM6p [half XM6n]]] D]]]
set cmfb_bias [mos_row [list {-XMnd} [pairs [lrepeat [half XM9] XM9]] {-XM12}]]
set load_bias [mos_row [list [pairs [lrepeat [half XMnf] XMnf]]]]
set cmfb_pair [mos_row {{-XM8a +XM8b}}]
set cmfb_load [mos_row {{-XM10a +XM10b} {+XM11}}]
set output [mos_row [list [list D {*}[pairs [lrepeat [half XM7n] XM7n]] D] [list D {*}[pairs [lrepeat [half XM7p] XM7p]] D]]]
set bias [mos_row [list [list -XMbn {*}[pairs [spread XM5 [half XM5] XMb0 [half XMb0]]] +XMbf]]]

# Order Rin and Rdac as Rdacp Rinp Rinn Rdacn, mirrored in the next group.
# Turned half a turn, the array swaps every p strip for its n twin, every
# chain has its centroid in the middle, and vgp and vgn leave near it.
set rin [res_array 270 [hairpins {XRdacp1 XRinp3 XRinn1 XRdacn3 XRdacn2 XRinn2 XRinp4 XRdacp4
                                  XRdacn4 XRinn4 XRinp2 XRdacp2 XRdacp3 XRinp1 XRinn3 XRdacn1}]]

# Interleave the sensing chains the same way, and pair the short resistors
set sense [res_array 270 [hairpins {XRsp1 XRsn4 XRsn3 XRsp2 XRsn2 XRsp3 XRsp4 XRsn1}]]
set steer_res [res_array 270 {D XRcp -XRcn D}]
set bias_res [res_array 270 {D XRnf -XR12 D}]
set load_res [res_array 270 {D XRfp -XRfn D}]
foreach side {p n} {
    set rz$side [res_array 0 [list D XRz$side D]]
    set c1$side [cap_array [lsort -dictionary [lsearch -all -inline [dict keys $devices] XC1$side*]]]
    set cc$side [cap_array XCc$side]
    set cs$side [cap_array XCs$side]
}

# Place the floorplan bottom to top, vgp's half circuit left of the axis
note "placing"
set gap [um 1.2]

# Put Rin and Rdac across the bottom
lassign [centre $rin 0] rx1 ry1 rx2 ry2

# Flank the input pair with C1, and stack the OTA above it
set base [expr {$ry2 + [um 2.6]}]
foreach side {p n} flip {0 1} { set c1_box [put [set c1$side] [um -89.9] $base $flip] }
lassign [centre $pair_b [expr {$base + [um 2.4]}]] px1 py1 px2 py2
lassign [centre $pair_a [expr {$py2 + $gap}]] qx1 qy1 qx2 qy2
set ring [grow [list $px1 $py1 $px2 $qy2] [um 1.0]]
set y [expr {[lindex $ring 3] + [um 1.4]}]
foreach row [list $loads_b $loads_a $load_res $steer $steer_res $load_bias $bias_res $second $cmfb_bias] {
    lassign [centre $row $y] x1 y1 x2 y2
    set y [expr {$y2 + $gap}]
}
set cmfb_x [um 20.0]
put $cmfb_pair $cmfb_x $y1 1
set top_m [max [lindex $c1_box 3] $y]

# Add the PMOS rows, the Miller branches and the sensing array
set y [expr {$top_m + [um 2.6]}]
lassign [centre $bias $y] bx1 by1 bx2 by2
put $cmfb_load $cmfb_x $y 1
lassign [centre $output [expr {$by2 + $gap}]] ox1 oy1 ox2 oy2
foreach side {n p} other {p n} flip {0 1} {
    set cc_box [put [set cc$side] [expr {[um -49.94] - [lindex [size [set cc$side]] 0]}] $y $flip]
    put [set rz$side] [um -48.5] [expr {[lindex $cc_box 3] - [lindex [size [set rz$side]] 1]}] $flip
    set cs_box [put [set cs$other] [um -88.6] [expr {[lindex $cc_box 3] - [lindex [size [set cs$other]] 1]}] $flip]
}
set top_t [max $oy2 [lindex $cc_box 3]]
lassign [centre $sense [expr {$top_t + [um 2.0]}]] sx1 sy1 sx2 sy2

# Name the levels, in um
foreach {name value} [list bottom $ry1 rin_top $ry2 c1_bottom $base middle_top $top_m top_top $top_t sense_top $sy2] {
    set $name [expr {$value / 200.0}]
}

# Run the outer trunks, and vg from Rin's ends to C1
twins vss -91.4 $bottom $sense_top
twins x1p -90.6 $c1_bottom $sense_top
twins vgp -62.0 $bottom [expr {$c1_bottom + 1.0}]

# Fill the channel, 1.34 um clear of C1's plates
twins vgp -35.4 $c1_bottom $middle_top
twins dp -36.1 $rin_top $top_top
twins sfp -36.8 $c1_bottom $middle_top
twins scp -37.5 $c1_bottom $middle_top
twins vss -38.2 $rin_top $middle_top
twins otan -38.9 $c1_bottom $sense_top

# Join the Miller branches and sensing capacitors
twins zn -49.22 $middle_top $top_top
set vcms_x [expr {([lindex $cs_box 2] + [lindex $cc_box 0]) / 400.0}]
twins vcms $vcms_x $middle_top $sense_top

# Cross the OTA rows with the shared nets
trunk snf -33.0 $c1_bottom $middle_top
trunk s12 33.0 $c1_bottom $middle_top
twins tail -10.0 $c1_bottom $top_top
twins nbf -3.0 $c1_bottom $top_top
trunk nb -6.0 $c1_bottom $top_top
trunk cmc 6.0 $c1_bottom $top_top
trunk cs -17.0 $c1_bottom $middle_top
trunk vcms -19.6 $c1_bottom $top_top
trunk ea -20.84 $c1_bottom $top_top
trunk eb -23.41 $c1_bottom $top_top
trunk vref -24.7 $c1_bottom $top_top
twins vdd -28.0 $middle_top $sense_top
trunk ib1 0.0 $middle_top $sense_top
trunk vdd 2.0 $middle_top $sense_top

# Link through the gaps above Rin, C1 and the PMOS rows
set low [expr {$rin_top + 0.7}]
set high [expr {$middle_top + 0.6}]
twin_link vss $low -91.4 -38.2
twin_link vgp [expr {$c1_bottom + 0.2}] -62.0 -35.4 metal4
twin_link vss $high -91.4 -38.2
link vcms [expr {$high + 0.5}] $vcms_x [expr {-$vcms_x}]
link vdd [expr {$top_top + 0.8}] -28.0 28.0

# Pin the ports at the edges
pin inp left
pin inn right
pin dacp left
pin dacn right
pin otan left [expr {$top_top + 0.8}]
pin otap right [expr {$top_top + 0.8}]
pin x1p top -90.6
pin x1n top 90.6
pin vref left [expr {$high + 1.0}]
pin ib1 top 0.0
pin vdd top 2.0
pin vss bottom -91.4
set edge [um 91.6]
set cell_bottom $ry1
set cell_top $sy2
set well_split $top_m

finish
